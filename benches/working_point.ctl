*ng_script
* sourced after each analysis with wp_label set, and with wp_from and wp_to to judge that span of
* a transient record instead of the operating point; reads the probes work_NAME = v(NAME) - v(vs)
* and leaves wp_ok, and wp_reason where it is 0
.control
let wp_ok = 1
set wp_reason = "$wp_label:"

* each node's common mode at its highest and lowest, and the lowest net
if $?wp_to
  let wp_span = (time ge $wp_from) * (time le $wp_to)
  if vecmax(wp_span) < 0.5
    let wp_ok = 0
    set wp_reason = "$wp_reason no sample from $wp_from s to $wp_to s,"
    let wp_span = time ge 0
  end
  let wp_a = (v(work_ap) + v(work_an)) / 2
  let wp_b = (v(work_bp) + v(work_bn)) / 2
  let wp_a_high = vecmax(wp_a * wp_span - 1e3 * (1 - wp_span))
  let wp_a_low = vecmin(wp_a * wp_span + 1e3 * (1 - wp_span))
  let wp_b_high = vecmax(wp_b * wp_span - 1e3 * (1 - wp_span))
  let wp_b_low = vecmin(wp_b * wp_span + 1e3 * (1 - wp_span))
else
  let wp_a_high = (@bwork_ap[i] + @bwork_an[i]) / 2
  let wp_a_low = wp_a_high
  let wp_b_high = (@bwork_bp[i] + @bwork_bn[i]) / 2
  let wp_b_low = wp_b_high
end
let wp_lowest = 1e3
foreach wp_net ap an bp bn wp wn
  if $?wp_to
    let wp_net_low = vecmin(v(work_{$wp_net}) * wp_span + 1e3 * (1 - wp_span))
  else
    let wp_net_low = @bwork_{$wp_net}[i]
  end
  if wp_net_low < wp_lowest
    let wp_lowest = wp_net_low
  end
end

* offsets keep the sign of the sample farthest from vs
let wp_offset_a_mv = wp_a_high * 1e3
if abs(wp_a_low) > abs(wp_a_high)
  let wp_offset_a_mv = wp_a_low * 1e3
end
let wp_offset_b_mv = wp_b_high * 1e3
if abs(wp_b_low) > abs(wp_b_high)
  let wp_offset_b_mv = wp_b_low * 1e3
end
let wp_forward_mv = 0 - wp_lowest * 1e3
let offset_a_{$wp_label}_mv = wp_offset_a_mv
let offset_b_{$wp_label}_mv = wp_offset_b_mv
let well_forward_{$wp_label}_mv = wp_forward_mv
print offset_a_{$wp_label}_mv offset_b_{$wp_label}_mv well_forward_{$wp_label}_mv

* judgement
if abs(wp_offset_a_mv) > 100
  let wp_ok = 0
  set wp_reason = "$wp_reason node A sits $&wp_offset_a_mv mV from vs,"
end
if abs(wp_offset_b_mv) > 100
  let wp_ok = 0
  set wp_reason = "$wp_reason node B sits $&wp_offset_b_mv mV from vs,"
end
if wp_forward_mv >= 200
  let wp_ok = 0
  set wp_reason = "$wp_reason a well is forward biased by $&wp_forward_mv mV,"
end
set wp_reason = "$wp_reason away from the working point"
unset wp_from
unset wp_to
.endc
