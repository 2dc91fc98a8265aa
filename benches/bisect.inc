* Offset search by bisection

* The deck sets span, steps, decide_stop and decide_step. The search leaves found = 1 with the
* offset between lo and hi, or found = 0 where the window ends give the same winner
* or a step gives no decision.

* Decide at both window ends
let mid = -span
.include decide.inc
set low_end = $winner
let mid = span
.include decide.inc
set high_end = $winner
echo window ends give winners $low_end and $high_end

* Bisect only between opposite winners
* The loop counts its steps itself, since repeat reads its count once where the
* search sits inside a loop of the deck's own.
set found = 0
if $low_end < 0
  if $high_end > 0
    set found = 1
    let lo = -span
    let hi = span
    let step = 0
    while step < steps
      let step = step + 1
      let mid = (lo + hi) / 2
      .include decide.inc
      if $winner > 0
        let hi = mid
      end
      if $winner < 0
        let lo = mid
      end
      if $winner = 0
        set found = 0
      end
    end
  end
end
