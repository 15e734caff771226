colsar rastep bench
* -----------------------------------------------------------------------------
* rastep.sp  --  residue amplifier steps of +250 and -250 mV in sequence
* -----------------------------------------------------------------------------
* The whole converter runs its real sequence with VIN at 544 LSB, but the
* stage-1 decisions reach the sequencer from a bench source, so that D1 = 15 in
* frame 0 and D1 = 17 in frame 1. The residues are then +32 and -32 LSB, which
* the amplifier turns into steps of +250 and -250 mV from its reset level.
* Comparator 1 still loads the top plates and C_h as in the converter.
*
* err_mv is half the error of the difference of the two steps against its
* ideal 0.5 vref (C_DAC1/C_f = 8 times two units of vref/32). It holds the gain
* and settling error at the end of amplification. The offset common to both
* steps (OTA offset, reset and top-switch injection) is printed as offset_mv
* and belongs to the stage-2 redundancy share.

.param tclk = 62.5n

.include colsar_tb.sp

* ---------------------------------------------------------------- stimulus

vin_s  vin_src 0 {544/1024}
vpd_s  pd_src  0 0

* Decision i of frame f is taken at the rising edge t0 + (32f + 10 + 2i) tclk,
* and the level is set a clock and three quarters ahead of it.
*   frame 0, D1 = 01111: c1 = 1 0 0 0 0
*   frame 1, D1 = 10001: c1 = 0 1 1 1 0
vc1_f  c1_seq  0 pwl(0 0
+   {t0 + 8.25*tclk} 0 {t0 + 8.25*tclk + 1n} {vdd}
+   {t0 + 10.25*tclk} {vdd} {t0 + 10.25*tclk + 1n} 0
+   {t0 + 42.25*tclk} 0 {t0 + 42.25*tclk + 1n} {vdd}
+   {t0 + 48.25*tclk} {vdd} {t0 + 48.25*tclk + 1n} 0)

.param tstop = {t0 + 2*tfr}
.tran 2n {tstop}

* ---------------------------------------------------------------- amplifier output

* pre: reset open, top plates not yet on the summing node (k = 17.9)
* fin: just before the CDAC2 top switch samples it at the falling edge of k = 25
.meas tran pre_0  find v(xadc.amp) at={t0 + 17.9*tclk}
.meas tran fin_0  find v(xadc.amp) at={t0 + 25.45*tclk}
.meas tran pre_1  find v(xadc.amp) at={t0 + 49.9*tclk}
.meas tran fin_1  find v(xadc.amp) at={t0 + 57.45*tclk}
.meas tran vref_m avg  v(vref) from={t0 + 18*tclk} to={t0 + 25*tclk}

.meas tran step_pos_mv param='1e3*(fin_0 - pre_0)'
.meas tran step_neg_mv param='1e3*(fin_1 - pre_1)'
.meas tran err_mv      param='1e3*abs((fin_0 - pre_0) - (fin_1 - pre_1) - 0.5*vref_m)/2'
.meas tran offset_mv   param='1e3*((fin_0 - pre_0) + (fin_1 - pre_1))/2'

.save v(xadc.amp) v(vref)
.end
