* cm_kick: common-mode current pulse on node A and on node B, vtune at 0.02 V and 0.40 V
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

xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out ap an outp outn ap an gmc_core

* kicks, 1 uA on node A and 4 uA on node B, about 10 mV and 20 mV of common mode before the loops act
ika_p 0 ap dc 0 pulse(0 0 0 10n 10n 50n 1)
ika_n 0 an dc 0 pulse(0 0 0 10n 10n 50n 1)
ikb_p 0 outp dc 0 pulse(0 0 0 10n 10n 50n 1)
ikb_n 0 outn dc 0 pulse(0 0 0 10n 10n 50n 1)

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
save v(ap) v(an) v(outp) v(outn) v(work_ap) v(work_an) v(work_bp) v(work_bn) v(work_wp) v(work_wn)

* normal mode only: the test-mode common mode is judged on the oscillating filter by the osc
* benches. the kick starts at 0.3 us, and gear needs about 20 steps a period to leave a 15 MHz
* mode's damping alone
set cases = ( low high )
set tunes = ( 0.02 0.40 )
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
    alter @ik{$name}_p[pulse] = [ 0 $sizes[$&node] 0.3u 10n 10n 50n 1 ]
    alter @ik{$name}_n[pulse] = [ 0 $sizes[$&node] 0.3u 10n 10n 50n 1 ]
    tran 3n 4.3u 0 3n
    alter @ik{$name}_p[pulse] = [ 0 0 0 10n 10n 50n 1 ]
    alter @ik{$name}_n[pulse] = [ 0 0 0 10n 10n 50n 1 ]

    set wp_label = {$label}_{$name}
    set wp_from = 0
    set wp_to = 0.3u
    source $ROOT/benches/working_point.ctl
    if not wp_ok
      echo "damping_{$name}_{$label} not printed: $wp_reason"
    end
    let working = wp_ok + 0 * time
    let common_a = (v(ap) + v(an)) / 2
    let common_b = (v(outp) + v(outn)) / 2
    wrdata kick_{$name}_{$label}.txt common_a common_b working
  end
end
.endc
.end
