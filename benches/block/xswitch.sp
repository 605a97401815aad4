xswitch block bench: on-resistance straight and crossed, mapping at 1 MHz into 5 pF

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vs={vdd-0.34}
.include ../../spice/xswitch.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vref vs 0 {vs}

* on-resistance with 5 mV across each gate, over vs -0.2 V to +0.2 V
vbase base 0 {vs}
vsweep sig base 0
vdrop sig low 5m
vmeasstraight sig straight_in 0
xstraight vdd 0 straight_in straight_in low low 0 vs xswitch
vmeascross sig cross_in 0
xcross vdd 0 cross_in cross_in low low vdd vs xswitch

* damping outputs at full swing, test asserted from 3 us to 6 us
vap ap vs sin(0 0.2 1meg)
van an vs sin(0 -0.2 1meg)
vtest test 0 pulse(0 {vdd} 3u 1n 1n 3u 100u)
xdut vdd 0 ap an bp bn test vs xswitch
cnodep bp 0 5p
cnoden bn 0 5p

.control
set num_threads=1
save i(vmeasstraight) i(vmeascross)
dc vsweep -0.2 0.2 10m
meas dc istraight_min min i(vmeasstraight)
meas dc icross_min min i(vmeascross)
let ron_straight_kohm = 10m/istraight_min*1e-3
let ron_cross_kohm = 10m/icross_min*1e-3
print ron_straight_kohm ron_cross_kohm

save v(ap) v(an) v(bp) v(bn)
tran 1n 8u
let straight_p = abs(v(bp)-v(ap))
let straight_n = abs(v(bn)-v(an))
let cross_p = abs(v(bp)-v(an))
let cross_n = abs(v(bn)-v(ap))
meas tran gap_sp max straight_p from=1u to=3u
meas tran gap_sn max straight_n from=1u to=3u
meas tran gap_cp max cross_p from=4u to=6u
meas tran gap_cn max cross_n from=4u to=6u
meas tran gap_back max straight_p from=7u to=8u
let straight_err_mv = max(gap_sp,gap_sn)*1e3
let cross_err_mv = max(gap_cp,gap_cn)*1e3
let back_err_mv = gap_back*1e3
print straight_err_mv cross_err_mv back_err_mv
quit
.endc
.end
