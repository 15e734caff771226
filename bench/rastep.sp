colsar rastep bench
* -----------------------------------------------------------------------------
* rastep.sp  --  residue amplifier steps of +250 and -250 mV
* -----------------------------------------------------------------------------
* The whole converter runs its real sequence, but the stage-1 decisions reach
* the sequencer from a bench source, so that D1 = 16 in every frame. Frame 0
* settles the converter after the reset. Frames 1 to 3 take 512, 544 and 576
* LSB, so frame 2 leaves zero residue and frames 1 and 3 leave -32 and +32 LSB,
* which the amplifier turns into -250 and +250 mV. Every frame has the same
* CDAC1 groups at VREF, so each step depends only on the amplifier and on
* C_DAC1/C_f, and not on the group weights.
*
* err_mv is the worse of the two steps against its ideal value, the input
* step times 32 sampled units over 4 units of C_f. Each step is measured from
* the zero-residue frame, so an error at one end of the output range is not
* shared with the other.

.param tclk  = 62.5n
.param units_dac1 = 32  units_f = 4
.param v0 = {544/1024}  v1 = {512/1024}  v2 = {544/1024}  v3 = {576/1024}

.include colsar_tb.sp

* ---------------------------------------------------------------- stimulus

* Frame f samples until k = 8, so each input is applied at k = 16 of the frame before.
.param tin = {t0 - 16*tclk}
vin_s  vin_src 0 pwl(0 {v0}
+   {tin+1*tfr} {v0} {tin+1*tfr+1n} {v1}   {tin+2*tfr} {v1} {tin+2*tfr+1n} {v2}
+   {tin+3*tfr} {v2} {tin+3*tfr+1n} {v3})
vpd_s  pd_src  0 0

* Decision i of frame f is taken at the rising edge t0 + (32f + 10 + 2i) tclk,
* and the level is set a clock and three quarters ahead of it. D1 = 10000 in
* every frame: c1 = 0 1 1 1 1.
vc1_f  c1_seq  0 pwl(0 0
+   {t0 + 10.25*tclk} 0 {t0 + 10.25*tclk + 1n} {vdd}   {t0 + 18.25*tclk} {vdd} {t0 + 18.25*tclk + 1n} 0
+   {t0 + 42.25*tclk} 0 {t0 + 42.25*tclk + 1n} {vdd}   {t0 + 50.25*tclk} {vdd} {t0 + 50.25*tclk + 1n} 0
+   {t0 + 74.25*tclk} 0 {t0 + 74.25*tclk + 1n} {vdd}   {t0 + 82.25*tclk} {vdd} {t0 + 82.25*tclk + 1n} 0
+   {t0 + 106.25*tclk} 0 {t0 + 106.25*tclk + 1n} {vdd} {t0 + 114.25*tclk} {vdd} {t0 + 114.25*tclk + 1n} 0)

.param tstop = {t0 + 3*tfr + 26*tclk}
.tran 2n {tstop}

* ---------------------------------------------------------------- amplifier output

* CDAC1 code in amplification, from the reference-switch controls. A frame
* that did not take D1 = 16 voids the steps, and err_mv reads 1 V.
bd1    d1_code 0 v = (16*v(dp1_4) + 8*v(dp1_3) + 4*v(dp1_2) + 2*v(dp1_1) + v(dp1_0))/{vdd}

* just before the CDAC2 top switch samples it at the falling edge of k = 25
.meas tran fin_1  find v(xadc.amp) at={t0 + 1*tfr + 25.45*tclk}
.meas tran fin_2  find v(xadc.amp) at={t0 + 2*tfr + 25.45*tclk}
.meas tran fin_3  find v(xadc.amp) at={t0 + 3*tfr + 25.45*tclk}
.meas tran vref_m avg  v(vref) from={t0 + 2*tfr + 18*tclk} to={t0 + 2*tfr + 25*tclk}
.meas tran d1_1   find v(d1_code) at={t0 + 1*tfr + 24*tclk}
.meas tran d1_2   find v(d1_code) at={t0 + 2*tfr + 24*tclk}
.meas tran d1_3   find v(d1_code) at={t0 + 3*tfr + 24*tclk}

.meas tran step_neg_mv param='1e3*(fin_1 - fin_2)'
.meas tran step_pos_mv param='1e3*(fin_3 - fin_2)'
.meas tran ideal_mv    param='1e3*units_dac1/units_f*(v3 - v2)'
.meas tran err_neg_mv  param='abs(step_neg_mv + 1e3*units_dac1/units_f*(v2 - v1))'
.meas tran err_pos_mv  param='abs(step_pos_mv - ideal_mv)'
.meas tran code_ok     param='abs(d1_1 - 16) + abs(d1_2 - 16) + abs(d1_3 - 16) < 0.1 ? 1 : 0'
.meas tran err_mv      param='code_ok > 0.5 ? max(err_neg_mv, err_pos_mv) : 1e3'
.meas tran zero_mv     param='1e3*(fin_2 - 0.75)'

.save v(xadc.amp) v(d1_code) v(vref)
.end
