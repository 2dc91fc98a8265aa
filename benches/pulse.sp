* Pulse bench

* Hold EN high
.include pulse_circuit.inc
Ven EN 0 {vdd}

* Tighten the step control on the edges
* At a 50 ps step limit the default control gave CLK edges of 70 ps against 43 ps at a 2 ps
* limit; trtol=1 gives 44.6 ps at the same 50 ps limit and speed. A 20 ps limit stopped with
* "Timestep too small" at a CK edge.
.option trtol=1

.control
* Simulate five rising CK edges, four whole cycles
* maglatchlib.pulse skips the first cycle and prints the figures of the other three.
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 10p 255.5n 0 47p
wrdata pulse.dat v(ck) v(clk) v(stb) v(vdd) i(vsupply)
.endc
