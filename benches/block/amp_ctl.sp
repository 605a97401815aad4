amp_ctl block bench: control current against amplitude, settling and idle current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 fosc=1meg it=2.2u
.param tstep={16/fosc}
.include ../../spice/amp_ctl.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vbench bench_vdd 0 {vdd}
vref vs 0 {vdd-0.34}

* bias line as the bias block gives it, and the tuning-current sink of tune
iref bench_vdd nref 5u
xmref nref nref 0 0 sg13_lv_nmos w=2u l=2u
xmsink ib nref 0 0 sg13_lv_nmos w=2u l=2u
iit itest_s 0 pwl(0 0 {tstep} 0 {tstep+1n} {it/4})
vmit itest itest_s 0

* actl into a diode as in tune
vmeas vdd actl_top 0
xpd actl actl actl_top vdd sg13_lv_pmos w=2u l=2u

* test low for one step, then node b at 0.05 V to 0.15 V peak per side in steps of
* 25 mV and back to 0.05 V
vtest test 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
vamp amp 0 pwl(0 0.05 {2*tstep} 0.05 {2*tstep+1n} 0.075 {3*tstep} 0.075 {3*tstep+1n} 0.1
+ {4*tstep} 0.1 {4*tstep+1n} 0.125 {5*tstep} 0.125 {5*tstep+1n} 0.15 {6*tstep} 0.15 {6*tstep+1n} 0.05)
bbp bp_s 0 v = v(vs) + v(amp) * sin(2 * pi * fosc * time)
bbn bn_s 0 v = v(vs) - v(amp) * sin(2 * pi * fosc * time)
rbp bp_s bp 1k
rbn bn_s bn 1k

xdut vdd 0 bp bn vs test ib itest actl amp_ctl

.tran 5n {7*tstep} 0 10n

.control
set num_threads=1
save i(vmeas) i(vmit) i(vsupply) v(amp)
run

* step length from the amplitude source
meas tran t2 when v(amp)=0.0625 rise=1
meas tran t3 when v(amp)=0.0875 rise=1
let step = t3 - t2
let period = step / 16

* idle current with test low, supply current in test mode
let a = 0.5 * step
let b = step
meas tran idd_off avg i(vsupply) from=$&a to=$&b
let a = 1.5 * step
let b = 2 * step
meas tran idd_on avg i(vsupply) from=$&a to=$&b
meas tran itest avg i(vmit) from=$&a to=$&b
let idle_na = -idd_off * 1e9
let supply_ua = -idd_on * 1e6

* control current as a share of itest, last half of each step
meas tran c50 avg i(vmeas) from=$&a to=$&b
let a = 2.5 * step
let b = 3 * step
meas tran c75 avg i(vmeas) from=$&a to=$&b
let a = 3.5 * step
let b = 4 * step
meas tran c100 avg i(vmeas) from=$&a to=$&b
let a = 4.5 * step
let b = 5 * step
meas tran c125 avg i(vmeas) from=$&a to=$&b
let a = 5.5 * step
let b = 6 * step
meas tran c150 avg i(vmeas) from=$&a to=$&b
let a = 6.5 * step
let b = 7 * step
meas tran cback avg i(vmeas) from=$&a to=$&b
let share_50 = c50 / itest
let share_75 = c75 / itest
let share_100 = c100 / itest
let share_125 = c125 / itest
let share_150 = c150 / itest
let share_back = cback / itest

* settling to 10% of the final value, after 0.075 V to 0.1 V and after 0.15 V to 0.05 V
let lo = 0.9 * c100
meas tran t_up when i(vmeas)=$&lo rise=1 td=$&t3
let settle_up_periods = (t_up - t3) / period
let t6 = 6 * step
let hi = 1.1 * cback
meas tran t_down when i(vmeas)=$&hi fall=last
let settle_down_periods = (t_down - t6) / period
print idle_na supply_ua share_50 share_75 share_100 share_125 share_150 share_back settle_up_periods settle_down_periods
.endc
.end
