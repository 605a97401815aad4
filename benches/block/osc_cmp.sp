osc_cmp block bench: hysteresis, delay, supply current and 1.5 MHz toggling

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param cm={vdd-0.34}
.include ../../spice/osc_cmp.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* bias sink as the bias block has it
iref bench_vdd nref 5u
xmref nref nref 0 0 sg13_lv_nmos w=2u l=2u
xmsink ib nref 0 0 sg13_lv_nmos w=2u l=2u

* disabled, then enabled with +100 mV, a slow triangle, a step, a 1.5 MHz sine
ven en 0 pwl(0 0 2u 0 2.001u {vdd})
vcm cm 0 {cm}
vhalfp p1 cm pwl(0 50m 5u 50m 15u -50m 25u 50m 40u 50m 45u -25m 47u -25m 47.001u 25m 49u 25m 49.001u -25m 50u -25m 50.001u 0)
vhalfn n1 cm pwl(0 -50m 5u -50m 15u 50m 25u -50m 40u -50m 45u 25m 47u 25m 47.001u -25m 49u -25m 49.001u 25m 50u 25m 50.001u 0)
vsinp p2 p1 sin(0 15m 1.5meg 50u)
vsinn n2 n1 sin(0 -15m 1.5meg 50u)
rinp p2 inp 1k
rinn n2 inn 1k
esense diff 0 inp inn 1

xdut vdd 0 inp inn en ib out osc_cmp
cload out 0 20f

.meas tran out_off max v(out) from=0.5u to=2u
.meas tran idd_off avg i(vsupply) from=1u to=2u
.meas tran idd_on avg i(vsupply) from=4u to=5u
.meas tran trip_down find v(diff) when v(out)='vdd/2' fall=1 from=5u to=15u
.meas tran trip_up find v(diff) when v(out)='vdd/2' rise=1 from=15u to=25u
.meas tran tpd_rise trig v(diff) val=0 rise=1 td=46u targ v(out) val='vdd/2' rise=1 td=46u
.meas tran tpd_fall trig v(diff) val=0 fall=1 td=48u targ v(out) val='vdd/2' fall=1 td=48u
.meas tran edge_first when v(out)='vdd/2' rise=1 td=51u
.meas tran edge_last when v(out)='vdd/2' rise=6 td=51u
.meas tran idd_off_na param='-idd_off*1e9'
.meas tran idd_on_ua param='-idd_on*1e6'
.meas tran hyst_mv param='(trip_up-trip_down)*1e3'
.meas tran offset_mv param='(trip_up+trip_down)/2*1e3'
.meas tran tpd_rise_ns param='tpd_rise*1e9'
.meas tran tpd_fall_ns param='tpd_fall*1e9'
.meas tran f_sine_mhz param='5/(edge_last-edge_first)*1e-6'

.control
set num_threads=1
save v(out) v(diff) i(vsupply)
tran 2n 56u
quit
.endc
.end
