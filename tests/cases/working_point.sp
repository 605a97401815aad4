* working-point check on sources that stand in for the nets of a test circuit
* vs, node A (ap, an), node B (bp, bn) and the input wells (wp, wn)
vvs vs 0 0.8
vap ap vs dc 0 pulse(0 0 1 10n 10n 1 2)
van an vs dc 0 pulse(0 0 1 10n 10n 1 2)
vbp bp vs dc 0
vbn bn vs dc 0
vwp wp vs dc 0
vwn wn vs dc 0

bwork_ap 0 work_ap i=v(ap)-v(vs)
rwork_ap work_ap 0 1
bwork_an 0 work_an i=v(an)-v(vs)
rwork_an work_an 0 1
bwork_bp 0 work_bp i=v(bp)-v(vs)
rwork_bp work_bp 0 1
bwork_bn 0 work_bn i=v(bn)-v(vs)
rwork_bn work_bn 0 1
bwork_wp 0 work_wp i=v(wp)-v(vs)
rwork_wp work_wp 0 1
bwork_wn 0 work_wn i=v(wn)-v(vs)
rwork_wn work_wn 0 1

.control
set num_threads=1
set numdgt=10

* inside every bound: node A 99 mV above vs, node B 60 mV below, a well 199 mV forward
alter vap dc = 0.099
alter van dc = 0.099
alter vbp dc = -0.06
alter vbn dc = -0.06
alter vwp dc = -0.199
op
set wp_label = "inside"
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_inside = 1
  print figure_inside
else
  echo figure_inside not printed: $wp_reason
end

* node A 101 mV above vs
alter vap dc = 0.101
alter van dc = 0.101
alter vwp dc = 0
op
set wp_label = "node_a_high"
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_node_a_high = 1
  print figure_node_a_high
else
  echo figure_node_a_high not printed: $wp_reason
end

* node B 101 mV below vs
alter vap dc = 0
alter van dc = 0
alter vbp dc = -0.101
alter vbn dc = -0.101
op
set wp_label = "node_b_low"
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_node_b_low = 1
  print figure_node_b_low
else
  echo figure_node_b_low not printed: $wp_reason
end

* a well forward biased by 201 mV
alter vbp dc = 0
alter vbn dc = 0
alter vwn dc = -0.201
op
set wp_label = "well_forward"
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_well_forward = 1
  print figure_well_forward
else
  echo figure_well_forward not printed: $wp_reason
end

* 150 mV of differential swing on node A around vs is no offset, but its low side is a well
* forward biased by 150 mV
alter vwn dc = 0
alter vap dc = 0.15
alter van dc = -0.15
op
set wp_label = "differential"
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_differential = 1
  print figure_differential
else
  echo figure_differential not printed: $wp_reason
end

* node A's common mode steps to 150 mV above vs from 2 us to 3 us: judged before the step, then
* over the whole record
alter vap dc = 0
alter van dc = 0
alter @vap[pulse] = [ 0 0.15 2u 10n 10n 1u 10u ]
alter @van[pulse] = [ 0 0.15 2u 10n 10n 1u 10u ]
tran 10n 5u
set wp_label = "before_step"
set wp_from = 0
set wp_to = 1.9u
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_before_step = 1
  print figure_before_step
else
  echo figure_before_step not printed: $wp_reason
end
set wp_label = "over_step"
set wp_from = 0
set wp_to = 5u
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_over_step = 1
  print figure_over_step
else
  echo figure_over_step not printed: $wp_reason
end

* the same step downwards, 120 mV below vs, judged after it
alter @vap[pulse] = [ 0 -0.12 2u 10n 10n 1u 10u ]
alter @van[pulse] = [ 0 -0.12 2u 10n 10n 1u 10u ]
tran 10n 5u
set wp_label = "after_step"
set wp_from = 3.5u
set wp_to = 5u
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_after_step = 1
  print figure_after_step
else
  echo figure_after_step not printed: $wp_reason
end
set wp_label = "under_step"
set wp_from = 1u
set wp_to = 4u
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_under_step = 1
  print figure_under_step
else
  echo figure_under_step not printed: $wp_reason
end

* a span that the record does not reach
set wp_label = "no_sample"
set wp_from = 6u
set wp_to = 7u
source $ROOT/benches/working_point.ctl
if wp_ok
  let figure_no_sample = 1
  print figure_no_sample
else
  echo figure_no_sample not printed: $wp_reason
end
.endc
.end
