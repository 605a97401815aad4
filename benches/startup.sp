* gmc_filter start-up: settling of every loop after supply ramps of 1 us and 100 us and after en rises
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
set numdgt=10
set wr_singlescale
set wr_vecnames
optran 0 0 0 50n 20u 0
save vdd en xf.xcore.vs outp outn xf.ap xf.an xf.xcore.vd_in xf.xcore.vg_in xf.xcore.xgin.vc xf.xcore.vd_int xf.xcore.vg_int xf.xcore.xgint.vc xf.xcore.vd_fb xf.xcore.vg_fb xf.xcore.xgfb.vc xf.xcore.vd_damp xf.xcore.vg_damp xf.xcore.xgdamp.vc work_ap work_an work_bp work_bn work_wp work_wn

* the reference is the operating point of a start-up with the supply stepped on
op
set wp_label = "reference"
source $ROOT/benches/working_point.ctl
if wp_ok
  wrdata startup_reference.txt v(xf.xcore.vs) v(outp) v(outn) v(xf.ap) v(xf.an) v(xf.xcore.vd_in) v(xf.xcore.vg_in) v(xf.xcore.xgin.vc) v(xf.xcore.vd_int) v(xf.xcore.vg_int) v(xf.xcore.xgint.vc) v(xf.xcore.vd_fb) v(xf.xcore.vg_fb) v(xf.xcore.xgfb.vc) v(xf.xcore.vd_damp) v(xf.xcore.vg_damp) v(xf.xcore.xgdamp.vc)
else
  echo figures of the reference case not printed: $wp_reason
end
let level = @vdd[dc]
set csnumprec=12
set level = $&level
unset csnumprec

* each start from zero: the supply and en ramps, and the end of its record
foreach case ramp_1us ramp_100us enable
  strcmp other "$case" "ramp_1us"
  if $other = 0
    alter @vdd[pwl] = [ 0 0 1u $level ]
    alter @ven[pwl] = [ 0 0 1u $level ]
    set stop = 40u
  end
  strcmp other "$case" "ramp_100us"
  if $other = 0
    alter @vdd[pwl] = [ 0 0 100u $level ]
    alter @ven[pwl] = [ 0 0 100u $level ]
    set stop = 140u
  end
  strcmp other "$case" "enable"
  if $other = 0
    alter @vdd[pwl] = [ 0 0 1u $level ]
    alter @ven[pwl] = [ 0 0 10u 0 10.1u $level ]
    set stop = 50u
  end
  tran 10n $stop 0 50n uic
  let last = $stop - 5u
  set wp_label = "$case"
  set wp_from = $&last
  set wp_to = $stop
  source $ROOT/benches/working_point.ctl
  if wp_ok
    wrdata startup_{$case}.txt v(vdd) v(en) v(xf.xcore.vs) v(outp) v(outn) v(xf.ap) v(xf.an) v(xf.xcore.vd_in) v(xf.xcore.vg_in) v(xf.xcore.xgin.vc) v(xf.xcore.vd_int) v(xf.xcore.vg_int) v(xf.xcore.xgint.vc) v(xf.xcore.vd_fb) v(xf.xcore.vg_fb) v(xf.xcore.xgfb.vc) v(xf.xcore.vd_damp) v(xf.xcore.vg_damp) v(xf.xcore.xgdamp.vc)
  else
    echo figures of the {$case} case not printed: $wp_reason
  end
end
.endc
.end
