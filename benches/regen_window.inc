* Regeneration window measures

* Form difference and common mode
let dv = v(a) - v(b)
let dv_abs = abs(dv)
let cm = (v(a) + v(b)) / 2
let dv_end = dv[length(dv) - 1]

* Preset the window ends
* A failed measure leaves its vector as it was, so a preset that survives marks a miss.
let regen_start = -1
let regen_end = -1
let cm_at_start = -1

* Find the last crossings
* The last rise through 5 mV and 50 mV belongs to the final decision, whichever node wins.
meas tran regen_start when dv_abs=5m rise=last
meas tran regen_end when dv_abs=50m rise=last
meas tran cm_at_start find cm when dv_abs=5m rise=last

* Print tau of a complete window
if regen_start > 0
  if regen_end > regen_start
    let tau_ps = (regen_end - regen_start) / ln(10) * 1e12
    print tau_ps
    let cm_start_v = cm_at_start
    print cm_start_v
  end
end

* Print the winner of a decision
* A difference of 50 mV or less at the end counts as no decision.
if dv_end > 50m
  let winner = 1
  print winner
end
if dv_end < -50m
  let winner = -1
  print winner
end
