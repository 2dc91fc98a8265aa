* Latch decision at one input

* Apply the input mid
* ngspice hands a number to a parameter with six digits only, so d takes those and dfine the rest.
set coarse = $&mid
let rest = mid - ($coarse)
alterparam d = $coarse
alterparam dfine = $&rest
reset

* Simulate to decide_stop at the deck's maximum step
tran 1p $&decide_stop 0 $&decide_step

* Read the winner at the end
* QA - QB beyond half the supply either way is a decision, and anything less is none.
let last = length(time) - 1
let swing = v(qa)[last] - v(qb)[last]
let half = v(vdd)[last] / 2
set winner = 0
if swing > half
  set winner = 1
end
if swing < -half
  set winner = -1
end
destroy all
