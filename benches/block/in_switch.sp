in_switch block bench: on-resistance over the swing, hold at vs in test mode, tracking at 1 MHz

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param vs={vdd-0.34}
.include ../../spice/in_switch.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* on-resistance with 5 mV across each gate, over vs -0.2 V to +0.2 V when passing
* and over the 40 mV spread of vs when holding
vbase base 0 {vs}
vsweep sig base 0
vdrop sig low 5m
vmeaspass sig pass_in 0
xpass vdd 0 pass_in pass_in hold_vs 0 low low in_switch
vholdref hold_vs 0 {vs}
vmeashold sig hold_in 0
xhold vdd 0 idle_in idle_in hold_in vdd low low in_switch
vidle idle_in 0 {vs}

* 1 MHz at full swing plus 50 mV of common-mode error, test asserted from 3 us to 6 us
vcm cm 0 {vs+0.05}
vinp inp cm sin(0 0.15 1meg)
vinn inn cm sin(0 -0.15 1meg)
vref vs 0 {vs}
vtest test 0 pulse(0 {vdd} 3u 1n 1n 3u 100u)
xdut vdd 0 inp inn vs test outp outn in_switch
cwellp outp 0 1p
cwelln outn 0 1p

.control
set num_threads=1
save i(vmeaspass) i(vmeashold)
dc vsweep -0.2 0.2 10m
meas dc ipass_min min i(vmeaspass)
let ron_pass_kohm = 10m/ipass_min*1e-3
print ron_pass_kohm
dc vsweep -0.04 0.04 10m
meas dc ihold_min min i(vmeashold)
let ron_hold_kohm = 10m/ihold_min*1e-3
print ron_hold_kohm

save v(outp) v(outn) v(inp) v(inn) v(vs)
tran 1n 8u
let error_p = abs(v(outp)-v(inp))
let error_n = abs(v(outn)-v(inn))
let offset_p = abs(v(outp)-v(vs))
let offset_n = abs(v(outn)-v(vs))
meas tran track_p max error_p from=1u to=3u
meas tran track_n max error_n from=1u to=3u
meas tran hold_p max offset_p from=3.1u to=6u
meas tran hold_n max offset_n from=3.1u to=6u
meas tran held_at when offset_p=1m cross=1 from=3u to=3.5u
meas tran back_at when error_p=1m cross=last from=6u to=8u
let track_err_mv = max(track_p,track_n)*1e3
let hold_err_mv = max(hold_p,hold_n)*1e3
let hold_ns = (held_at-3u)*1e9
let return_ns = (back_at-6u)*1e9
print track_err_mv hold_err_mv hold_ns return_ns
quit
.endc
.end
