* working-point check of the decks on sources that set each net against vs
vvs vs 0 0.8
vap ap vs dc 0 pulse(0 0 1 10n 10n 1 2)
van an vs dc 0 pulse(0 0 1 10n 10n 1 2)
vbp bp vs dc 0
vbn bn vs dc 0
vwp wp vs dc 0
vwn wn vs dc 0
rload vs 0 1k

* the decks' probes, each net less vs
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
option noinit
set wp_before = -1

* every net 40 mV above vs, a differential swing on node B: working
alter vap dc = 0.04
alter van dc = 0.04
alter vbp dc = 0.09
alter vbn dc = -0.01
op
set wp_label = inside
.include ../../benches/working_point.ctl
if wp_ok
  echo "figure_inside = 1"
else
  echo "figure_inside not printed: $wp_reason"
end

* node A's common mode at +120 mV
alter vap dc = 0.14
alter van dc = 0.10
op
set wp_label = node_a
.include ../../benches/working_point.ctl
if wp_ok
  echo "figure_node_a = 1"
else
  echo "figure_node_a not printed: $wp_reason"
end

* node B's common mode at -105 mV, node A back
alter vap dc = 0.04
alter van dc = 0.04
alter vbp dc = -0.1
alter vbn dc = -0.11
op
set wp_label = node_b
.include ../../benches/working_point.ctl
if wp_ok
  echo "figure_node_b = 1"
else
  echo "figure_node_b not printed: $wp_reason"
end

* node B back, an input well 210 mV below vs
alter vbp dc = 0.09
alter vbn dc = -0.01
alter vwn dc = -0.21
op
set wp_label = well
.include ../../benches/working_point.ctl
if wp_ok
  echo "figure_well = 1"
else
  echo "figure_well not printed: $wp_reason"
end

* a well 190 mV below vs is still working
alter vwn dc = -0.19
op
set wp_label = well_edge
.include ../../benches/working_point.ctl
if wp_ok
  echo "figure_well_edge = 1"
else
  echo "figure_well_edge not printed: $wp_reason"
end

* over a transient, node A's common mode leaves by -150 mV after 1 us: working when judged up to
* 1 us, not when judged up to 2 us
alter vwn dc = 0
alter @vap[pulse] = [ 0.04 -0.11 1u 10n 10n 1 2 ]
alter @van[pulse] = [ 0.04 -0.11 1u 10n 10n 1 2 ]
tran 10n 2u
set wp_before = 1u
set wp_label = early
.include ../../benches/working_point.ctl
if wp_ok
  echo "figure_early = 1"
else
  echo "figure_early not printed: $wp_reason"
end
set wp_before = 2u
set wp_label = late
.include ../../benches/working_point.ctl
if wp_ok
  echo "figure_late = 1"
else
  echo "figure_late not printed: $wp_reason"
end
.endc
.end
