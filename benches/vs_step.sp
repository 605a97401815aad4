* gmc_filter vs loop: vs after a load current step on the rail, at both ends of the vtune range
.include $ROOT/spice/gmc_core.spice
.option method=gear reltol=1e-4 itl1=1000

* supply, reference current and pins through their source impedances
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vtu vt_src 0 dc 0.02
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

* the core wired as gmc_filter wires it, with the load step on its vs rail
xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out ap an outp outn ap an gmc_core
iload xf.vs 0 dc 0 pulse(0 0 1 100n 100n 1 2)

* working-point probes, each net less vs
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
set numdgt=10
set wr_singlescale
set wr_vecnames
optran 0 0 0 50n 20u 0
save xf.vs work_ap work_an work_bp work_bn work_wp work_wn

* the load steps by as much as vs_reg's pass device carries more at the top of the vtune range
* than at the bottom; the currents are kept in variables, since each analysis makes a new plot
set csnumprec=12
set working = 1
foreach label low high
  strcmp other "$label" "low"
  if $other = 0
    alter vtu dc = 0.02
  else
    alter vtu dc = 0.40
  end
  op
  set wp_label = "$label"
  source $ROOT/benches/working_point.ctl
  if wp_ok = 0
    set working = 0
    set reason = "$wp_reason"
  end
  let pass = abs(@n.xf.xvs.xpass.nsg13_lv_pmos[ids])
  set load_{$label} = $&pass
end
let load_low_ua = $load_low * 1e6
let load_step_ua = ($load_high - $load_low) * 1e6
let load_step = $load_high - $load_low
set load_step = $&load_step
unset csnumprec
if $working = 0
  echo load_low_ua not printed: $reason
  echo load_step_ua not printed: $reason
  echo overshoot_pct not printed: $reason
end

* the full step slews the pass gate, so a fast step of 2% of it shows the small-signal ringing
* as well; each record goes to the post, which measures the dip and the rebound of each edge
if $working = 1
  print load_low_ua load_step_ua
  foreach kind full small
    strcmp other "$kind" "full"
    if $other = 0
      let current = $load_step
      set edge = 100n
      set stop = 26.1u
    else
      let current = 0.02 * $load_step
      set edge = 10n
      set stop = 26.01u
    end
    set csnumprec=12
    alter @iload[pulse] = [ 0 $&current 5u $edge $edge 10u 1 ]
    unset csnumprec
    foreach label low high
      strcmp other "$label" "low"
      if $other = 0
        alter vtu dc = 0.02
      else
        alter vtu dc = 0.40
      end
      tran 5n $stop 0 10n
      set wp_label = "{$kind}_{$label}"
      set wp_from = 0
      set wp_to = 5u
      source $ROOT/benches/working_point.ctl
      if wp_ok
        wrdata vs_step_{$kind}_{$label}.txt v(xf.vs)
      else
        echo figures of the {$kind}_{$label} case not printed: $wp_reason
      end
    end
  end
end
.endc
.end
