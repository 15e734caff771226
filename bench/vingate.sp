vingate: cdac1 input gate well, VIN disturbance during conversion
* ------------------------------------------------------------------------------
* vingate.sp  --  cdac1 input disturbance and junction bias
* ------------------------------------------------------------------------------

.include ../spice/cdac1.sp
.include ../spice/colsar_wires.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------ timing
* Clock k = 0 of the frame starts at t0. Case 1 starts from every plate at
* vref, then holds the MSB group and A at vref and rejects each lower trial.
* Case 2 starts from every plate at vss and parks them all at vss again.

.param tclk = 62.5n
.param tr   = 1n
.param t0   = 125n
.param tend = {t0 + 21.5*tclk}

.param vin1 = 0.1
.param vin2 = 1.0

.csparam tclk = {tclk}
.csparam t0   = {t0}
.csparam tend = {tend}
.csparam vin1 = {vin1}
.csparam vin2 = {vin2}

* ------------------------------------------------------------ case 1, VIN = 0.1 V

vdd1s  vdd1s  0 {vdd}
rdd1   vdd1s  vdd1  1
vref1s vref1s 0 1.0
rref1  vref1s vref1 20
vsum1s vsum1s 0 0.75
rsum1  vsum1s sum1  2k
csum1  sum1   0     200f
vin1s  vin1s  0 {vin1}
rin1   vin1s  in1   10k
cin1   in1    0     0.5p

* comparator 1 inputs (estimate)
ctop1 top1 0 10f
cref1 ref1 0 10f

x1 in1 vref1 top1 ref1 sum1 smp1 smpb1 tsw1 tswb1 hsw1 hswb1
+  dpb41 dpb31 dpb21 dpb11 dpb01 dpba1 dpbb1 dn41 dn31 dn21 dn11 dn01 dna1 dnb1 vdd1 0 cdac1

* wiring between the blocks; the comparator's runs hang on wnc1
xw1    in1 top1 ref1 sum1 wnc1 wnc1 wnc1 dn01 dn11 dn21 dn31 dn41 dna1 dnb1 dpb01 dpb11 dpb21 dpb31
+      dpb41 dpba1 dpbb1 hsw1 hswb1 smp1 smpb1 tsw1 tswb1 0 colsar_wires1

* sequence
vtrk1 trk1 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+8*tclk} {vdd} {t0+8*tclk+tr} 0)
vtop1 top1c 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+7.5*tclk} {vdd} {t0+7.5*tclk+tr} 0)
vr41 r41 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd})
vra1 ra1 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd})
vrb1 rb1 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0)
vgb1 gb1 0 pwl(0 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd})
vr31 r31 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0 {t0+10.5*tclk} 0 {t0+10.5*tclk+tr} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+tr} 0)
vg31 g31 0 pwl(0 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd} {t0+10.5*tclk} {vdd} {t0+10.5*tclk+tr} 0 {t0+12.5*tclk} 0 {t0+12.5*tclk+tr} {vdd})
vr21 r21 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0 {t0+12.5*tclk} 0 {t0+12.5*tclk+tr} {vdd} {t0+14.5*tclk} {vdd} {t0+14.5*tclk+tr} 0)
vg21 g21 0 pwl(0 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+tr} 0 {t0+14.5*tclk} 0 {t0+14.5*tclk+tr} {vdd})
vr11 r11 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0 {t0+14.5*tclk} 0 {t0+14.5*tclk+tr} {vdd} {t0+16.5*tclk} {vdd} {t0+16.5*tclk+tr} 0)
vg11 g11 0 pwl(0 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd} {t0+14.5*tclk} {vdd} {t0+14.5*tclk+tr} 0 {t0+16.5*tclk} 0 {t0+16.5*tclk+tr} {vdd})
vr01 r01 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0 {t0+16.5*tclk} 0 {t0+16.5*tclk+tr} {vdd} {t0+18.5*tclk} {vdd} {t0+18.5*tclk+tr} 0)
vg01 g01 0 pwl(0 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd} {t0+16.5*tclk} {vdd} {t0+16.5*tclk+tr} 0 {t0+18.5*tclk} 0 {t0+18.5*tclk+tr} {vdd})

* switch drivers
xd1s  trk1  0 0 vdd1 vdd1 smp1  sky130_fd_sc_hd__buf_2
xd1sb trk1  0 0 vdd1 vdd1 smpb1 sky130_fd_sc_hd__inv_2
xd1t  top1c 0 0 vdd1 vdd1 tsw1  sky130_fd_sc_hd__buf_2
xd1tb top1c 0 0 vdd1 vdd1 tswb1 sky130_fd_sc_hd__inv_2
xd1h  top1c 0 0 vdd1 vdd1 hsw1  sky130_fd_sc_hd__buf_2
xd1hb top1c 0 0 vdd1 vdd1 hswb1 sky130_fd_sc_hd__inv_2
xd1p4 r41   0 0 vdd1 vdd1 dpb41 sky130_fd_sc_hd__inv_2
xd1p3 r31   0 0 vdd1 vdd1 dpb31 sky130_fd_sc_hd__inv_2
xd1p2 r21   0 0 vdd1 vdd1 dpb21 sky130_fd_sc_hd__inv_2
xd1p1 r11   0 0 vdd1 vdd1 dpb11 sky130_fd_sc_hd__inv_2
xd1p0 r01   0 0 vdd1 vdd1 dpb01 sky130_fd_sc_hd__inv_2
xd1pa ra1   0 0 vdd1 vdd1 dpba1 sky130_fd_sc_hd__inv_2
xd1pb rb1   0 0 vdd1 vdd1 dpbb1 sky130_fd_sc_hd__inv_2
xd1n4 0     0 0 vdd1 vdd1 dn41  sky130_fd_sc_hd__buf_2
xd1n3 g31   0 0 vdd1 vdd1 dn31  sky130_fd_sc_hd__buf_2
xd1n2 g21   0 0 vdd1 vdd1 dn21  sky130_fd_sc_hd__buf_2
xd1n1 g11   0 0 vdd1 vdd1 dn11  sky130_fd_sc_hd__buf_2
xd1n0 g01   0 0 vdd1 vdd1 dn01  sky130_fd_sc_hd__buf_2
xd1na 0     0 0 vdd1 vdd1 dna1  sky130_fd_sc_hd__buf_2
xd1nb gb1   0 0 vdd1 vdd1 dnb1  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------ case 2, VIN = 1.0 V

vdd2s  vdd2s  0 {vdd}
rdd2   vdd2s  vdd2  1
vref2s vref2s 0 1.0
rref2  vref2s vref2 20
vsum2s vsum2s 0 0.75
rsum2  vsum2s sum2  2k
csum2  sum2   0     200f
vin2s  vin2s  0 {vin2}
rin2   vin2s  in2   10k
cin2   in2    0     0.5p

* comparator 1 inputs (estimate)
ctop2 top2 0 10f
cref2 ref2 0 10f

x2 in2 vref2 top2 ref2 sum2 smp2 smpb2 tsw2 tswb2 hsw2 hswb2
+  dpb42 dpb32 dpb22 dpb12 dpb02 dpba2 dpbb2 dn42 dn32 dn22 dn12 dn02 dna2 dnb2 vdd2 0 cdac1

* wiring between the blocks; the comparator's runs hang on wnc2
xw2    in2 top2 ref2 sum2 wnc2 wnc2 wnc2 dn02 dn12 dn22 dn32 dn42 dna2 dnb2 dpb02 dpb12 dpb22 dpb32
+      dpb42 dpba2 dpbb2 hsw2 hswb2 smp2 smpb2 tsw2 tswb2 0 colsar_wires1

* sequence
vtrk2 trk2 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+8*tclk} {vdd} {t0+8*tclk+tr} 0)
vtop2 top2c 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+7.5*tclk} {vdd} {t0+7.5*tclk+tr} 0)
vgnd2 gnd2 0 pwl(0 {vdd} {t0-0.5*tclk} {vdd} {t0-0.5*tclk+tr} 0 {t0+8.5*tclk} 0 {t0+8.5*tclk+tr} {vdd})

* switch drivers
xd2s  trk2  0 0 vdd2 vdd2 smp2  sky130_fd_sc_hd__buf_2
xd2sb trk2  0 0 vdd2 vdd2 smpb2 sky130_fd_sc_hd__inv_2
xd2t  top2c 0 0 vdd2 vdd2 tsw2  sky130_fd_sc_hd__buf_2
xd2tb top2c 0 0 vdd2 vdd2 tswb2 sky130_fd_sc_hd__inv_2
xd2h  top2c 0 0 vdd2 vdd2 hsw2  sky130_fd_sc_hd__buf_2
xd2hb top2c 0 0 vdd2 vdd2 hswb2 sky130_fd_sc_hd__inv_2
xd2p4 0     0 0 vdd2 vdd2 dpb42 sky130_fd_sc_hd__inv_2
xd2p3 0     0 0 vdd2 vdd2 dpb32 sky130_fd_sc_hd__inv_2
xd2p2 0     0 0 vdd2 vdd2 dpb22 sky130_fd_sc_hd__inv_2
xd2p1 0     0 0 vdd2 vdd2 dpb12 sky130_fd_sc_hd__inv_2
xd2p0 0     0 0 vdd2 vdd2 dpb02 sky130_fd_sc_hd__inv_2
xd2pa 0     0 0 vdd2 vdd2 dpba2 sky130_fd_sc_hd__inv_2
xd2pb 0     0 0 vdd2 vdd2 dpbb2 sky130_fd_sc_hd__inv_2
xd2n4 gnd2  0 0 vdd2 vdd2 dn42  sky130_fd_sc_hd__buf_2
xd2n3 gnd2  0 0 vdd2 vdd2 dn32  sky130_fd_sc_hd__buf_2
xd2n2 gnd2  0 0 vdd2 vdd2 dn22  sky130_fd_sc_hd__buf_2
xd2n1 gnd2  0 0 vdd2 vdd2 dn12  sky130_fd_sc_hd__buf_2
xd2n0 gnd2  0 0 vdd2 vdd2 dn02  sky130_fd_sc_hd__buf_2
xd2na gnd2  0 0 vdd2 vdd2 dna2  sky130_fd_sc_hd__buf_2
xd2nb gnd2  0 0 vdd2 vdd2 dnb2  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------ analysis

.control
save in1 in2 top1 top2 ref1 ref2 sum1 sum2 vdd1 vdd2 vref1 vref2 i(vref1s) i(vref2s)
+ x1.well x1.b4 x1.b3 x1.b2 x1.b1 x1.b0 x1.ba x1.bb
+ x2.well x2.b4 x2.b3 x2.b2 x2.b1 x2.b0 x2.ba x2.bb
tran 0.1n $&tend

* instants and windows
let tsample = t0 + 7.5*tclk
let tbefore = tsample - 2n
let tafter  = t0 + 8*tclk - 1n
let tconv   = t0 + 8.5*tclk
let thold   = t0 + 19*tclk
let tstrobe = tconv + tclk
let tnext   = tconv + 2*tclk - 1n

* input disturbance, conversion window
meas tran vset1 find v(in1) at=$&tconv
meas tran vmax1 max  v(in1) from=$&tconv to=$&tend
meas tran vmin1 min  v(in1) from=$&tconv to=$&tend
meas tran vset2 find v(in2) at=$&tconv
meas tran vmax2 max  v(in2) from=$&tconv to=$&tend
meas tran vmin2 min  v(in2) from=$&tconv to=$&tend

* reference current, hold window
meas tran iavg1 avg i(vref1s) from=$&thold to=$&tend
meas tran iavg2 avg i(vref2s) from=$&thold to=$&tend

* tracking error at the sampling instant
meas tran bot1 find v(x1.b4) at=$&tsample
meas tran bot2 find v(x2.b4) at=$&tsample

* top settling at each strobe, case 1
let settle = 0
repeat 5
  meas tran tops1 find v(top1) at=$&tstrobe
  meas tran topf1 find v(top1) at=$&tnext
  let settle = max(settle, abs(topf1 - tops1))
  let tstrobe = tstrobe + 2*tclk
  let tnext = tnext + 2*tclk
end

* top and C_h injection, difference, before the input gates open
let diff1 = v(top1) - v(ref1)
let diff2 = v(top2) - v(ref2)
meas tran dif01 find diff1 at=$&tbefore
meas tran dif11 find diff1 at=$&tafter
meas tran dif02 find diff2 at=$&tbefore
meas tran dif12 find diff2 at=$&tafter

* forward bias on vin, well and bottom-plate junctions, whole run
let jp1 = max(v(x1.b4), max(v(x1.b3), max(v(x1.b2), max(v(x1.b1), max(v(x1.b0), max(v(x1.ba), max(v(x1.bb), v(in1))))))))
let jp2 = max(v(x2.b4), max(v(x2.b3), max(v(x2.b2), max(v(x2.b1), max(v(x2.b0), max(v(x2.ba), max(v(x2.bb), v(in2))))))))
let jn1 = min(v(x1.b4), min(v(x1.b3), min(v(x1.b2), min(v(x1.b1), min(v(x1.b0), min(v(x1.ba), min(v(x1.bb), v(in1))))))))
let jn2 = min(v(x2.b4), min(v(x2.b3), min(v(x2.b2), min(v(x2.b1), min(v(x2.b0), min(v(x2.ba), min(v(x2.bb), v(in2))))))))
let jw1 = max(jp1 - v(x1.well), max(v(x1.well) - v(vdd1), max(jp1 - v(vref1), -jn1)))
let jw2 = max(jp2 - v(x2.well), max(v(x2.well) - v(vdd2), max(jp2 - v(vref2), -jn2)))

* forward bias on top, ref and sum junctions, whole run
* Case 2's code cannot follow a 1.0 V sample in operation, and it takes the
* top plate about 0.15 V below ground.
let jt1 = max(max(v(top1), v(ref1)) - v(vdd1), -min(v(top1), min(v(ref1), v(sum1))))
let jt2 = max(max(v(top2), v(ref2)) - v(vdd2), -min(v(top2), min(v(ref2), v(sum2))))

* figures, case 1 first
let dv_mv = 1e3*max(abs(vmax1 - vset1), abs(vmin1 - vset1))
print dv_mv
let dv_mv = 1e3*max(abs(vmax2 - vset2), abs(vmin2 - vset2))
print dv_mv
let iref_ua = -1e6*iavg1
print iref_ua
let iref_ua = -1e6*iavg2
print iref_ua
let trk_uv = 1e6*abs(bot1 - vin1)
print trk_uv
let trk_uv = 1e6*abs(bot2 - vin2)
print trk_uv
let jfwd_mv = 1e3*vecmax(jw1)
print jfwd_mv
let jfwd_mv = 1e3*vecmax(jw2)
print jfwd_mv
let jtop_mv = 1e3*vecmax(jt1)
print jtop_mv
let jtop_mv = 1e3*vecmax(jt2)
print jtop_mv
let inj_mv = 1e3*(dif11 - dif01)
print inj_mv
let inj_mv = 1e3*(dif12 - dif02)
print inj_mv
let dac_settle_mv = 1e3*settle
print dac_settle_mv
.endc

.end
