* ------------------------------------------------------------------------------
* biaswake.sp  --  residue amplifier wake-up from power-down
* ------------------------------------------------------------------------------


* ---------------------------------------------------------------- supplies

vdda   vddai  0      {vdd}
rdda   vddai  vdda   1
vddd   vdddi  0      {vdd}
rddd   vdddi  vddd   1
vbench vbench 0      {vdd}

* ---------------------------------------------------------------- bias and vcm

* 10 uA from a pfet_01v8 mirror, ammeter at the pin
xref   nref   nref   vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for output resistance
xout   ibm    nref   vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xref
iref   nref   0      10u
vib    ibm    ibias  0

vcm    vcmi   0      0.75
rcm    vcmi   vcm    500

* ---------------------------------------------------------------- controls

* rst held high
xrst   0      0      0      vddd   vddd  rst   sky130_fd_sc_hd__inv_2
xrsb   rst    0      0      vddd   vddd  rst_b sky130_fd_sc_hd__inv_2

* pd falls at 200 ns with a 1 ns edge
vpd    pdsrc  0      pwl(0 {vdd} 200n {vdd} 201n 0)
rpd    pdsrc  pdin   50
xpd    pdin   0      0      vddd   vddd  pd    sky130_fd_sc_hd__buf_2
xpdb   pdin   0      0      vddd   vddd  pd_b  sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------- amplifier and loads

xdut   sum    out    vcm    ibias  rst   rst_b pd    pd_b  vdda  0     resamp

* CDAC2 tracking out with its top plate on vcm, one MIM for 128 units of 1.2 x 1.2 um
xcd2   top2   bot2   sky130_fd_pr__cap_mim_m3_1 W=15.12 L=15.12
xtgn   bot2   vddd   out    0      sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with xtgp 1 kOhm at tt
xtgp   bot2   0      out    out    sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ well on the signal side
xtop2  top2   vddd   vcm    0      sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 kOhm at tt

* wire estimates
cbot2  bot2   0      10f
csum   sum    0      20f
cout   out    0      30f

* ---------------------------------------------------------------- analysis

.control
save v(out) v(ibias) i(vdda) i(vib) i(vcm)
tran 0.2n 4u
let t = time
let n = length(t)
let vout = v(out)

* The amplifier's whole vdda current stands for its bias, since only the
* amplifier draws from vdda here and extraction renames its devices.
let iamp = -i(vdda)

* powered-down point, before the release
meas tran vpin_pd find v(ibias) at=150n
meas tran idd_pd  find i(vdda)  at=150n
meas tran iib_pd  find i(vib)   at=150n
meas tran icm_pd  find i(vcm)   at=150n
let pd_ua = 1e6*(abs(idd_pd) + abs(iib_pd) + abs(icm_pd))
echo "pd_ua = $&pd_ua"

* last time that out leaves 1 mV or the vdda current 2 % of its final value
let vfin = vout[n-1]
let ifin = iamp[n-1]
let i = n - 1
let bad = 0
while (i > 0) & (bad = 0)
  if (abs(vout[i] - vfin) > 1e-3) | (abs(iamp[i] - ifin) > 0.02*abs(ifin))
    let bad = 1
  else
    let i = i - 1
  end
end
let tset = t[i+1]
let settle_us = (tset - 200n)*1e6

* figures after the wake
let idd_ua = 1e6*ifin
echo "out_v = $&vfin"
echo "idd_ua = $&idd_ua"

* a wake that has not held for the last microsecond prints nothing
if (bad = 1) & (tset > 200n) & (tset < t[n-1] - 1u)
  echo "settle_us = $&settle_us"
end
.endc

.end
