colsar fast8 bench
* -----------------------------------------------------------------------------
* fast8.sp  --  eight DC inputs at 1 MS/s, 32 MHz clock
* -----------------------------------------------------------------------------

.param tclk = 31.25n
.param v0 = 0.0305  v1 = 0.1652  v2 = 0.2987  v3 = 0.4331
.param v4 = 0.5663  v5 = 0.7014  v6 = 0.8348  v7 = 0.9691

.include colsar_tb.sp
.include codes8.sp

vc1_j  c1  c1_seq  0
.end
