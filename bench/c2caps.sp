* CDAC2 group weights at the top plate
* ------------------------------------------------------------------------------
* c2caps.sp  --  CDAC2 weights and top-plate capacitance by charge steps
* ------------------------------------------------------------------------------

.include ../spice/cdac2.sp
.include ../spice/comp2.sp
.include ../spice/colsar_wires.sp

* The array samples a fixed amplifier level, the top switch opens, and on
* the code edge the fixed units go to vref and the bits to vss, as in a
* conversion. Each bit then goes to vref and back through its own drivers,
* and its weight is the top-plate step over vref. The up and down steps are
* averaged, which takes out a steady drift of the floating top plate. The
* sampled level puts the top plate half of bit 5 under vcm before the bits
* move, so that bit 5 swings it evenly about vcm. The fixed units' weight
* comes from the code step, with every bottom plate's sampled level read
* just before it. A charge of 10 fC put on and taken off the top plate at the
* end gives its whole capacitance.
.param vamp   = 0.63
.param tedge  = 100p
.param thalf  = 31.25n
.param tstep  = {2*thalf}
.param topen  = 150n
.param tgate  = {topen + thalf}
.param tfix   = {tgate + thalf}
.param t5     = {tfix + tstep}
.param t4     = {t5 + 2*tstep}
.param t3     = {t4 + 2*tstep}
.param t2     = {t3 + 2*tstep}
.param t1     = {t2 + 2*tstep}
.param t0     = {t1 + 2*tstep}
.param tq     = {t0 + 2*tstep}
.param tqlen  = 10n
.param iq     = 1u
.param tstop  = {tq + 2*tstep}

* ---------------------------------------------------------------- supplies and pins

vdda_s   vdda_src  0       {vdd}
rvdda    vdda_src  vdda    1
vddd_s   vddd_src  0       {vdd}
rvddd    vddd_src  vddd    1
vss      vss       0       0
vref_s   vref_src  0       1.0
rvref    vref_src  vref    20
vcm_s    vcm_src   0       0.75
rvcm     vcm_src   vcm     500

* residue amplifier output held at the sampled level
vamp_s   amp_src   0       {vamp}
ramp     amp_src   amp     1k

* charge step on the top plate
iq_s     0         top2    pwl(0 0 {tq} 0 {tq+tedge} {iq} {tq+tqlen} {iq} {tq+tqlen+tedge} 0
+                              {tq+tstep} 0 {tq+tstep+tedge} {-iq} {tq+tstep+tqlen} {-iq}
+                              {tq+tstep+tqlen+tedge} 0)

* ---------------------------------------------------------------- control levels

vsmp     smp2      0       pwl(0 {vdd} {tgate} {vdd} {tgate+tedge} 0)
vtsw     tsw2      0       pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)
vfix     fix2      0       pwl(0 0 {tfix} 0 {tfix+tedge} {vdd})
vdp5     dp2_5     0       pwl(0 0 {t5} 0 {t5+tedge} {vdd} {t5+tstep} {vdd} {t5+tstep+tedge} 0)
vdp4     dp2_4     0       pwl(0 0 {t4} 0 {t4+tedge} {vdd} {t4+tstep} {vdd} {t4+tstep+tedge} 0)
vdp3     dp2_3     0       pwl(0 0 {t3} 0 {t3+tedge} {vdd} {t3+tstep} {vdd} {t3+tstep+tedge} 0)
vdp2     dp2_2     0       pwl(0 0 {t2} 0 {t2+tedge} {vdd} {t2+tstep} {vdd} {t2+tstep+tedge} 0)
vdp1     dp2_1     0       pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+tstep} {vdd} {t1+tstep+tedge} 0)
vdp0     dp2_0     0       pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t0+tstep} {vdd} {t0+tstep+tedge} 0)
vdn5     dn2_5     0       pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {t5} {vdd} {t5+tedge} 0 {t5+tstep} 0
+                              {t5+tstep+tedge} {vdd})
vdn4     dn2_4     0       pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {t4} {vdd} {t4+tedge} 0 {t4+tstep} 0
+                              {t4+tstep+tedge} {vdd})
vdn3     dn2_3     0       pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {t3} {vdd} {t3+tedge} 0 {t3+tstep} 0
+                              {t3+tstep+tedge} {vdd})
vdn2     dn2_2     0       pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t2+tstep} 0
+                              {t2+tstep+tedge} {vdd})
vdn1     dn2_1     0       pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {t1} {vdd} {t1+tedge} 0 {t1+tstep} 0
+                              {t1+tstep+tedge} {vdd})
vdn0     dn2_0     0       pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {t0} {vdd} {t0+tedge} 0 {t0+tstep} 0
+                              {t0+tstep+tedge} {vdd})
vclk     c2clk     0       0

* ---------------------------------------------------------------- drivers, as in colsar_ana

xd_smp2   smp2  vss vss vddd vddd smp2_g   sky130_fd_sc_hd__buf_2
xd_smp2b  smp2  vss vss vddd vddd smp2_gb  sky130_fd_sc_hd__inv_2
xd_tsw2   tsw2  vss vss vddd vddd tsw2_g   sky130_fd_sc_hd__buf_1
xd_tsw2b  tsw2  vss vss vddd vddd tsw2_gb  sky130_fd_sc_hd__inv_1
xd_fixp   fix2  vss vss vddd vddd fix2_pb  sky130_fd_sc_hd__inv_2
xd_fixn   fix2  vss vss vddd vddd fix2_n   sky130_fd_sc_hd__buf_1

xd_dp25   dp2_5 vss vss vddd vddd dpb2_5   sky130_fd_sc_hd__inv_1
xd_dp24   dp2_4 vss vss vddd vddd dpb2_4   sky130_fd_sc_hd__inv_1
xd_dp23   dp2_3 vss vss vddd vddd dpb2_3   sky130_fd_sc_hd__inv_1
xd_dp22   dp2_2 vss vss vddd vddd dpb2_2   sky130_fd_sc_hd__inv_1
xd_dp21   dp2_1 vss vss vddd vddd dpb2_1   sky130_fd_sc_hd__inv_1
xd_dp20   dp2_0 vss vss vddd vddd dpb2_0   sky130_fd_sc_hd__inv_1

xd_dn25   dn2_5 vss vss vddd vddd dn2_g5   sky130_fd_sc_hd__buf_1
xd_dn24   dn2_4 vss vss vddd vddd dn2_g4   sky130_fd_sc_hd__buf_1
xd_dn23   dn2_3 vss vss vddd vddd dn2_g3   sky130_fd_sc_hd__buf_1
xd_dn22   dn2_2 vss vss vddd vddd dn2_g2   sky130_fd_sc_hd__buf_1
xd_dn21   dn2_1 vss vss vddd vddd dn2_g1   sky130_fd_sc_hd__buf_1
xd_dn20   dn2_0 vss vss vddd vddd dn2_g0   sky130_fd_sc_hd__buf_1

xd_c2clk  c2clk vss vss vddd vddd c2clk_g  sky130_fd_sc_hd__clkbuf_2

* ---------------------------------------------------------------- stage 2

xcdac2   amp vref vcm top2 smp2_g smp2_gb tsw2_g tsw2_gb fix2_pb fix2_n
+        dpb2_5 dpb2_4 dpb2_3 dpb2_2 dpb2_1 dpb2_0
+        dn2_g5 dn2_g4 dn2_g3 dn2_g2 dn2_g1 dn2_g0 vdda vss cdac2

* comparator 2 in reset, its hold switch on vcm
xcomp2   top2 vcm c2clk_g c2_p c2_n vdda vss comp2

* wiring between the blocks, as in colsar_ana; the amplifier's controls are static here
xwires2  amp top2 c2 c2_p c2clk_g dn2_g0 dn2_g1 dn2_g2 dn2_g3 dn2_g4 dn2_g5
+        dpb2_0 dpb2_1 dpb2_2 dpb2_3 dpb2_4 dpb2_5 fix2_n fix2_pb vss vss vss vss smp2_g smp2_gb
+        tsw2_g tsw2_gb vss colsar_wires2

.options reltol=1e-5 vntol=1e-8
.save v(top2) v(vref) v(xcdac2.bf) v(xcdac2.b5) v(xcdac2.b4) v(xcdac2.b3) v(xcdac2.b2)
+     v(xcdac2.b1) v(xcdac2.b0) v(xcdac2.bd)

* ---------------------------------------------------------------- reading
* Every level is read 1 ns before the next edge. A bit's step must lie
* within half and one and a half times its nominal share, vref must hold,
* and the top plate must stay inside 0.45 to 1.05 V, or no figure is
* printed.

.csparam tfix = {tfix}
.csparam t5 = {t5}
.csparam tstep = {tstep}
.csparam tq = {tq}
.csparam tstop = {tstop}

.control
  tran 50p $&tstop
  let ok = 1

  * code edge, with the sampled bottom-plate levels
  let at = tfix - 1n
  let va = -10
  let vrf = -10
  meas tran va find v(top2) at=$&at
  meas tran vrf find v(vref) at=$&at
  let sampled = vector(8)
  let n = 0
  foreach plate bf b5 b4 b3 b2 b1 b0 bd
    let level = -10
    meas tran level find v(xcdac2.$plate) at=$&at
    let sampled[n] = level
    if level lt 0.5
      let ok = 0
    end
    if level gt 0.75
      let ok = 0
    end
    let n = n + 1
  end
  let at = t5 - 1n
  let vb = -10
  meas tran vb find v(top2) at=$&at
  let step_code = vb - va
  if va lt 0.6
    let ok = 0
  end
  if va gt 0.9
    let ok = 0
  end
  if abs(vrf - 1) gt 0.05
    let ok = 0
  end

  * each bit up and down
  let w = vector(6)
  let k = 5
  let t_up = t5
  while k ge 0
    let low1 = -10
    let high = -10
    let low2 = -10
    let vrh = -10
    let at = t_up - 1n
    meas tran low1 find v(top2) at=$&at
    let at = t_up + tstep - 1n
    meas tran high find v(top2) at=$&at
    meas tran vrh find v(vref) at=$&at
    let at = t_up + 2 * tstep - 1n
    meas tran low2 find v(top2) at=$&at
    let step = high - (low1 + low2) / 2
    let nominal = 2^k / 128
    if step lt 0.5 * nominal * vrh
      let ok = 0
    end
    if step gt 1.5 * nominal * vrh
      let ok = 0
    end
    if abs(vrh - 1) gt 0.05
      let ok = 0
    end
    if low1 lt 0.45
      let ok = 0
    end
    if low2 lt 0.45
      let ok = 0
    end
    if high gt 1.05
      let ok = 0
    end
    let w[5 - k] = step / vrh
    let k = k - 1
    let t_up = t_up + 2 * tstep
  end

  * charge on and off the top plate
  let q0 = -10
  let q1 = -10
  let q2 = -10
  let at = tq - 1n
  meas tran q0 find v(top2) at=$&at
  let at = tq + tstep - 1n
  meas tran q1 find v(top2) at=$&at
  let at = tq + 2 * tstep - 1n
  meas tran q2 find v(top2) at=$&at
  let dq = q1 - (q0 + q2) / 2
  if dq lt 0.01
    let ok = 0
  end
  if dq gt 0.05
    let ok = 0
  end
  if q0 lt 0.45
    let ok = 0
  end
  if q2 lt 0.45
    let ok = 0
  end

  * weights over the bits, the fixed units from the code step
  let w5 = w[0]
  let w4 = w[1]
  let w3 = w[2]
  let w2 = w[3]
  let w1 = w[4]
  let w0 = w[5]
  let sum = w5 + w4 + w3 + w2 + w1 + w0

  * The dummy unit goes to vss on the code edge and is counted as one bit 0
  * unit.
  let moved = w5 * sampled[1] + w4 * sampled[2] + w3 * sampled[3] + w2 * sampled[4]
  let moved = moved + w1 * sampled[5] + w0 * sampled[6] + w0 * sampled[7]
  let wf = (step_code + moved) / (vrf - sampled[0])
  let err = 0
  let k = 0
  while k le 5
    let e = abs(63 * w[5 - k] / sum - 2^k)
    if e gt err
      let err = e
    end
    let k = k + 1
  end
  let fixed = abs(63 * wf / sum - 64)
  let ctop = 1e-14 / dq * 1e15

  if ok eq 1
    echo weight_f = $&wf
    echo weight_5 = $&w5
    echo weight_4 = $&w4
    echo weight_3 = $&w3
    echo weight_2 = $&w2
    echo weight_1 = $&w1
    echo weight_0 = $&w0
    echo ctop2_ff = $&ctop
    echo err_lsb = $&err
    echo fixed_lsb = $&fixed
  else
    echo c2caps: a level or a step is out of range, check failed, no figure printed
  end
.endc

.end
