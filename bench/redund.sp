colsar redund bench
* -----------------------------------------------------------------------------
* redund.sp  --  stage-1 decisions forced wrong within the redundancy
* -----------------------------------------------------------------------------
* Four inputs lie 13.5 LSB either side of the stage-1 levels 112 and 848, which
* is 13.5 codes of stage-1 error (12 mV at the top plates, beyond the 11.5 mV
* stage-1 share). Frames 0 to 3 convert them with comparator 1's own decisions.
* Frames 4 to 7 convert them again with the stage-1 decisions taken from a bench
* source, each on the wrong side of the nearest level, so that D2 lands 2.5 to
* 3.5 codes inside the edges of the stage-2 window:
*
*   frame  input (LSB)  true D1  forced D1  ideal D2
*   4       98.5         2        3          2.5
*   5      125.5         3        2         61.5
*   6      834.5        25       26          2.5
*   7      861.5        26       25         61.5
*
* Comparator 1 still loads the top plates and C_h as in the converter. The line
* that err_lsb is measured against is fitted to frames 0 to 3 alone.

.param tclk = 62.5n
.param v0 = 0.0961914  v1 = 0.1225586  v2 = 0.8149414  v3 = 0.8413086
.param v4 = 0.0961914  v5 = 0.1225586  v6 = 0.8149414  v7 = 0.8413086

.include colsar_tb.sp
.include codes8.sp

* ---------------------------------------------------------------- stage-1 decisions

* Decision i of frame f is taken at the rising edge t0 + (32f + 10 + 2i) tclk,
* and the forced level is set a clock and three quarters ahead of it. c1 high
* clears the trial bit.
*   frame 4, D1 = 00011: c1 = 1 1 1 0 0
*   frame 5, D1 = 00010: c1 = 1 1 1 0 1
*   frame 6, D1 = 11010: c1 = 0 0 1 0 1
*   frame 7, D1 = 11001: c1 = 0 0 1 1 0
vc1_f  c1_force 0 pwl(0 0
+   {t0 + 136.25*tclk} 0     {t0 + 136.25*tclk + 1n} {vdd}
+   {t0 + 142.25*tclk} {vdd} {t0 + 142.25*tclk + 1n} 0
+   {t0 + 168.25*tclk} 0     {t0 + 168.25*tclk + 1n} {vdd}
+   {t0 + 174.25*tclk} {vdd} {t0 + 174.25*tclk + 1n} 0
+   {t0 + 176.25*tclk} 0     {t0 + 176.25*tclk + 1n} {vdd}
+   {t0 + 200.25*tclk} {vdd} {t0 + 200.25*tclk + 1n} 0
+   {t0 + 204.25*tclk} 0     {t0 + 204.25*tclk + 1n} {vdd}
+   {t0 + 206.25*tclk} {vdd} {t0 + 206.25*tclk + 1n} 0
+   {t0 + 208.25*tclk} 0     {t0 + 208.25*tclk + 1n} {vdd}
+   {t0 + 232.25*tclk} {vdd} {t0 + 232.25*tclk + 1n} 0
+   {t0 + 236.25*tclk} 0     {t0 + 236.25*tclk + 1n} {vdd}
+   {t0 + 240.25*tclk} {vdd} {t0 + 240.25*tclk + 1n} 0)

* The sequencer reads comparator 1 until frame 4 starts, the forced source after.
vmode  forced   0 pwl(0 0 {t0 + 4*tfr} 0 {t0 + 4*tfr + 1n} 1)
bc1    c1_seq   0 v = v(forced) > 0.5 ? v(c1_force) : v(c1)

.meas tran forced_4 param='1'
.meas tran forced_5 param='1'
.meas tran forced_6 param='1'
.meas tran forced_7 param='1'

.save v(c1_seq)
.end
