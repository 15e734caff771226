* -----------------------------------------------------------------------------
* colsar_tb.sp  --  converter testbench: pins, sources and sequencer
* -----------------------------------------------------------------------------
* Included by the whole-converter decks, which set tclk first, drive vin_src
* and pd_src, join comparator 1's output c1 to the sequencer input c1_seq (or
* force c1_seq), and measure. The clock's first rising edge is at tclk/2 and
* rst_n rises at 1.6 tclk, so frame 0 starts (k = 0) at 36.5 tclk.

.include ../spice/colsar_ana.sp

.param tfr   = {32*tclk}
.param t0    = {36.5*tclk}

* ---------------------------------------------------------------- supplies and references

vdda_s   vdda_src  0  {vdd}
rvdda    vdda_src  vdda  1
vddd_s   vddd_src  0  {vdd}
rvddd    vddd_src  vddd  1
vlog_s   vlogic    0  {vdd}
vref_s   vref_src  0  1.0
rvref    vref_src  vref  20
vcm_s    vcm_src   0  0.75
rvcm     vcm_src   vcm   500

* ---------------------------------------------------------------- bias current, PMOS mirror

* The pin current is read in vib_m. The mirror's own reference branch is bench power.
vbias_s  bias_src  0  {vdd}
ibref    bias_g    0  10u
xbm_ref  bias_g bias_g bias_src bias_src sky130_fd_pr__pfet_01v8
+        w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbm_out  bias_d bias_g bias_src bias_src sky130_fd_pr__pfet_01v8
+        w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib_m    bias_d    ibias  0

* ---------------------------------------------------------------- CDS source

rcds     vin_src   vin  10k
ccds     vin       0    0.5p

* ---------------------------------------------------------------- logic pins

vclk_s   clk_src   0  pulse(0 {vdd} {tclk/2-0.5n} 1n 1n {tclk/2-1n} {tclk})
rclk     clk_src   clk_pad  50
vrst_s   rst_src   0  pwl(0 0 {1.6*tclk} 0 {1.6*tclk + 1n} {vdd})
rpd      pd_src    pd_pad   50
rrst     rst_src   rst_pad  50

* The input buffers stand for the sequencer's input cells and run from their
* own supply, so vddd carries only the switch drivers of the macro.
xb_clk   clk_pad   0 0 vlogic vlogic clk_in  sky130_fd_sc_hd__clkbuf_2
xb_rst   rst_pad   0 0 vlogic vlogic rst_in  sky130_fd_sc_hd__buf_1
xb_pd    pd_pad    0 0 vlogic vlogic pd_in   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- sequencer

abr_in   [clk_in rst_in pd_in c1_seq c2] [d_clk d_rst d_pd d_c1 d_c2] to_logic
.model   to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

* The output order follows the build's outputs.h, which the Makefile checks.
aseq     [d_clk d_rst d_pd d_c1 d_c2]
+        [d_smp1 d_tsw1 d_hsw1 d_dp1_6 d_dp1_5 d_dp1_4 d_dp1_3 d_dp1_2 d_dp1_1 d_dp1_0
+         d_dn1_6 d_dn1_5 d_dn1_4 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0 d_c1clk d_rst_amp d_pd_ana
+         d_smp2 d_tsw2 d_fix2 d_c2clk d_dp2_5 d_dp2_4 d_dp2_3 d_dp2_2 d_dp2_1 d_dp2_0
+         d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_dn2_0
+         d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0 d_dvalid d_ready
+         d_d1_4 d_d1_3 d_d1_2 d_d1_1 d_d1_0 d_d2_5 d_d2_4 d_d2_3 d_d2_2 d_d2_1 d_d2_0]
+        sequencer
.model   sequencer d_cosim simulation="$ROOT/build/cosim/colsar_cosim.so" delay=200p

* Flip-flop outputs of the sequencer, full swing into the kit drivers.
abr_ctl  [d_smp1 d_tsw1 d_hsw1 d_dp1_6 d_dp1_5 d_dp1_4 d_dp1_3 d_dp1_2 d_dp1_1 d_dp1_0
+         d_dn1_6 d_dn1_5 d_dn1_4 d_dn1_3 d_dn1_2 d_dn1_1 d_dn1_0 d_c1clk d_rst_amp d_pd_ana
+         d_smp2 d_tsw2 d_fix2 d_c2clk d_dp2_5 d_dp2_4 d_dp2_3 d_dp2_2 d_dp2_1 d_dp2_0
+         d_dn2_5 d_dn2_4 d_dn2_3 d_dn2_2 d_dn2_1 d_dn2_0]
+        [smp1 tsw1 hsw1 dp1_6 dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0
+         dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 c1clk rst_amp pd_ana
+         smp2 tsw2 fix2 c2clk dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0
+         dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0] to_gate
.model   to_gate dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Code outputs as 0/1 V levels for the measures.
abr_out  [d_do9 d_do8 d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0 d_dvalid d_ready]
+        [do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 dvalid ready] to_level
.model   to_level dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

bcode    code 0 v = 512*v(do9) + 256*v(do8) + 128*v(do7) + 64*v(do6) + 32*v(do5)
+                  + 16*v(do4) + 8*v(do3) + 4*v(do2) + 2*v(do1) + v(do0)

* ---------------------------------------------------------------- macro

xadc     vdda vddd 0 vref vcm ibias vin
+        smp1 tsw1 hsw1 dp1_6 dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0
+        dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 c1clk rst_amp pd_ana
+        smp2 tsw2 fix2 c2clk dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0
+        dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 c1 c2 colsar_ana
