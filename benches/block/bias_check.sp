bias block check: output currents over drain voltage, enable and disable

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../../spice/bias.spice

.param vlow=0.4 vhigh={vdd-0.3}
.param vout=vlow

vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 1u 1n 1n 20u 100u)

* reference current with 1 Mohm source impedance
iref 0 refsrc 10u
rsrc refsrc 0 1meg
vrefpin refsrc iref 0

xbias vdd 0 iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias

vo0 ib0 0 {vout}
vo1 ib1 0 {vout}
vo2 ib2 0 {vout}
vo3 ib3 0 {vout}
vo4 ib4 0 {vout}
vo5 ib5 0 {vout}
vo6 ib6 0 {vout}
vo7 ib7 0 {vout}

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd#branch vrefpin#branch vo0#branch iref

* enabled at 15 us, disabled at 40 us
* with en low the ideal bench source lifts the pin until the cut device conducts
tran 20n 40u
meas tran iout_low_0 find vo0#branch at=15u
meas tran ivdd_on find vdd#branch at=15u
meas tran iref_on find vrefpin#branch at=15u
meas tran vref_pin find v(iref) at=15u
meas tran ivdd_off find vdd#branch at=40u
meas tran iref_off find vrefpin#branch at=40u
meas tran iout_off find vo0#branch at=40u
meas tran vpin_off find v(iref) at=40u
let own_ua = (iref_on - ivdd_on) * 1e6
let off_vdd_na = -ivdd_off * 1e9
let off_out_na = -iout_off * 1e9
let off_iref_na = iref_off * 1e9
echo "own_ua = $&own_ua"
echo "iref_pin_v = $&vref_pin"
echo "off_vdd_na = $&off_vdd_na"
echo "off_output_na = $&off_out_na"
echo "off_iref_na = $&off_iref_na"
echo "off_iref_pin_v = $&vpin_off"

set lo0 = $&iout_low_0
alterparam vout=vhigh
reset
tran 20n 20u
meas tran iout_high_0 find vo0#branch at=15u

let lo_ua = -$lo0 * 1e6
let hi_ua = -iout_high_0 * 1e6
let err0 = (hi_ua - lo_ua) / lo_ua * 100
echo "ib_at_0v4_ua = $&lo_ua"
echo "ib_at_vdd_0v3_ua = $&hi_ua"
echo "ib_drain_error_pct = $&err0"
.endc
.end
