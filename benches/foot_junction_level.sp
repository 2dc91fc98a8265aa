* Foot node level bench

* Run the energy bench
* Its control block runs first and prints the bench's own figures.
.include energy.sp

* Read F across the second cycle's precharge
* 67.4 ns lies just before the second evaluation ends, where the foot holds F at VSS, and
* 125.9 ns lies 50 ps before the third cycle's rising clock edge, where the precharge has
* raised F through the NMOS pair.
.control
meas tran f_low_v find v(xdut.f) at=67.4n
meas tran f_high_v find v(xdut.f) at=125.9n
.endc
