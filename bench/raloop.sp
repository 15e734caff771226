* ------------------------------------------------------------------------------
* raloop.sp  --  residue amplifier loop gain in three configurations
* ------------------------------------------------------------------------------


* Each configuration is a copy of resamp with its own supply, bias and loads.
* The loop cannot be opened outside the cell, because the OTA input, the reset
* switch and C_f share the sum net. The loop stays closed instead, so the
* operating point is the real one, and two AC runs inject a current at out and
* then at sum. From the admittances of that port pair the return ratio of the
* OTA transconductance is
*   T = -y21 (y12 - y21) / (y11 y22 - y21^2)
* which holds because the network between out and sum is reciprocal. A double
* injection at the gate of a copy of the cell opened there gives the same margin
* within 0.1 degree.

* ---------------------------------------------------------------- bench cells

.include ampcells.sp
.include ../spice/cdac1.sp
.include ../spice/comp1.sp
.include ../spice/cdac2.sp
.include ../spice/colsar_wires.sp

* ---------------------------------------------------------------- 1: reset with CDAC1

vdd1   vdd1i 0     {vdd}
rdd1   vdd1i vdd1  1
vcm1   vcm1i 0     0.75
rcm1   vcm1i vcm1  500
xib1   ib1   vdd1  0     ibsrc
xlev1  hi1   lo1   vdd1  0     levels
xdrv1  hi1   rst1  rstb1 pd1   pdb1  vdd1  0  drive
iout1  0     out1  dc 0 ac 1
isum1  0     sum1  dc 0 ac 0
xdut1  sum1  out1  vcm1  ib1   rst1  rstb1 pd1  pdb1  vdd1  0  resamp

* CDAC1 tracks VIN from the CDS source, top plates and C_h on the summing node
xcd1_1 vin1  vref1 top1  ref1  sum1  hi1   lo1   hi1   lo1   hi1   lo1
+      hi1   hi1   hi1   hi1   hi1   hi1   hi1   lo1   lo1   lo1   lo1   lo1   lo1   lo1   vdd1  0  cdac1
xc1_1  top1  ref1  lo1   c1p1  c1n1  vdd1  0     comp1
cvin1  vin1  0     0.5p
rvin1  vin1  vsrc1 10k
vvin1  vsrc1 0     0.5
vrf1   vrf1i 0     1.0
rrf1   vrf1i vref1 20

* wiring between the blocks; runs whose nets this copy lacks hang on wnc1
xw1_1  vin1 top1 ref1 sum1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1
+      wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 0 colsar_wires1
xw2_1  out1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1
+      wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 wnc1 0 colsar_wires2

* ---------------------------------------------------------------- 2: reset without CDAC1

vdd2   vdd2i 0     {vdd}
rdd2   vdd2i vdd2  1
vcm2   vcm2i 0     0.75
rcm2   vcm2i vcm2  500
xib2   ib2   vdd2  0     ibsrc
xlev2  hi2   lo2   vdd2  0     levels
xdrv2  hi2   rst2  rstb2 pd2   pdb2  vdd2  0  drive
iout2  0     out2  dc 0 ac 1
isum2  0     sum2  dc 0 ac 0
xdut2  sum2  out2  vcm2  ib2   rst2  rstb2 pd2  pdb2  vdd2  0  resamp

* CDAC2 tracks out, its top plate held by its own VCM source so that the
* stimulus stays off the load
xcd2_2 out2  vref2 ref2  top2  hi2   lo2   hi2   lo2   hi2   lo2
+      hi2   hi2   hi2   hi2   hi2   hi2   lo2   lo2   lo2   lo2   lo2   lo2   vdd2  0  cdac2
vrf2   ref2i 0     0.75
rrf2   ref2i ref2  500
vrr2   vrr2i 0     1.0
rrr2   vrr2i vref2 20

* wiring between the blocks; runs whose nets this copy lacks hang on wnc2
xw1_2  wnc2 wnc2 wnc2 sum2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2
+      wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 0 colsar_wires1
xw2_2  out2 top2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2
+      wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 wnc2 0 colsar_wires2

* ---------------------------------------------------------------- 3: amplification

vdd3   vdd3i 0     {vdd}
rdd3   vdd3i vdd3  1
vcm3   vcm3i 0     0.75
rcm3   vcm3i vcm3  500
xib3   ib3   vdd3  0     ibsrc
xlev3  hi3   lo3   vdd3  0     levels
xdrv3  lo3   rst3  rstb3 pd3   pdb3  vdd3  0  drive
iout3  0     out3  dc 0 ac 1
isum3  0     sum3  dc 0 ac 0
xdut3  sum3  out3  vcm3  ib3   rst3  rstb3 pd3  pdb3  vdd3  0  resamp

* CDAC1 holds stage-1 code 16 with both half-units on vref, top plates on
* the summing node, C_h off
xcd1_3 vin3  vref3 top3  ref3  sum3  lo3   hi3   hi3   lo3   lo3   hi3
+      lo3   hi3   hi3   hi3   hi3   lo3   lo3   lo3   hi3   hi3   hi3   hi3   lo3   lo3   vdd3  0  cdac1
xc1_3  top3  ref3  lo3   c1p3  c1n3  vdd3  0     comp1
vvin3  vin3  0     0.5

xcd2_3 out3  vref3 ref3  top23 hi3   lo3   hi3   lo3   hi3   lo3
+      hi3   hi3   hi3   hi3   hi3   hi3   lo3   lo3   lo3   lo3   lo3   lo3   vdd3  0  cdac2
vrf3   ref3i 0     0.75
rrf3   ref3i ref3  500
vrr3   vrr3i 0     1.0
rrr3   vrr3i vref3 20

* wiring between the blocks; runs whose nets this copy lacks hang on wnc3
xw1_3  vin3 top3 ref3 sum3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3
+      wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 0 colsar_wires1
xw2_3  out3 top23 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3
+      wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 wnc3 0 colsar_wires2

* The reset switch is open, so the summing node gets its DC level from out
* through an inductor that is open above 1 Hz. The reset level is kept.
lfb3   out3  sum3  1e15

* ---------------------------------------------------------------- analysis

.control
save v(sum1) v(out1) v(sum2) v(out2) v(sum3) v(out3)

* current into out, then into sum
ac dec 50 10 3e9
set drive_out = $curplot
foreach cfg 1 2 3
  alter iout$cfg acmag=0
  alter isum$cfg acmag=1
end
ac dec 50 10 3e9
let f = real(frequency)
let n = length(f)

foreach cfg 1 2 3
  let z11 = {$drive_out}.v(out$cfg)
  let z21 = {$drive_out}.v(sum$cfg)
  let z12 = v(out$cfg)
  let z22 = v(sum$cfg)
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det

  * return ratio and open-loop gain of the OTA
  let t = -y21*(y12 - y21)/(y11*y22 - y21*y21)
  let a = (y12 - y21)/(y11 + y21)
  let mag = db(t)
  let ph = 180/pi*cph(t)

  * every 0 dB crossing counts, the worst margin is reported
  let found = 0
  let pm = 1000
  let fc = 0
  let i = 1
  while i < n
    if ((mag[i-1] >= 0) & (mag[i] < 0)) | ((mag[i-1] < 0) & (mag[i] >= 0))
      let x = mag[i-1]/(mag[i-1] - mag[i])
      let margin = 180 + ph[i-1] + x*(ph[i] - ph[i-1])
      if margin < pm
        let pm = margin
        let fc = 10^(log10(f[i-1]) + x*(log10(f[i]) - log10(f[i-1])))
      end
      let found = found + 1
    end
    let i = i + 1
  end

  * a loop with no crossing or a negative DC return ratio prints nothing
  let a0 = db(a[0])
  let t0 = real(t[0])
  echo "configuration $cfg: $&found crossing(s)"
  if (found > 0) & (t0 > 0)
    let ugf = fc/1e6
    echo "a0_db = $&a0"
    echo "ugf_mhz = $&ugf"
    echo "pm_deg = $&pm"
  end
end
.endc

.end
