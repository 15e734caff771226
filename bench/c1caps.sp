* CDAC1 group weights at the top plates, switched through the stage-1 drivers
* ------------------------------------------------------------------------------
* c1caps.sp  --  CDAC1 group weights by transient, top-plate capacitance by AC
* ------------------------------------------------------------------------------

.include ../spice/cdac1.sp
.include ../spice/comp1.sp
.include ../spice/colsar_wires.sp

* One frame a group, in the order 4, 3, 2, 1, 0, a, b. Each frame tracks,
* opens the top and C_h switches and then the input gates with the
* sequencer's edges, and puts every group on vss. The group under test then
* goes to vref and back, through its own inverter and buffer, and its weight
* is the step of top minus ref over vref at the array. The input level of
* each frame puts the top plates half a step below 0.75 V, so that they
* swing about their converting level.
.param tedge  = 100p
.param thalf  = 31.25n
.param ttrack = 2n
.param topen  = 200n
.param tgate  = {topen + thalf}
.param tcode  = {tgate + thalf}
.param twait  = 40n
.param tup    = {tcode + 2*twait}
.param tdown  = {tup + 2*twait}
.param tframe = 500n
.param tstop  = {7*tframe}

* input level of each frame, about a quarter of the group's weight in volts
.param vin4 = 0.25  vin3 = 0.125  vin2 = 0.0625  vin1 = 0.03125
.param vin0 = 0.015625  vina = 0.0078125  vinb = 0.0078125

* The AC run holds every group on vss and the top plates at 0.75 V through
* rtop. During the transient rtop is as weak as the simulator's own shunts.
.param code0 = 0
.param rtopv = 1e12

* ---------------------------------------------------------------- supplies and pins

vdda_s   vdda_src  0       {vdd}
rvdda    vdda_src  vdda    1
vddd_s   vddd_src  0       {vdd}
rvddd    vddd_src  vddd    1
vss      vss       0       0
vref_s   vref_src  0       dc 1.0 ac 0
rvref    vref_src  vref    20
itop     vss       top     dc 0 ac 1
rtop     top       sum     {rtopv}

* CDS stage
vin_s    vin_src   0       pwl(0 {vin4} {1*tframe-tedge} {vin4} {1*tframe} {vin3}
+                              {2*tframe-tedge} {vin3} {2*tframe} {vin2}
+                              {3*tframe-tedge} {vin2} {3*tframe} {vin1}
+                              {4*tframe-tedge} {vin1} {4*tframe} {vin0}
+                              {5*tframe-tedge} {vin0} {5*tframe} {vina}
+                              {6*tframe-tedge} {vina} {6*tframe} {vinb})
rcds     vin_src   vin     10k
ccds     vin       vss     0.5p

* Amplifier in reset, seen from the summing node, as in c1off
vsum_s   sum_src   0       0.75
rsum     sum_src   sum     3k
csum     sum       vss     0.53p

* ---------------------------------------------------------------- control levels

vsmp     smp1      0       pulse(0 {vdd} {ttrack} {tedge} {tedge} {tgate-ttrack} {tframe})
vtsw     tsw1      0       pulse(0 {vdd} {ttrack} {tedge} {tedge} {topen-ttrack} {tframe})
vhsw     hsw1      0       pulse(0 {vdd} {ttrack} {tedge} {tedge} {topen-ttrack} {tframe})
vcode    code      0       pulse({code0} 1 {tcode} {tedge} {tedge} {tframe-tcode-2*tedge} {tframe})

* Break before make: the NMOS of the group under test opens before its PMOS
* closes, and the PMOS opens before the NMOS closes again.
vwn4     wn4       0       pulse(0 1 {0*tframe+tup} {tedge} {tedge} {tdown-tup+2n} {tstop})
vwn3     wn3       0       pulse(0 1 {1*tframe+tup} {tedge} {tedge} {tdown-tup+2n} {tstop})
vwn2     wn2       0       pulse(0 1 {2*tframe+tup} {tedge} {tedge} {tdown-tup+2n} {tstop})
vwn1     wn1       0       pulse(0 1 {3*tframe+tup} {tedge} {tedge} {tdown-tup+2n} {tstop})
vwn0     wn0       0       pulse(0 1 {4*tframe+tup} {tedge} {tedge} {tdown-tup+2n} {tstop})
vwna     wn5       0       pulse(0 1 {5*tframe+tup} {tedge} {tedge} {tdown-tup+2n} {tstop})
vwnb     wn6       0       pulse(0 1 {6*tframe+tup} {tedge} {tedge} {tdown-tup+2n} {tstop})
vwp4     dp1_4     0       pulse(0 {vdd} {0*tframe+tup+2n} {tedge} {tedge} {tdown-tup-2n} {tstop})
vwp3     dp1_3     0       pulse(0 {vdd} {1*tframe+tup+2n} {tedge} {tedge} {tdown-tup-2n} {tstop})
vwp2     dp1_2     0       pulse(0 {vdd} {2*tframe+tup+2n} {tedge} {tedge} {tdown-tup-2n} {tstop})
vwp1     dp1_1     0       pulse(0 {vdd} {3*tframe+tup+2n} {tedge} {tedge} {tdown-tup-2n} {tstop})
vwp0     dp1_0     0       pulse(0 {vdd} {4*tframe+tup+2n} {tedge} {tedge} {tdown-tup-2n} {tstop})
vwpa     dp1_5     0       pulse(0 {vdd} {5*tframe+tup+2n} {tedge} {tedge} {tdown-tup-2n} {tstop})
vwpb     dp1_6     0       pulse(0 {vdd} {6*tframe+tup+2n} {tedge} {tedge} {tdown-tup-2n} {tstop})

bdn4     dn1_4     0       v = {vdd} * v(code) * (1 - v(wn4))
bdn3     dn1_3     0       v = {vdd} * v(code) * (1 - v(wn3))
bdn2     dn1_2     0       v = {vdd} * v(code) * (1 - v(wn2))
bdn1     dn1_1     0       v = {vdd} * v(code) * (1 - v(wn1))
bdn0     dn1_0     0       v = {vdd} * v(code) * (1 - v(wn0))
bdna     dn1_5     0       v = {vdd} * v(code) * (1 - v(wn5))
bdnb     dn1_6     0       v = {vdd} * v(code) * (1 - v(wn6))

* comparator 1 held in reset
vclk     c1clk     0       0

* ---------------------------------------------------------------- drivers, as in colsar_ana

xd_smp1   smp1  vss vss vddd vddd smp1_g   sky130_fd_sc_hd__buf_4
xd_smp1b  smp1  vss vss vddd vddd smp1_gb  sky130_fd_sc_hd__inv_4
xd_tsw1   tsw1  vss vss vddd vddd tsw1_g   sky130_fd_sc_hd__buf_2
xd_tsw1b  tsw1  vss vss vddd vddd tsw1_gb  sky130_fd_sc_hd__inv_2
xd_hsw1   hsw1  vss vss vddd vddd hsw1_g   sky130_fd_sc_hd__buf_2
xd_hsw1b  hsw1  vss vss vddd vddd hsw1_gb  sky130_fd_sc_hd__inv_2

xd_dp14   dp1_4 vss vss vddd vddd dpb1_4   sky130_fd_sc_hd__inv_8
xd_dp13   dp1_3 vss vss vddd vddd dpb1_3   sky130_fd_sc_hd__inv_4
xd_dp12   dp1_2 vss vss vddd vddd dpb1_2   sky130_fd_sc_hd__inv_2
xd_dp11   dp1_1 vss vss vddd vddd dpb1_1   sky130_fd_sc_hd__inv_1
xd_dp10   dp1_0 vss vss vddd vddd dpb1_0   sky130_fd_sc_hd__inv_1
xd_dp15   dp1_5 vss vss vddd vddd dpb1_5   sky130_fd_sc_hd__inv_1
xd_dp16   dp1_6 vss vss vddd vddd dpb1_6   sky130_fd_sc_hd__inv_1

xd_dn14   dn1_4 vss vss vddd vddd dn1_g4   sky130_fd_sc_hd__buf_4
xd_dn13   dn1_3 vss vss vddd vddd dn1_g3   sky130_fd_sc_hd__buf_2
xd_dn12   dn1_2 vss vss vddd vddd dn1_g2   sky130_fd_sc_hd__buf_1
xd_dn11   dn1_1 vss vss vddd vddd dn1_g1   sky130_fd_sc_hd__buf_1
xd_dn10   dn1_0 vss vss vddd vddd dn1_g0   sky130_fd_sc_hd__buf_1
xd_dn15   dn1_5 vss vss vddd vddd dn1_g5   sky130_fd_sc_hd__buf_1
xd_dn16   dn1_6 vss vss vddd vddd dn1_g6   sky130_fd_sc_hd__buf_1

xd_c1clk  c1clk vss vss vddd vddd c1clk_g  sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------- stage 1

xcdac1   vin vref top ref sum smp1_g smp1_gb tsw1_g tsw1_gb hsw1_g hsw1_gb
+        dpb1_4 dpb1_3 dpb1_2 dpb1_1 dpb1_0 dpb1_5 dpb1_6
+        dn1_g4 dn1_g3 dn1_g2 dn1_g1 dn1_g0 dn1_g5 dn1_g6 vdda vss cdac1

xcomp1   top ref c1clk_g c1_p c1_n vdda vss comp1

* wiring between the blocks, as in colsar_ana
xwires1  vin top ref sum c1 c1_p c1clk_g dn1_g0 dn1_g1 dn1_g2 dn1_g3 dn1_g4 dn1_g5 dn1_g6
+        dpb1_0 dpb1_1 dpb1_2 dpb1_3 dpb1_4 dpb1_5 dpb1_6 hsw1_g hsw1_gb smp1_g smp1_gb tsw1_g tsw1_gb
+        vss colsar_wires1

xld_p    c1_p  vss vss vddd vddd c1_pl    sky130_fd_sc_hd__inv_1
xld_n    c1_n  vss vss vddd vddd c1_nl    sky130_fd_sc_hd__inv_1

.save v(top) v(ref) v(vref) v(c1_p) v(c1_n)

* ---------------------------------------------------------------- weights
* Each group is read three times, twait before its rise, twait after it and
* twait after its fall, and the rise and the fall are 2*twait apart. A slow
* drift of the floating top plates (switch leakage) then leaves the mean
* step unchanged, and the difference of the two readings on vss shows it.
* Any reading out of range marks the run bad and no figure is printed.

.control
  * At the default tolerances the floating top plates creep by some 0.2 mV
  * after every edge, a tenth of an LSB on the smaller groups.
  option reltol=1e-6 abstol=1e-15 vntol=1e-9
  tran 0.1n 3.5u 0 1n
  let dvec  = v(top) - v(ref)
  setplot const

  * tframe, tup and twait of the frame above
  let tframe = 500n
  let tup    = 342.5n
  let twait  = 40n
  let weights = vector(7)
  let bad     = 0
  let worst_return = 0
  let n = 0
  while n < 7
    setplot tran1
    let t1 = n * tframe + tup - twait
    let t2 = t1 + 2 * twait
    let t3 = t2 + 2 * twait
    let d1 = 10
    let d2 = 10
    let d3 = 10
    let top1 = 10
    let top2 = 10
    let ref2 = 10
    let vr2 = 0
    meas tran d1   find dvec    at=$&t1 > /dev/null
    meas tran d2   find dvec    at=$&t2 > /dev/null
    meas tran d3   find dvec    at=$&t3 > /dev/null
    meas tran top1 find v(top)  at=$&t1 > /dev/null
    meas tran top2 find v(top)  at=$&t2 > /dev/null
    meas tran ref2 find v(ref)  at=$&t2 > /dev/null
    meas tran vr2  find v(vref) at=$&t2 > /dev/null
    let step = (d2 - (d1 + d3) / 2) / vr2
    let back = abs(d3 - d1) / abs(d2 - d1)
    set step_s = $&step
    set back_s = $&back
    set top1_s = $&top1
    set top2_s = $&top2
    set ref2_s = $&ref2
    set vr2_s  = $&vr2
    setplot const
    let weights[n] = $step_s
    if $back_s gt worst_return
      let worst_return = $back_s
    end

    * checks: top plates about their converting level, ref held, vref up,
    * the group back where it started
    if $top1_s lt 0.4
      let bad = 1
    end
    if $top2_s gt 1.1
      let bad = 1
    end
    if abs($ref2_s - 0.75) gt 0.05
      let bad = 1
    end
    if $vr2_s lt 0.95
      let bad = 1
    end
    if $back_s gt 1e-3
      let bad = 1
    end
    if $step_s le 0
      let bad = 1
    end
    let n = n + 1
  end

  * top-plate capacitance: 1 A at 1 MHz into the top plates, every group on vss
  alterparam code0 = 1
  alterparam rtopv = 1e9
  reset
  ac lin 1 1meg 1meg
  let zmag = abs(v(top))
  let ctop = 1e15 / (2 * pi * 1e6 * zmag)
  set ctop_s = $&ctop
  setplot const

  if bad eq 0
    let binary = weights[0] + weights[1] + weights[2] + weights[3] + weights[4]
    let err = 0
    let k = 0
    while k < 5
      let e = abs(992 * weights[k] / binary - 32 * 2^(4 - k))
      if e gt err
        let err = e
      end
      let k = k + 1
    end
    let half_a = abs(992 * weights[5] / binary - 16)
    let half_b = abs(992 * weights[6] / binary - 16)
    let w4 = weights[0]
    let w3 = weights[1]
    let w2 = weights[2]
    let w1 = weights[3]
    let w0 = weights[4]
    let wa = weights[5]
    let wb = weights[6]
    echo weight_4 = $&w4
    echo weight_3 = $&w3
    echo weight_2 = $&w2
    echo weight_1 = $&w1
    echo weight_0 = $&w0
    echo weight_a = $&wa
    echo weight_b = $&wb
    echo ctop_ff = $ctop_s
    echo err_lsb = $&err
    echo half_a_lsb = $&half_a
    echo half_b_lsb = $&half_b
    echo return_share = $&worst_return
  else
    echo c1caps: a reading was out of range, no weight printed
  end
.endc

.end
