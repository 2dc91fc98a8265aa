* Device capacitance of nodes A and B

* Hold each node on its own copy of the latch
* Each copy sweeps one node with its precharge rail and F, so that neither the precharge switch
* nor the NMOS pair carries channel current from the swept source. The other node stays at VDD
* and CLK at 0, as in precharge. The netlist is the latch without its wiring capacitors.
* f_held = 1 holds F at VSS instead, where the foot holds it in evaluation, so that the
* coupling from the node to F counts. The NMOS pair then conducts from the swept source to F,
* which adds a conductance to the AC current and leaves its imaginary part to the capacitance.
.param f_held=0
Vfollow follow 0 {1 - f_held}
Vsupply VDD 0 {vdd}

Va a_node 0 DC 0 AC 1
Vprea_a prea_a 0 DC 0 AC 1
Vf_a xa.f 0 DC 0 AC {1 - f_held}
Xa VDD 0 0 prea_a VDD a_node VDD qa_a qb_a latch
Cqa_a qa_a 0 5f
Cqb_a qb_a 0 5f

Vb b_node 0 DC 0 AC 1
Vpreb_b preb_b 0 DC 0 AC 1
Vf_b xb.f 0 DC 0 AC {1 - f_held}
Xb VDD 0 0 VDD preb_b VDD b_node qa_b qb_b latch
Cqa_b qa_b 0 5f
Cqb_b qb_b 0 5f

.control
set numdgt=10

* Read the supply level
op
let supply_level = v(vdd)
set supply = $&supply_level
let follow_level = v(follow)
set follow = $&follow_level
destroy all

* Sweep both nodes across the swing at 1 MHz
* The mean of the AC capacitance over the sweep is charge over swing on the quasi-static path,
* as in the switched capacitance case of the energy bench's tests.
let steps = 120
let sum_a = 0
let sum_b = 0
let k = 0
while k <= steps
  let level = k / steps * $supply
  let f_level = level * $follow
  alter va dc = $&level
  alter vprea_a dc = $&level
  alter vf_a dc = $&f_level
  alter vb dc = $&level
  alter vpreb_b dc = $&level
  alter vf_b dc = $&f_level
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
  let c_b = -imag(i(vb)) * weight
  set c_a = $&c_a
  set c_b = $&c_b
  destroy all

  let sum_a = sum_a + $c_a
  let sum_b = sum_b + $c_b
  let k = k + 1
end

* Print the capacitances in fF
let c_a_ff = sum_a / steps * 1e15
let c_b_ff = sum_b / steps * 1e15
print c_a_ff
print c_b_ff
.endc
