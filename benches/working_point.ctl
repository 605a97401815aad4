* working-point check, included in a deck's control section after an analysis
* set wp_label, and wp_before to the end of a transient's judged span or to -1 for the operating
* point. the deck's probes bwork_NAME give each net less vs (ap, an, bp, bn and the input wells wp,
* wn). prints offset_a_LABEL_mv, offset_b_LABEL_mv and well_forward_LABEL_mv, and leaves the
* vector wp_ok (1 at the working point, else 0) and the words wp_reason

if $wp_before lt 0
  let wp_ap = @bwork_ap[i]
  let wp_an = @bwork_an[i]
  let wp_bp = @bwork_bp[i]
  let wp_bn = @bwork_bn[i]
  let wp_wp = @bwork_wp[i]
  let wp_wn = @bwork_wn[i]
  let wp_span = 1
else
  let wp_ap = v(work_ap)
  let wp_an = v(work_an)
  let wp_bp = v(work_bp)
  let wp_bn = v(work_bn)
  let wp_wp = v(work_wp)
  let wp_wn = v(work_wn)
  let wp_span = time le $wp_before
end

* samples outside the span are moved 1 kV away, so that they never give an extreme
let wp_away = 1e3 * (1 - wp_span)

* each node's common mode at the sample farthest from vs, with its sign
let wp_common = (wp_ap + wp_an) / 2
let wp_high = vecmax(wp_common - wp_away)
let wp_low = vecmin(wp_common + wp_away)
let wp_offset_a = (abs(wp_high) ge abs(wp_low)) * wp_high + (abs(wp_high) lt abs(wp_low)) * wp_low
let wp_common = (wp_bp + wp_bn) / 2
let wp_high = vecmax(wp_common - wp_away)
let wp_low = vecmin(wp_common + wp_away)
let wp_offset_b = (abs(wp_high) ge abs(wp_low)) * wp_high + (abs(wp_high) lt abs(wp_low)) * wp_low

* largest forward bias of any well
let wp_forward = vecmax(-wp_ap - wp_away)
foreach wp_well wp_an wp_bp wp_bn wp_wp wp_wn
  let wp_next = vecmax(-{$wp_well} - wp_away)
  let wp_forward = (wp_forward ge wp_next) * wp_forward + (wp_forward lt wp_next) * wp_next
end

let offset_a_{$wp_label}_mv = 1e3 * wp_offset_a
let offset_b_{$wp_label}_mv = 1e3 * wp_offset_b
let well_forward_{$wp_label}_mv = 1e3 * wp_forward
print offset_a_{$wp_label}_mv offset_b_{$wp_label}_mv well_forward_{$wp_label}_mv

let wp_ok = (abs(wp_offset_a) le 0.1) and (abs(wp_offset_b) le 0.1) and (wp_forward lt 0.2)
set wp_reason = "{$wp_label}:"
if abs(wp_offset_a) gt 0.1
  let wp_mv = 1e3 * wp_offset_a
  set wp_reason = "$wp_reason node A sits $&wp_mv mV from vs,"
end
if abs(wp_offset_b) gt 0.1
  let wp_mv = 1e3 * wp_offset_b
  set wp_reason = "$wp_reason node B sits $&wp_mv mV from vs,"
end
if wp_forward ge 0.2
  let wp_mv = 1e3 * wp_forward
  set wp_reason = "$wp_reason a well is forward biased by $&wp_mv mV,"
end
set wp_reason = "$wp_reason away from the working point"
