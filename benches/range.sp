* gmc_filter tuning range: fc against vtune, each point from its own start-up
.include $ROOT/spice/gmc_core.spice
.include $ROOT/spice/gmc_filter.spice
.option method=gear reltol=1e-4 itl1=1000

* supply, reference current and pins through their source impedances
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vtu vt_src 0 dc 0.2
rvt vt_src vtune 1k
ven en_src 0 {vdd}
ren en_src en 100
vtest test_src 0 0
rtest test_src test 100

* differential driver at vcm, 1 kOhm per side
ecm drv 0 vcm 0 1
vsp sp drv dc 0 ac 0.5
vsn sn drv dc 0 ac -0.5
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
save outp outn

foreach mv 20 40 60 90 130 180 240 310 400
  alter vtu dc = {$mv}m
  ac dec 25 10k 5meg
  set wp_label = "{$mv}mv"
  source $ROOT/benches/working_point.ctl

  * a failed meas keeps the value it had, here none
  let fc_{$mv}mv_hz = 0
  set reason = "no fall through -3 dB up to 5 MHz"
  if wp_ok
    let gain = db(v(outp) - v(outn))
    let level = gain[0] - 20 * log10(sqrt(2))
    meas ac fc_{$mv}mv_hz when gain=level fall=1
  else
    set reason = "$wp_reason"
  end
  let fc_hz = fc_{$mv}mv_hz
  let fc_{$mv}mv_khz = fc_hz / 1e3
  if fc_hz > 0
    print fc_{$mv}mv_khz
  else
    echo fc_{$mv}mv_khz not printed: $reason
  end
  if $mv = 20
    let fc_low_khz = fc_hz / 1e3
    if fc_hz > 0
      print fc_low_khz
    else
      echo fc_low_khz not printed: $reason
    end
  end
  if $mv = 400
    let fc_high_khz = fc_hz / 1e3
    if fc_hz > 0
      print fc_high_khz
    else
      echo fc_high_khz not printed: $reason
    end
  end
end
.endc
.end
