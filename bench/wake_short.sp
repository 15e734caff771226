colsar short power-down bench
* -----------------------------------------------------------------------------
* wake_short.sp  --  five short power-down cycles, then settled frames
* -----------------------------------------------------------------------------
* Frame c starts at tfc. Frames 0 to 5 are wake frames: frame 0 follows the
* reset, and frame c + 1 follows the release of the power-down entered in
* frame c. pd rises at k = ec of frame c, so power-down is entered at its
* k = 26 and its code is delivered by the stage-2 flush at tfc + 39 tclk.
* pd is released dc clocks after entry, at a phase between clock edges, and
* the next frame starts 32 clocks after the first rising edge that follows
* the release. These five cycles and the three of wake.sp release pd from 2
* to 330 clocks after entry, during the stage-2 flush and after it.
*
* Frames 6 to 11 follow frame 5 with no power-down between them. Each frame
* prints wake_N, and the wake frames are judged against the line of these
* settled frames, so that a shift common to every wake frame is not fitted
* away.

.param tclk = 62.5n

.include colsar_tb.sp

vc1_j  c1  c1_seq  0

* ---------------------------------------------------------------- schedule

*      pd rise, k    release delay after entry, clocks    release phase
.param e0 = 11.37    d0 = 13                              f0 = 0.38
.param e1 = 19.37    d1 = 3                               f1 = 0.63
.param e2 = 5.37     d2 = 9                               f2 = 0.75
.param e3 = 9.37     d3 = 30                              f3 = 0.88
.param e4 = 13.37    d4 = 16                              f4 = 0.3

.param tf0  = {t0}
.param tf1  = {tf0 + (59 + d0)*tclk}
.param tf2  = {tf1 + (59 + d1)*tclk}
.param tf3  = {tf2 + (59 + d2)*tclk}
.param tf4  = {tf3 + (59 + d3)*tclk}
.param tf5  = {tf4 + (59 + d4)*tclk}
.param tf6  = {tf5 + tfr}
.param tf7  = {tf6 + tfr}
.param tf8  = {tf7 + tfr}
.param tf9  = {tf8 + tfr}
.param tf10 = {tf9 + tfr}
.param tf11 = {tf10 + tfr}

* ---------------------------------------------------------------- stimulus

vpd_s  pd_src  0 pwl(0 0
+   {tf0 + e0*tclk} 0 {tf0 + e0*tclk + 1n} {vdd}   {tf0 + (26 + d0 + f0)*tclk} {vdd} {tf0 + (26 + d0 + f0)*tclk + 1n} 0
+   {tf1 + e1*tclk} 0 {tf1 + e1*tclk + 1n} {vdd}   {tf1 + (26 + d1 + f1)*tclk} {vdd} {tf1 + (26 + d1 + f1)*tclk + 1n} 0
+   {tf2 + e2*tclk} 0 {tf2 + e2*tclk + 1n} {vdd}   {tf2 + (26 + d2 + f2)*tclk} {vdd} {tf2 + (26 + d2 + f2)*tclk + 1n} 0
+   {tf3 + e3*tclk} 0 {tf3 + e3*tclk + 1n} {vdd}   {tf3 + (26 + d3 + f3)*tclk} {vdd} {tf3 + (26 + d3 + f3)*tclk + 1n} 0
+   {tf4 + e4*tclk} 0 {tf4 + e4*tclk + 1n} {vdd}   {tf4 + (26 + d4 + f4)*tclk} {vdd} {tf4 + (26 + d4 + f4)*tclk + 1n} 0)

* The input steps at k = 16 of the frame before, after that frame's sample.
* Settled inputs lie half-way between stage-1 levels (64.6 to 960.9 LSB),
* with fractions of an LSB spread evenly, so that their line is not biased
* by the quantisation of one fraction.
vin_s  vin_src 0 pwl(0 0.052
+   {tf0 + 16*tclk}  0.052     {tf0 + 16*tclk + 1n}  0.408
+   {tf1 + 16*tclk}  0.408     {tf1 + 16*tclk + 1n}  0.645
+   {tf2 + 16*tclk}  0.645     {tf2 + 16*tclk + 1n}  0.763
+   {tf3 + 16*tclk}  0.763     {tf3 + 16*tclk + 1n}  0.882
+   {tf4 + 16*tclk}  0.882     {tf4 + 16*tclk + 1n}  0.958
+   {tf5 + 16*tclk}  0.958     {tf5 + 16*tclk + 1n}  0.0630664
+   {tf6 + 16*tclk}  0.0630664 {tf6 + 16*tclk + 1n}  0.2507324
+   {tf7 + 16*tclk}  0.2507324 {tf7 + 16*tclk + 1n}  0.4064941
+   {tf8 + 16*tclk}  0.4064941 {tf8 + 16*tclk + 1n}  0.5941602
+   {tf9 + 16*tclk}  0.5941602 {tf9 + 16*tclk + 1n}  0.7500781
+   {tf10 + 16*tclk} 0.7500781 {tf10 + 16*tclk + 1n} 0.9383984)

.param tstop = {tf11 + 40*tclk}
.tran 2n {tstop}

* ---------------------------------------------------------------- codes

.meas tran vin_0     find v(vin_src) at={tf0 + 4*tclk}
.meas tran code_0    find v(code)    at={tf0 + 39.25*tclk}
.meas tran valid_0   find v(dvalid)  at={tf0 + 39.25*tclk}
.meas tran vin_1     find v(vin_src) at={tf1 + 4*tclk}
.meas tran code_1    find v(code)    at={tf1 + 39.25*tclk}
.meas tran valid_1   find v(dvalid)  at={tf1 + 39.25*tclk}
.meas tran vin_2     find v(vin_src) at={tf2 + 4*tclk}
.meas tran code_2    find v(code)    at={tf2 + 39.25*tclk}
.meas tran valid_2   find v(dvalid)  at={tf2 + 39.25*tclk}
.meas tran vin_3     find v(vin_src) at={tf3 + 4*tclk}
.meas tran code_3    find v(code)    at={tf3 + 39.25*tclk}
.meas tran valid_3   find v(dvalid)  at={tf3 + 39.25*tclk}
.meas tran vin_4     find v(vin_src) at={tf4 + 4*tclk}
.meas tran code_4    find v(code)    at={tf4 + 39.25*tclk}
.meas tran valid_4   find v(dvalid)  at={tf4 + 39.25*tclk}
.meas tran vin_5     find v(vin_src) at={tf5 + 4*tclk}
.meas tran code_5    find v(code)    at={tf5 + 39.25*tclk}
.meas tran valid_5   find v(dvalid)  at={tf5 + 39.25*tclk}
.meas tran vin_6     find v(vin_src) at={tf6 + 4*tclk}
.meas tran code_6    find v(code)    at={tf6 + 39.25*tclk}
.meas tran valid_6   find v(dvalid)  at={tf6 + 39.25*tclk}
.meas tran vin_7     find v(vin_src) at={tf7 + 4*tclk}
.meas tran code_7    find v(code)    at={tf7 + 39.25*tclk}
.meas tran valid_7   find v(dvalid)  at={tf7 + 39.25*tclk}
.meas tran vin_8     find v(vin_src) at={tf8 + 4*tclk}
.meas tran code_8    find v(code)    at={tf8 + 39.25*tclk}
.meas tran valid_8   find v(dvalid)  at={tf8 + 39.25*tclk}
.meas tran vin_9     find v(vin_src) at={tf9 + 4*tclk}
.meas tran code_9    find v(code)    at={tf9 + 39.25*tclk}
.meas tran valid_9   find v(dvalid)  at={tf9 + 39.25*tclk}
.meas tran vin_10    find v(vin_src) at={tf10 + 4*tclk}
.meas tran code_10   find v(code)    at={tf10 + 39.25*tclk}
.meas tran valid_10  find v(dvalid)  at={tf10 + 39.25*tclk}
.meas tran vin_11    find v(vin_src) at={tf11 + 4*tclk}
.meas tran code_11   find v(code)    at={tf11 + 39.25*tclk}
.meas tran valid_11  find v(dvalid)  at={tf11 + 39.25*tclk}

* ---------------------------------------------------------------- frame flags

.meas tran wake_0  param='1'
.meas tran wake_1  param='1'
.meas tran wake_2  param='1'
.meas tran wake_3  param='1'
.meas tran wake_4  param='1'
.meas tran wake_5  param='1'
.meas tran wake_6  param='0'
.meas tran wake_7  param='0'
.meas tran wake_8  param='0'
.meas tran wake_9  param='0'
.meas tran wake_10 param='0'
.meas tran wake_11 param='0'

.save v(code) v(dvalid) v(vin_src)
.end
