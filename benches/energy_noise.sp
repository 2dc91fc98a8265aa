* Energy bench at zero input with the flip bench's noise sources

* Set the clock and the noise
* The clock and the cycles are those of the energy bench, with PREA - PREB at zero and the
* trrandom noise sources of the flip bench, sized for the corner by maglatchlib.flip. The
* clock's corners lie half an nt off the noise sources' breakpoints.
.param period=62.5n lead=1n pulse=4n edge=25p
.param nt=8p voltage_noise=0 current_noise=0 window_width=50m

* Supply the latch with noisy precharge rails
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Vlevel_a level_a 0 {vdd}
Vlevel_b level_b 0 {vdd}
Vclk CLK 0 PULSE(0 {vdd} {lead - edge / 2 + nt / 2} {edge} {edge} {pulse - edge} {period})
xdut VDD VSS CLK PREA PREB A B QA QB latch

* Load both outputs as the energy bench does
Cqa QA 0 5f
Cqb QB 0 5f

* Add the rail and node noise sources
.include flip_sources.inc

* Fix the noise seed
.option seed=1

.control
set numdgt=6
save v(vdd) i(vsupply) v(level_a) v(level_b) i(vlevel_a) i(vlevel_b) i(vclk) v(a) v(b)

* Simulate 16 cycles
* The noise sources set the step, so no maximum step is given.
let cycles = 16
let stop = 62.5n * cycles
tran 10p $&stop

* Integrate the power from VDD and from the precharge rails behind their noise sources
let p_vdd = -v(vdd) * i(vsupply)
let p_pre = -v(level_a) * i(vlevel_a) - v(level_b) * i(vlevel_b)
meas tran e_vdd integ p_vdd from=0 to=$&stop
meas tran e_pre integ p_pre from=0 to=$&stop

* Integrate the charge into CLK over its high phase, as the energy bench does
let phase = time - floor(time / 62.5n) * 62.5n
let high = (phase ge 0.9875n) and (phase lt 4.9875n)
let i_clk_high = -i(vclk) * high
meas tran q_clk integ i_clk_high from=0 to=$&stop

* Count the decisions that A won at the end of each pulse
let ones = 0
let cycle = 0
while cycle < 16
  let sample = cycle * 62.5n + 4.9n
  meas tran difference find v(a) at=$&sample
  meas tran other find v(b) at=$&sample
  if difference > other
    let ones = ones + 1
  end
  let cycle = cycle + 1
end

* Print the energy per decision and its parts, in fJ
let energy_vdd_fj = e_vdd / cycles * 1e15
let energy_pre_fj = e_pre / cycles * 1e15
let energy_clk_fj = q_clk * v(vdd)[0] / cycles * 1e15
let energy_fj = energy_vdd_fj + energy_pre_fj + energy_clk_fj
print energy_vdd_fj energy_pre_fj energy_clk_fj energy_fj ones
.endc
