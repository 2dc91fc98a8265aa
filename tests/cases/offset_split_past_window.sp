* Behavioural latch whose offset lies past the offset bench's widest bracket

* Set the offset after the include, since the last .param of a name wins
.include load_shift_latch.sp
.param latch_offset=0.65
