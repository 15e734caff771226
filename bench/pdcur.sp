colsar pdcur bench
* -----------------------------------------------------------------------------
* pdcur.sp  --  analog current in power-down, from a transient
* -----------------------------------------------------------------------------
* pd rises in frame 0, power-down is entered at its k = 26 and the stage-2
* flush ends 14 clocks later. The average is taken over the last 2 us.

.param tclk = 62.5n

.include colsar_tb.sp

vc1_j  c1  c1_seq  0

vin_s  vin_src 0 0.6
vpd_s  pd_src  0 pwl(0 0 {t0 + 5.37*tclk} 0 {t0 + 5.37*tclk + 1n} {vdd})

.param tentry = {t0 + 26*tclk}
.param tstop  = {tentry + 4u}
.tran 2n {tstop}

* ---------------------------------------------------------------- pin currents

.meas tran i_vdda avg i(vdda_s) from={tstop - 2u} to={tstop}
.meas tran i_vref avg i(vref_s) from={tstop - 2u} to={tstop}
.meas tran i_vcm  avg i(vcm_s)  from={tstop - 2u} to={tstop}
.meas tran i_bias avg i(vib_m)  from={tstop - 2u} to={tstop}
.meas tran pd_ana find v(pd_ana) at={tstop - 2u}
.meas tran i_ua   param='1e6*(abs(i_vdda) + abs(i_vref) + abs(i_vcm) + abs(i_bias))'

* switch drivers on vddd, stated beside the analog current
.meas tran i_vddd   avg i(vddd_s) from={tstop - 2u} to={tstop}
.meas tran vddd_ua  param='-1e6*i_vddd'

.save i(vdda_s) i(vref_s) i(vcm_s) i(vib_m) i(vddd_s) v(pd_ana)
.end
