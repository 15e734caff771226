colsar conv8 bench
* -----------------------------------------------------------------------------
* conv8.sp  --  eight DC inputs across full scale, 500 kS/s
* -----------------------------------------------------------------------------

.param tclk = 62.5n
.param v0 = 0.0305  v1 = 0.1652  v2 = 0.2987  v3 = 0.4331
.param v4 = 0.5663  v5 = 0.7014  v6 = 0.8348  v7 = 0.9691

.include colsar_tb.sp
.include codes8.sp

vc1_j  c1  c1_seq  0

* ---------------------------------------------------------------- analog power

* vdda, vref, vcm and the ibias pin over the eight steady frames
.meas tran i_vdda   avg i(vdda_s) from={t0} to={t0 + 8*tfr}
.meas tran i_vref   avg i(vref_s) from={t0} to={t0 + 8*tfr}
.meas tran i_vcm    avg i(vcm_s)  from={t0} to={t0 + 8*tfr}
.meas tran i_bias   avg i(vib_m)  from={t0} to={t0 + 8*tfr}
.meas tran v_supply find v(vdda_src) at={t0}
.meas tran power_mw param='-1e3*(v_supply*i_vdda + 1.0*i_vref + 0.75*i_vcm) + 1e3*v_supply*i_bias'

* switch drivers on vddd, stated beside the analog power
.meas tran i_vddd   avg i(vddd_s) from={t0} to={t0 + 8*tfr}
.meas tran vddd_uw  param='-1e6*v_supply*i_vddd'

* ---------------------------------------------------------------- comparator strobes

* At the gated strobes' kit buffers, the 40th stage-1 and the 48th stage-2
* pulse after frame 0 starts must be the last one of frame 7 (k = 17.5 and
* k = 31.5). A lost or added pulse moves either by two clocks or more.
.meas tran c1_last when v(xadc.c1clk_g)={vdd/2} rise=40 td={t0}
.meas tran c2_last when v(xadc.c2clk_g)={vdd/2} rise=48 td={t0}
.meas tran strobe1_slip_ns param='1e9*(c1_last - t0 - 241.5*tclk)'
.meas tran strobe2_slip_ns param='1e9*(c2_last - t0 - 255.5*tclk)'

.save v(xadc.c1clk_g) v(xadc.c2clk_g)
.save i(vdda_s) i(vref_s) i(vcm_s) i(vib_m) i(vddd_s) v(vdda_src)
.end
