* gmc_filter operating points: vs, the gate and drain lines, the drain loops' reach, and a vtune excursion to vdd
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
set altshow
optran 0 0 0 50n 20u 0

* both ends of the range and the three settings, each from its own start-up. signoff passes a
* deck no corner name, so the settings are looked up by the process, supply and temperature that
* the title line of each run names ("run at ss, 1.08 V, -40 C, ..."), in the trims' table of
* vtune per corner (SETTINGS in benches/filter_bench.py) for 250 kHz, 500 kHz and 1 MHz.
set settings = none
set setting = 0
foreach case low 250k 500k 1m high
  set end = 0
  set vt = none
  strcmp other "$case" "low"
  if $other = 0
    set end = 1
    set vt = 0.02
  end
  strcmp other "$case" "high"
  if $other = 0
    set end = 1
    set vt = 0.40
  end
  strcmp other "$settings" "none"
  if $end = 0
    let next = $setting + 1
    set setting = $&next
    if $other <> 0
      set vt = $settings[$setting]
    end
  end
  strcmp other "$vt" "none"
  if $other = 0
    echo figures of the {$case} case not printed: the title of the run names no corner of the settings table
  else
    alter vtu dc = $vt
    op
    strcmp other "$settings" "none"
    if $other = 0
      strstr at "$curplottitle" "run at tt, 1.2 v, 27 c"
      if $at >= 0
        set settings = ( 0.0870 0.1370 0.2227 )
      end
      strstr at "$curplottitle" "run at ss, 1.08 v, -40 c"
      if $at >= 0
        set settings = ( 0.0850 0.1320 0.2165 )
      end
      strstr at "$curplottitle" "run at ss, 1.08 v, 105 c"
      if $at >= 0
        set settings = ( 0.1312 0.2064 0.3365 )
      end
      strstr at "$curplottitle" "run at ff, 1.32 v, -40 c"
      if $at >= 0
        set settings = ( 0.0565 0.0887 0.1471 )
      end
      strstr at "$curplottitle" "run at ff, 1.08 v, 105 c"
      if $at >= 0
        set settings = ( 0.1030 0.1599 0.2602 )
      end
    end
    set wp_label = "$case"
    source $ROOT/benches/working_point.ctl
    if wp_ok
      let vs = v(xf.xcore.vs)
      let vtune_{$case}_v = $vt
      print vtune_{$case}_v

      * the cells in, int, fb and damp
      foreach cell in int fb damp
        let vsd_ref_{$cell}_{$case}_mv = (vs - v(xf.xcore.vd_{$cell})) * 1e3
        let vsd_{$cell}_p_{$case}_mv = (vs - v(xf.xcore.xg{$cell}.dp)) * 1e3
        let vsd_{$cell}_n_{$case}_mv = (vs - v(xf.xcore.xg{$cell}.dn)) * 1e3
        print vsd_ref_{$cell}_{$case}_mv vsd_{$cell}_p_{$case}_mv vsd_{$cell}_n_{$case}_mv
      end
      if $end = 1
        let vs_{$case}_v = vs
        let top_headroom_{$case}_mv = (@vdd[dc] - vs - 0.15) * 1e3
        let out_cm_error_{$case}_mv = ((v(outp) + v(outn)) / 2 - vs) * 1e3
        print vs_{$case}_v top_headroom_{$case}_mv out_cm_error_{$case}_mv
        foreach cell in int fb damp
          let vg_{$cell}_{$case}_v = v(xf.xcore.vg_{$cell})
          let vc_{$cell}_{$case}_v = v(xf.xcore.xg{$cell}.vc)
          print vg_{$cell}_{$case}_v vc_{$cell}_{$case}_v
        end
      end

      * the transistors of the extracted cell are renumbered, so the post finds them by their nets
      show n : vgs vds vth vsat gm gmb > dc_devices_{$case}.txt
    else
      echo figures of the {$case} case not printed: $wp_reason
    end
  end
end

* vtune driven to vdd for 20 us, then back; the drains are read again over the last 5 us, 30 us
* after vtune has returned
alter vtu dc = 0.2
set csnumprec=12
let level = @vdd[dc]
alter @vtu[pulse] = [ 0.2 $&level 5u 100n 100n 20u 1 ]
unset csnumprec
save xf.xcore.vs xf.xcore.xgin.dp xf.xcore.xgin.dn xf.xcore.xgint.dp xf.xcore.xgint.dn xf.xcore.xgfb.dp xf.xcore.xgfb.dn xf.xcore.xgdamp.dp xf.xcore.xgdamp.dn work_ap work_an work_bp work_bn work_wp work_wn
tran 20n 60u 0 50n
set wp_label = "excursion"
set wp_from = 0
set wp_to = 5u
source $ROOT/benches/working_point.ctl
if wp_ok
  let before = (time gt 2u) * (time lt 5u)
  let after = time gt 55u
  let highest = 0
  let worst = 0
  foreach cell in int fb damp
    foreach side p n
      let vsd = v(xf.xcore.vs) - v(xf.xcore.xg{$cell}.d{$side})
      if vecmax(vsd) > highest
        let highest = vecmax(vsd)
      end
      let change = abs(mean(vsd * after) / mean(after) - mean(vsd * before) / mean(before))
      let recovery_{$cell}_{$side}_mv = change * 1e3
      print recovery_{$cell}_{$side}_mv
      if change > worst
        let worst = change
      end
    end
  end
  let vsd_at_vdd_mv = highest * 1e3
  print vsd_at_vdd_mv
  set wp_label = "recovered"
  set wp_from = 55u
  set wp_to = 60u
  source $ROOT/benches/working_point.ctl
  if wp_ok
    let recovery_mv = worst * 1e3
    print recovery_mv
  else
    echo recovery_mv not printed: $wp_reason
  end
else
  echo recovery_mv not printed: $wp_reason
end
.endc
.end
