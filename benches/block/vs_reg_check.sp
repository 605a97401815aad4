vs_reg block check: start-up, reference step, load ends, disable

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../../spice/bias.spice
.include ../../spice/vs_reg.spice

.param lheavy=10m
.param tramp=10u

* supply ramp, then en falls at 70 us
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddreg vdd vddreg 0
ven en 0 pulse(0 {vdd} 0 1n 1n 70u 200u)

* reference current with 1 Mohm source impedance
iref 0 refsrc 10u
rsrc refsrc 0 1meg
vrefpin refsrc iref 0

xbias vdd 0 iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xreg vddreg 0 ib5 en vs irep vs_reg

* half the tuning current of tune at vtune = 0.2 V
irep irep 0 1u

* 5% reference step, down at 30 us and back at 50 us
istep ib5 0 pulse(0 0.25u 30u 1n 1n 20u 200u)

* loads, 20 uA or 1 mA with the heavy resistor shortened, and the cell capacitance
vload vs vsl 0
xrlight vsl 0 0 rppd w=1u l=170u
xrheavy vsl 0 0 rppd w=10u l={lheavy}
xcload vs 0 cap_cmim w=82u l=82u

.option method=gear reltol=1e-4
.control
set num_threads=1
save vs vddreg#branch vload#branch vdd xreg.gate xreg.ref ib5
set case = light
foreach h 0 1
  if $h = 1
    set case = heavy
    alterparam lheavy=25u
    reset
  end
  tran 5n 90u 0 20n
  meas tran vdd_final find v(vdd) at=29u
  meas tran vs_at find v(vs) at=29u
  meas tran ref_at find v(xreg.ref) at=29u
  meas tran iload find vload#branch at=29u
  meas tran ivdd find vddreg#branch at=29u
  meas tran vs_low find v(vs) at=49u
  meas tran vs_min min v(vs) from=30u to=40u
  meas tran vs_back find v(vs) at=69u
  meas tran vs_max max v(vs) from=50u to=60u
  meas tran t_step10 when v(vs)=vs_at-0.1*(vs_at-vs_low) fall=1 from=30u
  meas tran t_step90 when v(vs)=vs_at-0.9*(vs_at-vs_low) fall=1 from=30u
  meas tran ivdd_off find vddreg#branch at=89u
  meas tran iload_off find vload#branch at=89u
  let vdrop = vdd_final - vs_at
  let step = vs_at - vs_low
  let step_mv = step * 1000
  let over_down = (vs_low - vs_min) / step * 100
  let over_up = (vs_max - vs_back) / step * 100
  let own = (ivdd - iload) * 1e6
  let off = ivdd_off * 1e9
  let il = iload * 1e6

  * settle: last time vs is more than 10 mV from its value at 29 us, counted from vdd at 90%
  let err = abs(v(vs) - vs_at)
  meas tran t90 when v(vdd)=0.9*vdd_final rise=1
  meas tran tlast when err=0.01 fall=last from=0 to=29u
  let settle = (tlast - t90) * 1e6

  echo "vs_$case = $&vs_at"
  echo "vdd_minus_vs_$case = $&vdrop"
  echo "load_ua_$case = $&il"
  echo "step_mv_$case = $&step_mv"
  echo "overshoot_down_pct_$case = $&over_down"
  echo "overshoot_up_pct_$case = $&over_up"
  let rise = (t_step90 - t_step10) * 1e6
  echo "step_rise_us_$case = $&rise"
  echo "settle_us_$case = $&settle"
  echo "own_ua_$case = $&own"
  echo "off_na_$case = $&off"
end
.endc
.end
