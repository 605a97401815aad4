* vsd_step: each drain loop stepped by 10 mV through tune's ladders, at both ends of the range and at the damping cell's test-mode vsd
.param vt=0.02
.option method=gear reltol=1e-4 itl1=1000
.include ../spice/gmc_core.spice
.include ../spice/gmc_filter.spice

* supply, reference current and pins through real source impedances
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vtu vt_src 0 dc {vt}
rvt vt_src vtune 1k
ven en_src 0 {vdd}
ren en_src en 100
vtest test_src 0 0
rtest test_src test 100

* differential driver at vcm, 1 kOhm per side, and the adc load
ecm drv 0 vcm 0 1
vsp sp drv dc 0 ac 0
vsn sn drv dc 0 ac 0 180
rsp sp inp 1k
rsn sn inn 1k
cl1 outp 0 1p
cl2 outn 0 1p

xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out gmc_filter

* current steps drawn from the three ladders' vd; in and fb share one, and vd_in follows its tap vd_fb
istep_fb xf.xcore.vd_fb 0 dc 0 ac 0 pulse(0 0 1 20n 20n 1 2)
istep_int xf.xcore.vd_int 0 dc 0 ac 0 pulse(0 0 1 20n 20n 1 2)
istep_damp xf.xcore.vd_damp 0 dc 0 ac 0 pulse(0 0 1 20n 20n 1 2)

* working-point probes and the damping cell's drains, read-only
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
bdamp_p 0 damp_p i=v(xf.xcore.vs)-v(xf.xcore.xgdamp.dp)
rdamp_p damp_p 0 1
bdamp_n 0 damp_n i=v(xf.xcore.vs)-v(xf.xcore.xgdamp.dn)
rdamp_n damp_n 0 1

.control
set num_threads=1
option noinit
optran 0 0 0 50n 20u 0
save v(outp) v(outn) v(xf.xcore.vs) v(xf.xcore.vd_in) v(xf.xcore.vd_int) v(xf.xcore.vd_fb) v(xf.xcore.vd_damp)
+ v(xf.xcore.xgin.dp) v(xf.xcore.xgin.dn) v(xf.xcore.xgint.dp) v(xf.xcore.xgint.dn) v(xf.xcore.xgfb.dp)
+ v(xf.xcore.xgfb.dn) v(xf.xcore.xgdamp.dp) v(xf.xcore.xgdamp.dn)
+ v(work_ap) v(work_an) v(work_bp) v(work_bn) v(work_wp) v(work_wn)

* vectors made before the first analysis live in the constant plot and outlast every analysis
let vdd_level = @vdd[dc]
let case = 0
let vt = 0.02
let working = 0
let stepped = 0
let worst = 0
let low_vsd = 0
let low_working = 0
let r_fb = 0
let r_int = 0
let r_damp = 0
let step = 0
let low = 0
let high = 0
let fc_low = 0
let fc_high = 0
let vsd_low = 0
let vsd_high = 0
let setting = 0
let vsd_setting = 0
let test_vsd = 0
set missing = ""

set cases = ( low high test )
set tunes = ( 0.02 0.40 0 )
set cells = ( in int fb damp )
set instances = ( xgin xgint xgfb xgdamp )
set edges = ( up down )
repeat 3
  let case = case + 1
  set label = "$cases[$&case]"
  let vt = $tunes[$&case]
  let working = 1

  * in test mode the filter leaves its operating point within the first microsecond and the
  * amplitude loop moves the damping vsd by more than the step, so no step can be read there.
  * the test case is stepped in normal mode instead, at the vtune that puts the damping cell at
  * its test-mode vsd of the 250 kHz setting. a deck does not know its corner, so that setting is
  * found from fc: from 0.04 V and 0.16 V, which hold the range bench's 250 kHz setting at every
  * corner (57 mV at ff_cold to 131 mV at ss_hot), two halvings and one log-interpolation, with
  * the damping vsd in normal mode interpolated alike. fc_point is made in each ac's own plot,
  * so a meas that finds no crossing leaves no older value behind
  if case eq 3
    let working = low_working
    if not low_working
      echo "overshoot of the test case not printed: the low case, which places it, is away from its working point"
    end
    let low = 0.04
    let high = 0.16
    let step = 0
    alter @vsp[acmag] = 0.5
    alter @vsn[acmag] = 0.5
    repeat 4
      let step = step + 1
      if step eq 1
        let vt = low
      end
      if step eq 2
        let vt = high
      end
      if step gt 2
        let vt = (low + high) / 2
      end
      if working
        alter vtu dc = vt
        ac dec 25 10k 5meg
        set wp_label = setting_$&step
        source $ROOT/benches/working_point.ctl
        if not wp_ok
          let working = 0
          echo "overshoot of the test case not printed: $wp_reason"
        end
        let gain = db(v(outp) - v(outn))
        let level = gain[0] - 10 * log10(2)
        meas ac fc_point when gain=$&level fall=1
        let vsd_point = (@bdamp_p[i] + @bdamp_n[i]) / 2
        if step eq 1
          let fc_low = fc_point
          let vsd_low = vsd_point
        end
        if step eq 2
          let fc_high = fc_point
          let vsd_high = vsd_point
          if (fc_low gt 250k) or (fc_high lt 250k)
            let working = 0
            echo "overshoot of the test case not printed: fc of $&fc_low Hz at vtune = 0.04 V and $&fc_high Hz at 0.16 V do not hold 250 kHz"
          end
        end
        if step gt 2
          if fc_point lt 250k
            let low = vt
            let fc_low = fc_point
            let vsd_low = vsd_point
          else
            let high = vt
            let fc_high = fc_point
            let vsd_high = vsd_point
          end
        end
      end
    end
    alter @vsp[acmag] = 0
    alter @vsn[acmag] = 0

    * the damping cell's vsd in test mode at the setting, and the vtune that gives it in normal mode.
    * the setting is taken to 0.1 mV: the test-mode start-up transient stopped with timestep too
    * small at tt at 0.0877990 V, and ran at 0.0878 V and at eight other values from 0.0872 V to
    * 0.0880 V
    if working
      let setting = low + ln(250k / fc_low) / ln(fc_high / fc_low) * (high - low)
      let setting = floor(setting * 1e4 + 0.5) / 1e4
      let vsd_setting = vsd_low + (setting - low) / (high - low) * (vsd_high - vsd_low)
      let vtune_250k_v = setting
      print vtune_250k_v
      alter vtest dc = vdd_level
      alter vtu dc = setting
      op
      alter vtest dc = 0
      set wp_label = test_mode
      source $ROOT/benches/working_point.ctl
      if wp_ok
        let test_vsd = (@bdamp_p[i] + @bdamp_n[i]) / 2
        let vsd_damp_test_mode_mv = 1e3 * test_vsd
        print vsd_damp_test_mode_mv
        let vt = 0.02 + (test_vsd - low_vsd) * (setting - 0.02) / (vsd_setting - low_vsd)
        let vt = vt * (vt gt 0)
        let vtune_test_v = vt
        print vtune_test_v
      else
        let working = 0
        echo "overshoot of the test case not printed: $wp_reason"
      end
    end
  end

  * each ladder's resistance at vd, from 1 A of ac drawn from all three at once as the steps are
  if working
    alter vtu dc = vt
    alter @istep_fb[acmag] = 1
    alter @istep_int[acmag] = 1
    alter @istep_damp[acmag] = 1
    ac lin 1 1 1
    alter @istep_fb[acmag] = 0
    alter @istep_int[acmag] = 0
    alter @istep_damp[acmag] = 0
    set wp_label = {$label}_ladder
    source $ROOT/benches/working_point.ctl
    if wp_ok
      let r_fb = real(v(xf.xcore.vs) - v(xf.xcore.vd_fb))
      let r_int = real(v(xf.xcore.vs) - v(xf.xcore.vd_int))
      let r_damp = real(v(xf.xcore.vs) - v(xf.xcore.vd_damp))
      let ladder_fb_{$label}_kohm = r_fb / 1e3
      let ladder_int_{$label}_kohm = r_int / 1e3
      let ladder_damp_{$label}_kohm = r_damp / 1e3
      print ladder_fb_{$label}_kohm ladder_int_{$label}_kohm ladder_damp_{$label}_kohm
      if case eq 1
        let low_vsd = (@bdamp_p[i] + @bdamp_n[i]) / 2
      end
    else
      let working = 0
      echo "overshoot of the {$label} case not printed: $wp_reason"
    end
  end

  * 10 mV on every ladder from 1 us to 6 us
  if working
    let current = 0.01 / r_fb
    alter @istep_fb[pulse] = [ 0 $&current 1u 20n 20n 5u 1 ]
    let current = 0.01 / r_int
    alter @istep_int[pulse] = [ 0 $&current 1u 20n 20n 5u 1 ]
    let current = 0.01 / r_damp
    alter @istep_damp[pulse] = [ 0 $&current 1u 20n 20n 5u 1 ]
    tran 5n 11u 0 10n
    alter @istep_fb[pulse] = [ 0 0 1 20n 20n 1 2 ]
    alter @istep_int[pulse] = [ 0 0 1 20n 20n 1 2 ]
    alter @istep_damp[pulse] = [ 0 0 1 20n 20n 1 2 ]
    set wp_label = {$label}
    set wp_from = 0
    set wp_to = 1u
    source $ROOT/benches/working_point.ctl
    if not wp_ok
      let working = 0
      echo "overshoot of the {$label} case not printed: $wp_reason"
    end
  end

  * each cell's vd step, and the overshoot of each drain's vsd on both edges: from the value at the
  * edge to the mean of the last tenth of the window, which ends at the other edge or at 11 us.
  * every meas has a name of its own in this plot
  if working
    let rest = time lt 1u
    let settled = (time gt 5.5u) and (time lt 6u)
    let index = 0
    foreach cell $cells
      let index = index + 1
      set instance = "$instances[$&index]"
      let reference = v(xf.xcore.vs) - v(xf.xcore.vd_{$cell})
      let vd_step_{$cell}_{$label}_mv = 1e3 * (mean(reference * settled) / mean(settled) - mean(reference * rest) / mean(rest))
      print vd_step_{$cell}_{$label}_mv
      foreach side p n
        let vsd = v(xf.xcore.vs) - v(xf.xcore.{$instance}.d{$side})
        let vsd_{$cell}_{$side}_{$label}_mv = 1e3 * mean(vsd * rest) / mean(rest)
        print vsd_{$cell}_{$side}_{$label}_mv
        foreach number 1 2
          set edge = "$edges[$number]"
          let start = 1u
          let window = time lt 6u
          if $number eq 2
            let start = 6u
            let window = time ge 0
          end
          let tail = window and (time ge 0.9 * vecmax(time * window))
          let final = mean(vsd * tail) / mean(tail)
          meas tran edge_{$cell}_{$side}_{$edge} find vsd at=$&start
          let size = final - edge_{$cell}_{$side}_{$edge}
          if abs(size) lt 5m
            let working = 0
            echo "overshoot_{$cell}_{$side}_{$label}_{$edge}_pct not printed: a step of $&size V is below 5 mV"
          else
            let later = window and (time ge start)
            let excursion = vecmax(vsd - 1e3 * (1 - later)) - final
            if size lt 0
              let excursion = final - vecmin(vsd + 1e3 * (1 - later))
            end
            let overshoot = 100 * excursion * (excursion gt 0) / abs(size)
            let overshoot_{$cell}_{$side}_{$label}_{$edge}_pct = overshoot
            print overshoot_{$cell}_{$side}_{$label}_{$edge}_pct
            let worst = (overshoot gt worst) * overshoot + (overshoot le worst) * worst
          end
        end
      end
    end
  end
  if working
    let stepped = stepped + 1
    if case eq 1
      let low_working = 1
    end
  else
    set missing = "$missing $label"
  end
end

if stepped eq 3
  let overshoot_pct = worst
  print overshoot_pct
else
  echo "overshoot_pct not printed: no step in the$missing case"
end
.endc
.end
