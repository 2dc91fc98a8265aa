* Pair with a planted source resistor

* Deliberate test imbalance: planted_a and planted_b sit in series with the sources of
* A and B, in a copy of the middle test cell's schematic. Each device's bulk sits on
* its own source, so that no body effect adds to the drop, and with 50 uA in each
* device at balance the offset is 50 uA times the resistors' difference.
.param planted_a=1e-6 planted_b=1e-6
.subckt tc_centroid_pair_middle GA DA SA GB DB SB B
XM1 DA GA source_a source_a sg13_lv_nmos w=4u l=0.3u ng=8
XM2 DB GB source_b source_b sg13_lv_nmos w=4u l=0.3u ng=8
Rplanted_a source_a SA {planted_a}
Rplanted_b source_b SB {planted_b}
.ends
