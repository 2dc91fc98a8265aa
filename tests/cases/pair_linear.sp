* Linear stand-in for the common-centroid pair

* Give each device 1 mS of transconductance
* A's gate sees shift_a more than its pin, so the bench must read shift_a - shift_b
* as the offset, in either sign.
.param shift_a=0 shift_b=0
.subckt tc_centroid_pair_middle GA DA SA GB DB SB B
Vshift_a ga_inner GA {shift_a}
Vshift_b gb_inner GB {shift_b}
Ga DA SA ga_inner SA 1m
Gb DB SB gb_inner SB 1m
.ends
