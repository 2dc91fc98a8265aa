* Switched capacitances of the latch

* Set the ramp of node A
* Every instance below is a circuit of its own, sharing only VDD and ground.
.param ramp_start=1n ramp_stop=11n

Vsupply VDD 0 {vdd}

* Run two cycles of the energy bench
* PREA - PREB = +1 mV as in the bench's even cycles; the second decision starts after 58.5 ns of
* precharge, so F has reached the level that it has in the bench.
Vprea_run prea_run 0 {vdd + 0.5m}
Vpreb_run preb_run 0 {vdd - 0.5m}
Vclk_run clk_run 0 PULSE(0 {vdd} 0.9875n 25p 25p 3.975n 62.5n)
Xrun VDD 0 clk_run prea_run preb_run a_run b_run qa_run qb_run latch
Cqa_run qa_run 0 5f
Cqb_run qb_run 0 5f

* Ramp node A in precharge, with B at VDD
* PREA and F follow the same ramp by sources of their own, so that neither MPA nor MN1 (gate B)
* carries channel current through the measured source.
Va_ramp a_ramp 0 PWL(0 0 {ramp_start} 0 {ramp_stop} {vdd})
Vprea_ramp prea_ramp 0 PWL(0 0 {ramp_start} 0 {ramp_stop} {vdd})
Vf_ramp xramp.f 0 PWL(0 0 {ramp_start} 0 {ramp_stop} {vdd})
Xramp VDD 0 0 prea_ramp VDD a_ramp VDD qa_ramp qb_ramp latch
Cqa_ramp qa_ramp 0 5f
Cqb_ramp qb_ramp 0 5f

* Hold node A as in the ramp, for the AC sweep
* F is reached by its flattened name, which ngspice accepts from the top level.
Va a_node 0 DC 0 AC 1
Vprea_a prea_a 0 DC 0 AC 1
Vf_a xa.f 0 DC 0 AC 1
Xa VDD 0 0 prea_a VDD a_node VDD qa_a qb_a latch
Cqa_a qa_a 0 5f
Cqb_a qb_a 0 5f

* Hold node F with A, B and their rails on the same sweep
* The pair's gates then move with F, so no channel current flows from A or B into F.
Vf xf.f 0 DC 0 AC 1
Vrails_f rails_f 0 DC 0 AC 1
Xf VDD 0 0 rails_f rails_f rails_f rails_f qa_f qb_f latch
Cqa_f qa_f 0 5f
Cqb_f qb_f 0 5f

* Hold NA with A at 0, its level while NA charges
Vna xna.na 0 DC 0 AC 1
Xna VDD 0 0 0 VDD 0 VDD qa_na qb_na latch
Cqa_na qa_na 0 5f
Cqb_na qb_na 0 5f

* Hold QA with NA at 0, its level while QA charges
* A source holds NA, since the first stage alone lets QA move NA through the second stage's
* gate-drain capacitance, and the second stage's gm then adds current that is no charge on QA
* (0.3 fF). QA carries the bench's 5 fF load, which the bench charges in every decision.
Vqa qa_node 0 DC 0 AC 1
Vna_qa xqa.na 0 0
Xqa VDD 0 0 VDD VDD VDD VDD qa_node qb_qa latch
Cqa_qa qa_node 0 5f
Cqb_qa qb_qa 0 5f

* Hold CLK with A, B and their rails at VDD, and F free
Vclk clk_node 0 DC 0 AC 1
Xclk VDD 0 clk_node VDD VDD VDD VDD qa_clk qb_clk latch
Cqa_clk qa_clk 0 5f
Cqb_clk qb_clk 0 5f

.control
set numdgt=10

* Read the levels of the second decision and ramp node A
* At 5 ps maximum step ngspice stopped with "Timestep too small" at the second clock edge; 21 ps,
* as in the energy bench, read the same levels as 3 ps within 1 mV at a quarter of the time.
tran 1p 68n 0 21p
let winner_node = (v(a_run) + v(b_run)) / 2 + abs(v(a_run) - v(b_run)) / 2
let winner_stage = (v(xrun.na) + v(xrun.nb)) / 2 - abs(v(xrun.na) - v(xrun.nb)) / 2
meas tran f_level find v(xrun.f) at=63.45n
meas tran winner_low min winner_node from=63.45n to=67.5n
meas tran stage_peak max winner_stage from=63.45n to=67.5n
meas tran decision find v(qa_run) at=67.5n
meas tran q_ramp integ i(va_ramp) from=0 to=12n
let supply = v(vdd)[0]
let c_ramp = -q_ramp / supply
set supply = $&supply
set f_level = $&f_level
set winner_low = $&winner_low
set stage_peak = $&stage_peak
set decision = $&decision
set c_ramp = $&c_ramp
destroy all

* Sweep each held node across its swing at 1 MHz
* An AC run gives the capacitance at a bias even where a channel conducts from the swept node,
* which a ramp cannot tell from charge. The mean over the sweep is charge over swing on the
* quasi-static path, as a slow ramp gives, which the ramp of node A checks. F sweeps from 0 to
* its precharge level only.
let steps = 120
let sum_a = 0
let sum_f = 0
let sum_na = 0
let sum_qa = 0
let sum_clk = 0
let k = 0
while k <= steps
  let full = k / steps * $supply
  let partial = k / steps * $f_level
  alter va dc = $&full
  alter vprea_a dc = $&full
  alter vf_a dc = $&full
  alter vf dc = $&partial
  alter vrails_f dc = $&partial
  alter vna dc = $&full
  alter vqa dc = $&full
  alter vclk dc = $&full
  ac lin 1 1meg 1meg

  * Weigh the end points by half, as the trapezoid rule does
  let weight = 1 / (2 * pi * 1e6)
  if k = 0
    let weight = weight / 2
  end
  if k = steps
    let weight = weight / 2
  end
  let c_a = -imag(i(va)) * weight
  let c_f = -imag(i(vf)) * weight
  let c_na = -imag(i(vna)) * weight
  let c_qa = -imag(i(vqa)) * weight
  let c_clk = -imag(i(vclk)) * weight
  set c_a = $&c_a
  set c_f = $&c_f
  set c_na = $&c_na
  set c_qa = $&c_qa
  set c_clk = $&c_clk
  destroy all

  let sum_a = sum_a + $c_a
  let sum_f = sum_f + $c_f
  let sum_na = sum_na + $c_na
  let sum_qa = sum_qa + $c_qa
  let sum_clk = sum_clk + $c_clk
  let k = k + 1
end

* Print the capacitances in fF and the levels in V
let c_a_ff = sum_a / steps * 1e15
let c_a_ramp_ff = $c_ramp * 1e15
let c_f_ff = sum_f / steps * 1e15
let c_na_ff = sum_na / steps * 1e15
let c_qa_ff = sum_qa / steps * 1e15
let c_clk_ff = sum_clk / steps * 1e15
let f_precharge_v = $f_level
let winner_low_v = $winner_low
let winner_stage_peak_v = $stage_peak
let qa_after_decision_v = $decision
print c_a_ff
print c_a_ramp_ff
print c_f_ff
print c_na_ff
print c_qa_ff
print c_clk_ff
print f_precharge_v
print winner_low_v
print winner_stage_peak_v
print qa_after_decision_v
.endc
