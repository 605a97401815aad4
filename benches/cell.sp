* cell: one gm_cell with its own bias, tune and vs_reg, wells and outputs held at vs
.param vt=0.2
.option method=gear reltol=1e-4 itl1=1000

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

* the cell's own references; tune's other outputs and bias's other lines are left unloaded or
* parked on 0 V, and the load replica current passes from tune to vs_reg
xbias vdd 0 iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xvs vdd 0 ib5 en vs irep vs_reg
xtune vdd 0 vtune ib4 en test vs vd_in vg_in if_in vd_int vg_int if_int vd_fb vg_fb if_fb vd_damp vg_damp
+ if_damp actl itest irep tune
vparkn ib1 0 0
vparko ib2 0 0
vparkt ib3 0 0
vparks ib6 0 0
vparku ib7 0 0

* wells, outputs and sense ports sit on fix, which follows vs for the operating point and is then
* held at that level, so that vs carries no ac to the outputs
xcell vdd 0 wp wn cop con fix fix vs vd_in vg_in ib0 if_in en vdd gm_cell
efix fix fixed vs 0 1
vfix fixed 0 0
vwp wp fix dc 0 ac 0.5
vwn wn fix dc 0 ac 0.5 180

* ammeters on the outputs, read as voltages by noiseless current-controlled sources
vop fix cop 0
von fix con 0
hop iop 0 vop 1
hon ion 0 von 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 50n 20u 0

* vectors made before the first analysis live in the constant plot and outlast every analysis
let vt = 0.02
let level = 0
let low = 0.02
let high = 0.45
let g = 0
let g_low = 0
let g_high = 0
let step = 0
let trimmed = 1
let vtune_1m_v = 0
let case = 0

* vtune of the 1 MHz setting, where g per half is 2 pi 1 MHz sqrt(CA CB) with the node totals
* 5.5 pF and 11 pF: g at both ends of 0.02 V to 0.45 V, five halvings, then one log-interpolation
let target = 2 * pi * 1e6 * sqrt(5.5e-12 * 11e-12)
repeat 7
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
  alter vtu dc = vt
  alter @efix[gain] = 1
  alter vfix dc = 0
  op
  let level = v(vs)
  alter @efix[gain] = 0
  alter vfix dc = level
  alter @vwp[acmag] = 0.5
  alter @vwn[acmag] = 0.5
  alter @vwn[acphase] = 180
  ac lin 1 1k 1k
  let g = real(i(von) - i(vop))
  if step eq 1
    let g_low = g
  end
  if step eq 2
    let g_high = g
    if (g_low gt target) or (g_high lt target)
      let trimmed = 0
      echo "vtune_1m_v not printed: g of $&g_low S at vtune = 0.02 V and $&g_high S at 0.45 V do not bracket $&target S"
    end
  end
  if step gt 2
    if g lt target
      let low = vt
      let g_low = g
    else
      let high = vt
      let g_high = g
    end
  end
end
if trimmed
  let vtune_1m_v = low + ln(target / g_low) / ln(g_high / g_low) * (high - low)
  print vtune_1m_v
end

* the 1 MHz setting and both ends of the range: differential and common-mode ac, and the noise of
* the two halves' output currents at 1 MHz
set labels = ( "1m" low high )
set tunes = ( 0 0.02 0.40 )
repeat 3
  let case = case + 1
  set label = "$labels[$&case]"
  let vt = $tunes[$&case]
  if case eq 1
    let vt = vtune_1m_v
  end
  if trimmed or (case gt 1)
    alter vtu dc = vt
    alter @efix[gain] = 1
    alter vfix dc = 0
    op
    let level = v(vs)
    alter @efix[gain] = 0
    alter vfix dc = level
    alter @vwp[acmag] = 0.5
    alter @vwn[acmag] = 0.5
    alter @vwn[acphase] = 180
    ac dec 10 1 12meg
    let current_p = -i(vop)
    let current_n = -i(von)
    wrdata differential_{$label}.txt current_p current_n
    show n : gm gmb > devices_{$label}.txt
    noise v(ion,iop) vwp lin 1 1meg 1meg
    wrdata noise_{$label}.txt onoise_spectrum
    alter @vwp[acmag] = 1
    alter @vwn[acmag] = 1
    alter @vwn[acphase] = 0
    ac dec 10 1 12meg
    let current_p = -i(vop)
    let current_n = -i(von)
    wrdata common_{$label}.txt current_p current_n
  end
end
.endc
.end
