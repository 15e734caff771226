colsar frame waveform for the datasheet
* -----------------------------------------------------------------------------
* frame_tt.sp  --  two frames at tt, waveforms for the datasheet
* -----------------------------------------------------------------------------
* Run by "make plots" with ngspice on a copy of the benches; not a sign-off
* bench, so it loads its own models.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option rshunt=1e12
.temp 27
.param vdd  = 1.8
.param tclk = 62.5n

.include colsar_tb.sp

vin_s  vin_src 0 pwl(0 0.0305 {t0 + 16*tclk} 0.0305 {t0 + 16*tclk + 1n} 0.7014)
vpd_s  pd_src  0 0
vc1_j  c1      c1_seq  0

.tran 1n {t0 + 2*tfr + 8*tclk}
.save v(vin) v(xadc.top) v(xadc.ref) v(xadc.sum) v(xadc.amp) v(xadc.top2)
+     v(xadc.c1clk_g) v(xadc.c2clk_g) v(smp1) v(tsw1) v(rst_amp) v(smp2) v(tsw2)
+     v(code) v(dvalid)
.end
