* cmfb: each node's common-mode loop broken at its sense net, vtune at 0.02 V and 0.40 V
.param vt=0.02
.option method=gear reltol=1e-4 itl1=1000
.include ../spice/gmc_core.spice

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

* driver at vcm, 1 kOhm per side, and the adc load
ecm drv 0 vcm 0 1
rsp drv inp 1k
rsn drv inn 1k
cl1 outp 0 1p
cl2 outn 0 1p

xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out sap san sbp sbn ap an gmc_core

* tian probes on the sense nets, then a hold: bh joins the sense net to the node with a conductance
* that follows vh, so it opens smoothly in a held transient, and ch, made large for such a transient,
* then keeps the sense net where the closed loop left it
vpa_p ap tap_p dc 0 ac 0
vpa_n an tap_n dc 0 ac 0
bha_p tap_p sap i=(v(tap_p)-v(sap))*(1e-12+1e3*v(vha))
bha_n tap_n san i=(v(tap_n)-v(san))*(1e-12+1e3*v(vha))
cha_p sap 0 1e-18
cha_n san 0 1e-18
vha vha 0 dc 1 pulse(1 1 0 20n 20n 1 2)
ipa_p 0 ap dc 0 ac 0 pulse(0 0 0 10n 10n 50n 1)
ipa_n 0 an dc 0 ac 0 pulse(0 0 0 10n 10n 50n 1)
vpb_p outp tbp dc 0 ac 0
vpb_n outn tbn dc 0 ac 0
bhb_p tbp sbp i=(v(tbp)-v(sbp))*(1e-12+1e3*v(vhb))
bhb_n tbn sbn i=(v(tbn)-v(sbn))*(1e-12+1e3*v(vhb))
chb_p sbp 0 1e-18
chb_n sbn 0 1e-18
vhb vhb 0 dc 1 pulse(1 1 0 20n 20n 1 2)
ipb_p 0 outp dc 0 ac 0 pulse(0 0 0 10n 10n 50n 1)
ipb_n 0 outn dc 0 ac 0 pulse(0 0 0 10n 10n 50n 1)

* working-point probes, read-only
bwork_ap 0 work_ap i=v(ap)-v(xf.vs)
rwork_ap work_ap 0 1
bwork_an 0 work_an i=v(an)-v(xf.vs)
rwork_an work_an 0 1
bwork_bp 0 work_bp i=v(outp)-v(xf.vs)
rwork_bp work_bp 0 1
bwork_bn 0 work_bn i=v(outn)-v(xf.vs)
rwork_bn work_bn 0 1
bwork_wp 0 work_wp i=v(xf.wp)-v(xf.vs)
rwork_wp work_wp 0 1
bwork_wn 0 work_wn i=v(xf.wn)-v(xf.vs)
rwork_wn work_wn 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
optran 0 0 0 50n 20u 0
save v(ap) v(an) v(outp) v(outn) i(vpa_p) i(vpb_p) v(work_ap) v(work_an) v(work_bp) v(work_bn) v(work_wp) v(work_wn)

* normal mode only, as in cm_kick. the loop gain from two ac runs, then a kick of the broken loop
* as in cm_kick: the hold opens at 0.1 us and the kick starts at 0.3 us
set cases = ( low high )
set tunes = ( 0.02 0.40 )
set probes = ( ap outp )
set sizes = ( 1u 4u )
let case = 0
let node = 0
repeat 2
  let case = case + 1
  set label = "$cases[$&case]"
  alter vtu dc = $tunes[$&case]
  let node = 0
  foreach name a b
    let node = node + 1

    * voltage injection, then current injection
    alter @vp{$name}_p[acmag] = 1
    alter @vp{$name}_n[acmag] = 1
    ac dec 20 10k 1g
    set wp_label = {$label}_{$name}_tian_v
    source $ROOT/benches/working_point.ctl
    if not wp_ok
      echo "pm_{$name}_{$label}_deg not printed: $wp_reason"
    end
    let working = wp_ok + 0 * frequency
    let probe_v = v($probes[$&node])
    let probe_i = i(vp{$name}_p)
    wrdata tian_{$name}_{$label}_v.txt probe_v probe_i working
    alter @vp{$name}_p[acmag] = 0
    alter @vp{$name}_n[acmag] = 0
    alter @ip{$name}_p[acmag] = 1
    alter @ip{$name}_n[acmag] = 1
    ac dec 20 10k 1g
    set wp_label = {$label}_{$name}_tian_i
    source $ROOT/benches/working_point.ctl
    if not wp_ok
      echo "pm_{$name}_{$label}_deg not printed: $wp_reason"
    end
    let working = wp_ok + 0 * frequency
    let probe_v = v($probes[$&node])
    let probe_i = i(vp{$name}_p)
    wrdata tian_{$name}_{$label}_i.txt probe_v probe_i working
    alter @ip{$name}_p[acmag] = 0
    alter @ip{$name}_n[acmag] = 0

    * kick of the broken loop
    alter @vh{$name}[pulse] = [ 1 0 0.1u 20n 20n 1 2 ]
    alter ch{$name}_p = 1e-11
    alter ch{$name}_n = 1e-11
    alter @ip{$name}_p[pulse] = [ 0 $sizes[$&node] 0.3u 10n 10n 50n 1 ]
    alter @ip{$name}_n[pulse] = [ 0 $sizes[$&node] 0.3u 10n 10n 50n 1 ]
    tran 3n 4.3u 0 3n
    alter @ip{$name}_p[pulse] = [ 0 0 0 10n 10n 50n 1 ]
    alter @ip{$name}_n[pulse] = [ 0 0 0 10n 10n 50n 1 ]
    alter @vh{$name}[pulse] = [ 1 1 1 20n 20n 1 2 ]
    alter ch{$name}_p = 1e-18
    alter ch{$name}_n = 1e-18
    set wp_label = {$label}_{$name}
    set wp_from = 0
    set wp_to = 0.3u
    source $ROOT/benches/working_point.ctl
    if not wp_ok
      echo "pm_{$name}_{$label}_deg not printed: $wp_reason"
    end
    let working = wp_ok + 0 * time
    let common_a = (v(ap) + v(an)) / 2
    let common_b = (v(outp) + v(outn)) / 2
    wrdata kick_{$name}_{$label}.txt common_a common_b working
  end
end
.endc
.end
