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

* CDAC1 bottom plates track VIN through their TG and the CDS source
xtop1  sum1  bot1  hi1   0     cdac1top
xvn1   bot1  hi1   vin1  0     sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input path under 5 kOhm
xvp1   bot1  lo1   vin1  vin1  sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ well on the signal side
cvin1  vin1  0     0.5p
rvin1  vin1  vsrc1 10k
vvin1  vsrc1 0     0.5

* C_h sampled from the summing node. Its groups reach their rails through
* copies of the reference switches, about 0.6 kOhm in series in all.
xch1   hrf1  hbt1  sky130_fd_pr__cap_mim_m3_1 W=28.98 L=28.98
xhbt1  hbt1  hi1   0     0     sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.6 kOhm at tt
xhsw1  hrf1  hi1   sum1  0     sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the top switch

* wire estimates
csum1  sum1  0     20f
cout1  out1  0     30f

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

* CDAC2 top plate held by its own VCM source, so the stimulus stays off the load
xcd2   out2  ref2  hi2   lo2   0     cdac2load
vrf2   ref2i 0     0.75
rrf2   ref2i ref2  500

* wire estimates
csum2  sum2  0     20f
cout2  out2  0     30f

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

* CDAC1 bottom plates on VSS through their reference switch
xtop3  sum3  bot3  hi3   0     cdac1top
xvn3   bot3  hi3   0     0     sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 kOhm at tt

xcd3   out3  ref3  hi3   lo3   0     cdac2load
vrf3   ref3i 0     0.75
rrf3   ref3i ref3  500

* The reset switch is open, so the summing node gets its DC level from out
* through an inductor that is open above 1 Hz. The reset level is kept.
lfb3   out3  sum3  1e15

* wire estimates
csum3  sum3  0     20f
cout3  out3  0     30f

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
