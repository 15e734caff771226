colsar wake bench
* -----------------------------------------------------------------------------
* wake.sp  --  eight power-down cycles, a conversion after each release
* -----------------------------------------------------------------------------
* Frame c starts at tfc. pd rises during it, so power-down is entered at its
* k = 26 and its code is delivered by the stage-2 flush at tfc + 39 tclk. pd is
* released dc clocks after entry, at a phase between clock edges, and the next
* frame starts 32 clocks after the first rising edge that follows the release.
* Cycle 3 stays powered down for 330 clocks (20.6 us), as in a line blanking,
* so the bias nodes reach their powered-down levels before the wake.

.param tclk = 62.5n

.include colsar_tb.sp

vc1_j  c1  c1_seq  0

* ---------------------------------------------------------------- schedule

*      release delay after entry, clocks     release phase
.param d0 = 2    f0 = 0.12
.param d1 = 6    f1 = 0.25
.param d2 = 13   f2 = 0.38
.param d3 = 330  f3 = 0.5
.param d4 = 3    f4 = 0.63
.param d5 = 9    f5 = 0.75
.param d6 = 30   f6 = 0.88
.param d7 = 16   f7 = 0.3

.param tf0 = {t0}
.param tf1 = {tf0 + (59 + d0)*tclk}
.param tf2 = {tf1 + (59 + d1)*tclk}
.param tf3 = {tf2 + (59 + d2)*tclk}
.param tf4 = {tf3 + (59 + d3)*tclk}
.param tf5 = {tf4 + (59 + d4)*tclk}
.param tf6 = {tf5 + (59 + d5)*tclk}
.param tf7 = {tf6 + (59 + d6)*tclk}
.param tf8 = {tf7 + (59 + d7)*tclk}

* ---------------------------------------------------------------- stimulus

vpd_s  pd_src  0 pwl(0 0
+   {tf0 + 3.37*tclk} 0 {tf0 + 3.37*tclk + 1n} {vdd}   {tf0 + (26 + d0 + f0)*tclk} {vdd} {tf0 + (26 + d0 + f0)*tclk + 1n} 0
+   {tf1 + 7.37*tclk} 0 {tf1 + 7.37*tclk + 1n} {vdd}   {tf1 + (26 + d1 + f1)*tclk} {vdd} {tf1 + (26 + d1 + f1)*tclk + 1n} 0
+   {tf2 + 11.37*tclk} 0 {tf2 + 11.37*tclk + 1n} {vdd}   {tf2 + (26 + d2 + f2)*tclk} {vdd} {tf2 + (26 + d2 + f2)*tclk + 1n} 0
+   {tf3 + 15.37*tclk} 0 {tf3 + 15.37*tclk + 1n} {vdd}   {tf3 + (26 + d3 + f3)*tclk} {vdd} {tf3 + (26 + d3 + f3)*tclk + 1n} 0
+   {tf4 + 19.37*tclk} 0 {tf4 + 19.37*tclk + 1n} {vdd}   {tf4 + (26 + d4 + f4)*tclk} {vdd} {tf4 + (26 + d4 + f4)*tclk + 1n} 0
+   {tf5 + 5.37*tclk} 0 {tf5 + 5.37*tclk + 1n} {vdd}   {tf5 + (26 + d5 + f5)*tclk} {vdd} {tf5 + (26 + d5 + f5)*tclk + 1n} 0
+   {tf6 + 9.37*tclk} 0 {tf6 + 9.37*tclk + 1n} {vdd}   {tf6 + (26 + d6 + f6)*tclk} {vdd} {tf6 + (26 + d6 + f6)*tclk + 1n} 0
+   {tf7 + 13.37*tclk} 0 {tf7 + 13.37*tclk + 1n} {vdd}   {tf7 + (26 + d7 + f7)*tclk} {vdd} {tf7 + (26 + d7 + f7)*tclk + 1n} 0)

vin_s  vin_src 0 pwl(0 0.052
+   {tf0 + 16*tclk} 0.052 {tf0 + 16*tclk + 1n} 0.171
+   {tf1 + 16*tclk} 0.171 {tf1 + 16*tclk + 1n} 0.289
+   {tf2 + 16*tclk} 0.289 {tf2 + 16*tclk + 1n} 0.408
+   {tf3 + 16*tclk} 0.408 {tf3 + 16*tclk + 1n} 0.526
+   {tf4 + 16*tclk} 0.526 {tf4 + 16*tclk + 1n} 0.645
+   {tf5 + 16*tclk} 0.645 {tf5 + 16*tclk + 1n} 0.763
+   {tf6 + 16*tclk} 0.763 {tf6 + 16*tclk + 1n} 0.882
+   {tf7 + 16*tclk} 0.882 {tf7 + 16*tclk + 1n} 0.958)

.param tstop = {tf8 + 40*tclk}
.tran 2n {tstop}

* ---------------------------------------------------------------- codes

.meas tran vin_0   find v(vin_src) at={tf0 + 4*tclk}
.meas tran code_0  find v(code)    at={tf0 + 39.25*tclk}
.meas tran valid_0 find v(dvalid)  at={tf0 + 39.25*tclk}
.meas tran vin_1   find v(vin_src) at={tf1 + 4*tclk}
.meas tran code_1  find v(code)    at={tf1 + 39.25*tclk}
.meas tran valid_1 find v(dvalid)  at={tf1 + 39.25*tclk}
.meas tran vin_2   find v(vin_src) at={tf2 + 4*tclk}
.meas tran code_2  find v(code)    at={tf2 + 39.25*tclk}
.meas tran valid_2 find v(dvalid)  at={tf2 + 39.25*tclk}
.meas tran vin_3   find v(vin_src) at={tf3 + 4*tclk}
.meas tran code_3  find v(code)    at={tf3 + 39.25*tclk}
.meas tran valid_3 find v(dvalid)  at={tf3 + 39.25*tclk}
.meas tran vin_4   find v(vin_src) at={tf4 + 4*tclk}
.meas tran code_4  find v(code)    at={tf4 + 39.25*tclk}
.meas tran valid_4 find v(dvalid)  at={tf4 + 39.25*tclk}
.meas tran vin_5   find v(vin_src) at={tf5 + 4*tclk}
.meas tran code_5  find v(code)    at={tf5 + 39.25*tclk}
.meas tran valid_5 find v(dvalid)  at={tf5 + 39.25*tclk}
.meas tran vin_6   find v(vin_src) at={tf6 + 4*tclk}
.meas tran code_6  find v(code)    at={tf6 + 39.25*tclk}
.meas tran valid_6 find v(dvalid)  at={tf6 + 39.25*tclk}
.meas tran vin_7   find v(vin_src) at={tf7 + 4*tclk}
.meas tran code_7  find v(code)    at={tf7 + 39.25*tclk}
.meas tran valid_7 find v(dvalid)  at={tf7 + 39.25*tclk}
.meas tran vin_8   find v(vin_src) at={tf8 + 4*tclk}
.meas tran code_8  find v(code)    at={tf8 + 39.25*tclk}
.meas tran valid_8 find v(dvalid)  at={tf8 + 39.25*tclk}

.save v(code) v(dvalid) v(vin_src)
.end
