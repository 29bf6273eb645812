* The IP's blocks and its wiring, for the whole-circuit decks (paths relative to benches/).
.include ../spice/clkbuf.sp
.include ../spice/dline.sp
.include ../spice/edgerx.sp
.include ../spice/bbpd.sp
.include ../spice/sampler.sp
.include ../spice/retime.sp
.include ../spice/bittap.sp
