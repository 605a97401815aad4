* gmc_filter tuning loop: overshoot of the input cell's VSD after a 20 mV step on vtune
.include $ROOT/spice/gmc_core.spice
.include $ROOT/spice/gmc_filter.spice
.option method=gear reltol=1e-4 itl1=1000

* supply, reference current and pins through their source impedances
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vtu vt_src 0 dc 0.2 pulse(0.2 0.22 5u 20n 20n 1 2)
rvt vt_src vtune 1k
ven en_src 0 {vdd}
ren en_src en 100
vtest test_src 0 0
rtest test_src test 100

* differential driver at vcm, 1 kOhm per side
ecm drv 0 vcm 0 1
vsp sp drv dc 0
vsn sn drv dc 0
rsp sp inp 1k
rsn sn inn 1k

* adc load
cl1 outp 0 1p
cl2 outn 0 1p

xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out gmc_filter

* working-point probes, each net less vs
bwork_ap 0 work_ap i=v(xf.ap)-v(xf.xcore.vs)
rwork_ap work_ap 0 1
bwork_an 0 work_an i=v(xf.an)-v(xf.xcore.vs)
rwork_an work_an 0 1
bwork_bp 0 work_bp i=v(outp)-v(xf.xcore.vs)
rwork_bp work_bp 0 1
bwork_bn 0 work_bn i=v(outn)-v(xf.xcore.vs)
rwork_bn work_bn 0 1
bwork_wp 0 work_wp i=v(xf.xcore.wp)-v(xf.xcore.vs)
rwork_wp work_wp 0 1
bwork_wn 0 work_wn i=v(xf.xcore.wn)-v(xf.xcore.vs)
rwork_wn work_wn 0 1

.control
set num_threads=1
optran 0 0 0 50n 20u 0
save xf.xcore.vs xf.xcore.vd_in work_ap work_an work_bp work_bn work_wp work_wn
tran 10n 25u 0 20n
set wp_label = "rest"
set wp_from = 0
set wp_to = 5u
source $ROOT/benches/working_point.ctl

* overshoot as measure/step.py defines it, from the value at the step to the mean of the last
* 10% of the record; a failed meas keeps the value it had
if wp_ok
  let vsd = v(xf.xcore.vs) - v(xf.xcore.vd_in)
  let vsd_in_at_step_v = 1e3
  meas tran vsd_in_at_step_v find vsd at=5u
  let late = time ge (vecmax(time) - 0.1 * (vecmax(time) - vecmin(time)))
  let vsd_in_final_v = mean(vsd * late) / mean(late)
  let size = vsd_in_final_v - vsd_in_at_step_v
  let after = time ge 5u
  if size > 0
    let excursion = vecmax(vsd * after - 1e3 * (1 - after)) - vsd_in_final_v
  else
    let excursion = vsd_in_final_v - vecmin(vsd * after + 1e3 * (1 - after))
  end
  let overshoot_pct = 100 * excursion / abs(size)
  if excursion < 0
    let overshoot_pct = 0
  end
  if vsd_in_at_step_v > 1
    echo overshoot_pct not printed: no VSD at the step
  else
    if abs(size) < 2m
      echo overshoot_pct not printed: the step of $&size V is below 2 mV
    else
      print vsd_in_final_v overshoot_pct
    end
  end
else
  echo overshoot_pct not printed: $wp_reason
end
.endc
.end
