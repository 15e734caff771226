colsar dec8 bench
* -----------------------------------------------------------------------------
* dec8.sp  --  inputs 0.3 LSB either side of stage-1 levels
* -----------------------------------------------------------------------------

.param tclk = 62.5n
.param v0 = 0.046582  v1 = 0.047168  v2 = 0.296582  v3 = 0.297168
.param v4 = 0.515332  v5 = 0.515918  v6 = 0.952832  v7 = 0.953418

.include colsar_tb.sp
.include codes8.sp

vc1_j  c1  c1_seq  0
.end
