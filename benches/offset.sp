* Offset bench

* Supply the latch
* The search sets PREA - PREB by altering both rails about VDD.
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vprea PREA 0 {vdd}
Vpreb PREB 0 {vdd}

* Release after 200 ps of precharge
* Each transient starts from the operating point, which already holds the nodes at their rails.
Vclk CLK 0 PULSE(0 {vdd} 200p 25p 25p 10n 20n)

xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load both outputs alike
Cqa QA 0 5f
Cqb QB 0 5f

* Sense the node difference for the early stop
Bdecision decision 0 V = (v(a) - v(b)) / {vdd}

.control
* Search +-40 mV in 13 steps, widening fourfold at most twice where both ends agree
* Each widening adds two steps, so every bracket ends at a step of 9.8 uV. A
* decision stops once A and B stand half the supply apart, and at 4 ns at the latest.
let span = 40m
let steps = 13
let widenings = 2
let decide_stop = 4.225n
let decide_step = 5p
set early_decision
set numdgt=10

let widened = 0
set searching = 1
while $searching > 0
  echo search bracket +-$&span V in $&steps steps
  .include bisect.inc

  * Widen only where both ends give the same winner
  set searching = 0
  if $found = 0
    if $low_end = $high_end
      if $low_end <> 0
        if widened < widenings
          let span = span * 4
          let steps = steps + 2
          let widened = widened + 1
          set searching = 1
        end
      end
    end
  end
end

* Print the offset of a complete search
if $found > 0
  let offset_mv = (lo + hi) / 2 * 1000
  print offset_mv
end
.endc
