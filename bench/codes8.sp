* -----------------------------------------------------------------------------
* codes8.sp  --  eight held inputs and their delivered codes
* -----------------------------------------------------------------------------
* Input n (parameter vN) is applied at k = 16 of frame n-1 and held through
* the sampling of frame n. Code n comes with dvalid during k = 7 of frame n+1.
* The including deck joins comparator 1 to the sequencer or forces it.

.param tin = {t0 - 16*tclk}

vin_s  vin_src 0 pwl(0 {v0}
+   {tin+1*tfr} {v0} {tin+1*tfr+1n} {v1}   {tin+2*tfr} {v1} {tin+2*tfr+1n} {v2}
+   {tin+3*tfr} {v2} {tin+3*tfr+1n} {v3}   {tin+4*tfr} {v3} {tin+4*tfr+1n} {v4}
+   {tin+5*tfr} {v4} {tin+5*tfr+1n} {v5}   {tin+6*tfr} {v5} {tin+6*tfr+1n} {v6}
+   {tin+7*tfr} {v6} {tin+7*tfr+1n} {v7})
vpd_s  pd_src  0 0

.param tstop = {t0 + 8*tfr + 8*tclk}
.tran 2n {tstop}

.meas tran vin_0   find v(vin_src) at={t0 + 0*tfr + 4*tclk}
.meas tran code_0  find v(code)    at={t0 + 1*tfr + 7.25*tclk}
.meas tran valid_0 find v(dvalid)  at={t0 + 1*tfr + 7.25*tclk}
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

.save v(code) v(dvalid) v(vin_src)
