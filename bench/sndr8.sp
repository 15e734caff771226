colsar sndr8 bench
* -----------------------------------------------------------------------------
* sndr8.sp  --  eight samples of a coherent sine record
* -----------------------------------------------------------------------------

* Run r converts samples 8r to 8r+7 of a 128-point record of a -0.5 dBFS
* sine with 37 cycles. Each conversion holds its input, so the record splits
* into 16 runs. Frame 0 follows the reset's wake and converts sample 8r-1,
* which only settles the converter, and frames 1 to 8 give the record.

.param tclk   = 62.5n
.param run    = 0
.param points = 128
.param cycles = 37
.param amp    = {0.5*pwr(10, -0.5/20)}
.param phase  = 0.3
.param twopi  = 6.283185307179586
.param n0     = {8*run - 1}

.param v0 = {0.5 + amp*sin(twopi*cycles*(n0 + 0)/points + phase)}
.param v1 = {0.5 + amp*sin(twopi*cycles*(n0 + 1)/points + phase)}
.param v2 = {0.5 + amp*sin(twopi*cycles*(n0 + 2)/points + phase)}
.param v3 = {0.5 + amp*sin(twopi*cycles*(n0 + 3)/points + phase)}
.param v4 = {0.5 + amp*sin(twopi*cycles*(n0 + 4)/points + phase)}
.param v5 = {0.5 + amp*sin(twopi*cycles*(n0 + 5)/points + phase)}
.param v6 = {0.5 + amp*sin(twopi*cycles*(n0 + 6)/points + phase)}
.param v7 = {0.5 + amp*sin(twopi*cycles*(n0 + 7)/points + phase)}
.param v8 = {0.5 + amp*sin(twopi*cycles*(n0 + 8)/points + phase)}

.include colsar_tb.sp

vc1_j  c1  c1_seq  0

* ---------------------------------------------------------------- nine held inputs

.param tin = {t0 - 16*tclk}

vin_s  vin_src 0 pwl(0 {v0}
+   {tin+1*tfr} {v0} {tin+1*tfr+1n} {v1}   {tin+2*tfr} {v1} {tin+2*tfr+1n} {v2}
+   {tin+3*tfr} {v2} {tin+3*tfr+1n} {v3}   {tin+4*tfr} {v3} {tin+4*tfr+1n} {v4}
+   {tin+5*tfr} {v4} {tin+5*tfr+1n} {v5}   {tin+6*tfr} {v5} {tin+6*tfr+1n} {v6}
+   {tin+7*tfr} {v6} {tin+7*tfr+1n} {v7}   {tin+8*tfr} {v7} {tin+8*tfr+1n} {v8})
vpd_s  pd_src  0 0

.param tstop = {t0 + 9*tfr + 8*tclk}
.tran 2n {tstop}

* ---------------------------------------------------------------- record samples

.meas tran sample   param='8*run'
.meas tran vin_1   find v(vin_src) at={t0 + 1*tfr + 4*tclk}
.meas tran code_1  find v(code)    at={t0 + 2*tfr + 7.25*tclk}
.meas tran valid_1 find v(dvalid)  at={t0 + 2*tfr + 7.25*tclk}
.meas tran vin_2   find v(vin_src) at={t0 + 2*tfr + 4*tclk}
.meas tran code_2  find v(code)    at={t0 + 3*tfr + 7.25*tclk}
.meas tran valid_2 find v(dvalid)  at={t0 + 3*tfr + 7.25*tclk}
.meas tran vin_3   find v(vin_src) at={t0 + 3*tfr + 4*tclk}
.meas tran code_3  find v(code)    at={t0 + 4*tfr + 7.25*tclk}
.meas tran valid_3 find v(dvalid)  at={t0 + 4*tfr + 7.25*tclk}
.meas tran vin_4   find v(vin_src) at={t0 + 4*tfr + 4*tclk}
.meas tran code_4  find v(code)    at={t0 + 5*tfr + 7.25*tclk}
.meas tran valid_4 find v(dvalid)  at={t0 + 5*tfr + 7.25*tclk}
.meas tran vin_5   find v(vin_src) at={t0 + 5*tfr + 4*tclk}
.meas tran code_5  find v(code)    at={t0 + 6*tfr + 7.25*tclk}
.meas tran valid_5 find v(dvalid)  at={t0 + 6*tfr + 7.25*tclk}
.meas tran vin_6   find v(vin_src) at={t0 + 6*tfr + 4*tclk}
.meas tran code_6  find v(code)    at={t0 + 7*tfr + 7.25*tclk}
.meas tran valid_6 find v(dvalid)  at={t0 + 7*tfr + 7.25*tclk}
.meas tran vin_7   find v(vin_src) at={t0 + 7*tfr + 4*tclk}
.meas tran code_7  find v(code)    at={t0 + 8*tfr + 7.25*tclk}
.meas tran valid_7 find v(dvalid)  at={t0 + 8*tfr + 7.25*tclk}
.meas tran vin_8   find v(vin_src) at={t0 + 8*tfr + 4*tclk}
.meas tran code_8  find v(code)    at={t0 + 9*tfr + 7.25*tclk}
.meas tran valid_8 find v(dvalid)  at={t0 + 9*tfr + 7.25*tclk}

.save v(code) v(dvalid) v(vin_src)
.end
