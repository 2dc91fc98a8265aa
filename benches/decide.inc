* Latch decision at one input

* Apply the input mid
* A deck that sets early_decision names its rail sources Vprea and Vpreb and its supply
* Vsupply, and defines the node decision as (V(A) - V(B)) / VDD. Its rails are altered in
* place, which needs no reset and keeps every digit, and its transient stops once the
* nodes stand half the supply apart, which regeneration cannot undo.
if $?early_decision
  let rail = @vsupply[dc]
  let rail_a = rail + mid / 2
  let rail_b = rail - mid / 2
  alter vprea dc = rail_a
  alter vpreb dc = rail_b
  delete all
  stop when v(decision) > 0.5
  stop when v(decision) < -0.5
else
  * ngspice hands a number to a parameter with six digits only, so d takes those and dfine the rest.
  set coarse = $&mid
  let rest = mid - ($coarse)
  alterparam d = $coarse
  alterparam dfine = $&rest
  reset
end

* Simulate to decide_stop at the deck's maximum step
tran 1p $&decide_stop 0 $&decide_step

* Read the winner at the end
* A swing beyond half the supply either way is a decision, and anything less is none.
let last = length(time) - 1
if $?early_decision
  let swing = v(decision)[last] * v(vdd)[last]
else
  let swing = v(qa)[last] - v(qb)[last]
end
let half = v(vdd)[last] / 2
set winner = 0
if swing > half
  set winner = 1
end
if swing < -half
  set winner = -1
end
destroy all
