* -----------------------------------------------------------------------------
* levels.sp  --  both stage-2 paths across one stage-1 level
* -----------------------------------------------------------------------------
* Included by levels48.sp and levels528.sp, which set tclk, the level in LSB
* and the strobe windows of c1 for its two stage-1 codes. Frame 0 settles the
* converter on the lower code. Frames 2j+1 and 2j+2 (j = 0..8) convert the
* same input, level - 1/2 + j/8 LSB, the first with the lower stage-1 code and
* the second with the upper one, so both stage-2 paths see the same nine
* inputs and the same history.

.include colsar_tb.sp

* ---------------------------------------------------------------- schedule

* Input j is applied at k = 16 of the frame before frame 2j+1 and held for two
* frames. Frame 0 takes input 4.
.param x0 = {(level - 0.5)/1024}    x1 = {(level - 0.375)/1024}  x2 = {(level - 0.25)/1024}
.param x3 = {(level - 0.125)/1024}  x4 = {level/1024}            x5 = {(level + 0.125)/1024}
.param x6 = {(level + 0.25)/1024}   x7 = {(level + 0.375)/1024}  x8 = {(level + 0.5)/1024}
.param tin = {t0 - 16*tclk}
vin_s  vin_src 0 pwl(0 {x4}
+   {tin + 1*tfr} {x4} {tin + 1*tfr + 1n} {x0}   {tin + 3*tfr} {x0} {tin + 3*tfr + 1n} {x1}
+   {tin + 5*tfr} {x1} {tin + 5*tfr + 1n} {x2}   {tin + 7*tfr} {x2} {tin + 7*tfr + 1n} {x3}
+   {tin + 9*tfr} {x3} {tin + 9*tfr + 1n} {x4}   {tin + 11*tfr} {x4} {tin + 11*tfr + 1n} {x5}
+   {tin + 13*tfr} {x5} {tin + 13*tfr + 1n} {x6} {tin + 15*tfr} {x6} {tin + 15*tfr + 1n} {x7}
+   {tin + 17*tfr} {x7} {tin + 17*tfr + 1n} {x8})
vpd_s  pd_src  0 0

* Decision i of a frame is taken at its rising edge k = 10 + 2i, and c1 is set
* a clock and three quarters ahead of it. c1 is high from on to off (in
* clocks from k = 0) on the window of the frame's path. Frames 0 and 1 take
* the lower path, and from frame 1 on the paths alternate, so the waveform
* repeats every two frames from frame 1.
vc1_f  c1_seq  0 pwl(0 0
+   {t0 + lower_on*tclk} 0          {t0 + lower_on*tclk + 1n} {vdd}
+   {t0 + lower_off*tclk} {vdd}     {t0 + lower_off*tclk + 1n} 0     {t0 + tfr} 0
+   {t0 + tfr + lower_on*tclk} 0    {t0 + tfr + lower_on*tclk + 1n} {vdd}
+   {t0 + tfr + lower_off*tclk} {vdd} {t0 + tfr + lower_off*tclk + 1n} 0
+   {t0 + 2*tfr + upper_on*tclk} 0  {t0 + 2*tfr + upper_on*tclk + 1n} {vdd}
+   {t0 + 2*tfr + upper_off*tclk} {vdd} {t0 + 2*tfr + upper_off*tclk + 1n} 0
+   {t0 + 3*tfr} 0) r={t0 + tfr}
vup_f  upper   0 pwl(0 0 {t0 + 2*tfr} 0 {t0 + 2*tfr + 1n} 1 {t0 + 3*tfr} 1 {t0 + 3*tfr + 1n} 0
+   {t0 + 4*tfr} 0 {t0 + 4*tfr + 1n} 1 {t0 + 5*tfr} 1 {t0 + 5*tfr + 1n} 0) r={t0 + 3*tfr + 1n}

.param tstop = {t0 + 19*tfr + 8*tclk}
* An eighth of an LSB is under 1 mV at comparator 2, so its decisions need
* a 0.5 ns maximum step; at 2 ns the paths wobbled by a code at ff_hot.
.tran 2n {tstop} 0 0.5n

* ---------------------------------------------------------------- codes

.meas tran vin_0   find v(vin_src) at={t0 + 0*tfr + 4*tclk}
.meas tran path_0  find v(upper)   at={t0 + 0*tfr + 12*tclk}
.meas tran code_0  find v(code)    at={t0 + 1*tfr + 7.25*tclk}
.meas tran valid_0 find v(dvalid)  at={t0 + 1*tfr + 7.25*tclk}
.meas tran vin_1   find v(vin_src) at={t0 + 1*tfr + 4*tclk}
.meas tran path_1  find v(upper)   at={t0 + 1*tfr + 12*tclk}
.meas tran code_1  find v(code)    at={t0 + 2*tfr + 7.25*tclk}
.meas tran valid_1 find v(dvalid)  at={t0 + 2*tfr + 7.25*tclk}
.meas tran vin_2   find v(vin_src) at={t0 + 2*tfr + 4*tclk}
.meas tran path_2  find v(upper)   at={t0 + 2*tfr + 12*tclk}
.meas tran code_2  find v(code)    at={t0 + 3*tfr + 7.25*tclk}
.meas tran valid_2 find v(dvalid)  at={t0 + 3*tfr + 7.25*tclk}
.meas tran vin_3   find v(vin_src) at={t0 + 3*tfr + 4*tclk}
.meas tran path_3  find v(upper)   at={t0 + 3*tfr + 12*tclk}
.meas tran code_3  find v(code)    at={t0 + 4*tfr + 7.25*tclk}
.meas tran valid_3 find v(dvalid)  at={t0 + 4*tfr + 7.25*tclk}
.meas tran vin_4   find v(vin_src) at={t0 + 4*tfr + 4*tclk}
.meas tran path_4  find v(upper)   at={t0 + 4*tfr + 12*tclk}
.meas tran code_4  find v(code)    at={t0 + 5*tfr + 7.25*tclk}
.meas tran valid_4 find v(dvalid)  at={t0 + 5*tfr + 7.25*tclk}
.meas tran vin_5   find v(vin_src) at={t0 + 5*tfr + 4*tclk}
.meas tran path_5  find v(upper)   at={t0 + 5*tfr + 12*tclk}
.meas tran code_5  find v(code)    at={t0 + 6*tfr + 7.25*tclk}
.meas tran valid_5 find v(dvalid)  at={t0 + 6*tfr + 7.25*tclk}
.meas tran vin_6   find v(vin_src) at={t0 + 6*tfr + 4*tclk}
.meas tran path_6  find v(upper)   at={t0 + 6*tfr + 12*tclk}
.meas tran code_6  find v(code)    at={t0 + 7*tfr + 7.25*tclk}
.meas tran valid_6 find v(dvalid)  at={t0 + 7*tfr + 7.25*tclk}
.meas tran vin_7   find v(vin_src) at={t0 + 7*tfr + 4*tclk}
.meas tran path_7  find v(upper)   at={t0 + 7*tfr + 12*tclk}
.meas tran code_7  find v(code)    at={t0 + 8*tfr + 7.25*tclk}
.meas tran valid_7 find v(dvalid)  at={t0 + 8*tfr + 7.25*tclk}
.meas tran vin_8   find v(vin_src) at={t0 + 8*tfr + 4*tclk}
.meas tran path_8  find v(upper)   at={t0 + 8*tfr + 12*tclk}
.meas tran code_8  find v(code)    at={t0 + 9*tfr + 7.25*tclk}
.meas tran valid_8 find v(dvalid)  at={t0 + 9*tfr + 7.25*tclk}
.meas tran vin_9   find v(vin_src) at={t0 + 9*tfr + 4*tclk}
.meas tran path_9  find v(upper)   at={t0 + 9*tfr + 12*tclk}
.meas tran code_9  find v(code)    at={t0 + 10*tfr + 7.25*tclk}
.meas tran valid_9 find v(dvalid)  at={t0 + 10*tfr + 7.25*tclk}
.meas tran vin_10   find v(vin_src) at={t0 + 10*tfr + 4*tclk}
.meas tran path_10  find v(upper)   at={t0 + 10*tfr + 12*tclk}
.meas tran code_10  find v(code)    at={t0 + 11*tfr + 7.25*tclk}
.meas tran valid_10 find v(dvalid)  at={t0 + 11*tfr + 7.25*tclk}
.meas tran vin_11   find v(vin_src) at={t0 + 11*tfr + 4*tclk}
.meas tran path_11  find v(upper)   at={t0 + 11*tfr + 12*tclk}
.meas tran code_11  find v(code)    at={t0 + 12*tfr + 7.25*tclk}
.meas tran valid_11 find v(dvalid)  at={t0 + 12*tfr + 7.25*tclk}
.meas tran vin_12   find v(vin_src) at={t0 + 12*tfr + 4*tclk}
.meas tran path_12  find v(upper)   at={t0 + 12*tfr + 12*tclk}
.meas tran code_12  find v(code)    at={t0 + 13*tfr + 7.25*tclk}
.meas tran valid_12 find v(dvalid)  at={t0 + 13*tfr + 7.25*tclk}
.meas tran vin_13   find v(vin_src) at={t0 + 13*tfr + 4*tclk}
.meas tran path_13  find v(upper)   at={t0 + 13*tfr + 12*tclk}
.meas tran code_13  find v(code)    at={t0 + 14*tfr + 7.25*tclk}
.meas tran valid_13 find v(dvalid)  at={t0 + 14*tfr + 7.25*tclk}
.meas tran vin_14   find v(vin_src) at={t0 + 14*tfr + 4*tclk}
.meas tran path_14  find v(upper)   at={t0 + 14*tfr + 12*tclk}
.meas tran code_14  find v(code)    at={t0 + 15*tfr + 7.25*tclk}
.meas tran valid_14 find v(dvalid)  at={t0 + 15*tfr + 7.25*tclk}
.meas tran vin_15   find v(vin_src) at={t0 + 15*tfr + 4*tclk}
.meas tran path_15  find v(upper)   at={t0 + 15*tfr + 12*tclk}
.meas tran code_15  find v(code)    at={t0 + 16*tfr + 7.25*tclk}
.meas tran valid_15 find v(dvalid)  at={t0 + 16*tfr + 7.25*tclk}
.meas tran vin_16   find v(vin_src) at={t0 + 16*tfr + 4*tclk}
.meas tran path_16  find v(upper)   at={t0 + 16*tfr + 12*tclk}
.meas tran code_16  find v(code)    at={t0 + 17*tfr + 7.25*tclk}
.meas tran valid_16 find v(dvalid)  at={t0 + 17*tfr + 7.25*tclk}
.meas tran vin_17   find v(vin_src) at={t0 + 17*tfr + 4*tclk}
.meas tran path_17  find v(upper)   at={t0 + 17*tfr + 12*tclk}
.meas tran code_17  find v(code)    at={t0 + 18*tfr + 7.25*tclk}
.meas tran valid_17 find v(dvalid)  at={t0 + 18*tfr + 7.25*tclk}
.meas tran vin_18   find v(vin_src) at={t0 + 18*tfr + 4*tclk}
.meas tran path_18  find v(upper)   at={t0 + 18*tfr + 12*tclk}
.meas tran code_18  find v(code)    at={t0 + 19*tfr + 7.25*tclk}
.meas tran valid_18 find v(dvalid)  at={t0 + 19*tfr + 7.25*tclk}

.save v(code) v(dvalid) v(vin_src) v(upper) v(c1_seq)
