* stage 2 threshold offset
* ------------------------------------------------------------------------------
* s2off.sp  --  stage-2 trip point behind the real CDAC2
* ------------------------------------------------------------------------------

.include ../spice/cdac2.sp
.include ../spice/comp2.sp
.include ../spice/colsar_wires.sp

.param vamp = 0.75
.param b5 = 0  b4 = 0  b3 = 0  b2 = 0  b1 = 0  b0 = 1

* One stage-2 decision at a trial code with the sequencer's edges: top
* switch opens, sampling gates open half a clock later, the fixed units and
* the trial code close on the next edge, and the strobe takes the low half
* of the next clock. The trip point is searched at the lowest and the
* highest trial code, where the fewest and the most units reach vref through
* the PMOS switches.
.param tedge  = 100p
.param thalf  = 31.25n
.param topen  = 150n
.param tgate  = {topen + thalf}
.param tcode  = {tgate + thalf}
.param tstrb  = {tcode + 2*thalf}
.param tstop  = {tstrb + thalf}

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

* Residue amplifier output in amplification, estimate of its closed-loop
* output impedance at the sampling edge.
vamp_s   amp_src   0       {vamp}
ramp     amp_src   amp     1k

* ---------------------------------------------------------------- control levels

vsmp     smp2      0       pwl(0 {vdd} {tgate} {vdd} {tgate+tedge} 0)
vtsw     tsw2      0       pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)
vfix     fix2      0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd})
vdp5     dp2_5     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b5})
vdp4     dp2_4     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b4})
vdp3     dp2_3     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b3})
vdp2     dp2_2     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b2})
vdp1     dp2_1     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b1})
vdp0     dp2_0     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b0})
vdn5     dn2_5     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b5)})
vdn4     dn2_4     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b4)})
vdn3     dn2_3     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b3)})
vdn2     dn2_2     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b2)})
vdn1     dn2_1     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b1)})
vdn0     dn2_0     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b0)})
vclk     c2clk     0       pwl(0 0 {tstrb} 0 {tstrb+tedge} {vdd}
+                              {tstrb+thalf} {vdd} {tstrb+thalf+tedge} 0)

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

xcomp2   top2 vcm c2clk_g c2_p c2_n vdda vss comp2

* wiring between the blocks, as in colsar_ana; the amplifier's controls are static here
xwires2  amp top2 c2 c2_p c2clk_g dn2_g0 dn2_g1 dn2_g2 dn2_g3 dn2_g4 dn2_g5
+        dpb2_0 dpb2_1 dpb2_2 dpb2_3 dpb2_4 dpb2_5 fix2_n fix2_pb vss vss vss vss smp2_g smp2_gb
+        tsw2_g tsw2_gb vss colsar_wires2

xld_p    c2_p  vss vss vddd vddd c2       sky130_fd_sc_hd__buf_1

.save v(c2_p) v(c2_n) v(vref) v(vdda)
.tran 200p {tstop}

* ---------------------------------------------------------------- search
* Each trial is a fresh transient with one strobe, as in c1off. The trip point
* is the amplifier output at which comparator 2 changes its decision, and the
* offset is its distance from the ideal level of the trial, (64 + trial)/128
* of vref. Twelve halvings of the 60 mV range leave 15 uV. The 200 ps maximum step
* moves the offset by at most 40 uV from 50 ps (design notes, section 2.6).

.control
  setplot const
  let tdecide = 305.75n
  let ncode   = 0
  while ncode < 2

    * trial 000001 (level 65/128), then trial 111111 (level 127/128)
    if ncode eq 0
      alterparam b5 = 0
      alterparam b4 = 0
      alterparam b3 = 0
      alterparam b2 = 0
      alterparam b1 = 0
      let level = 65/128
    else
      alterparam b5 = 1
      alterparam b4 = 1
      alterparam b3 = 1
      alterparam b2 = 1
      alterparam b1 = 1
      let level = 127/128
    end
    let lo_v   = level - 0.03
    let hi_v   = level + 0.03
    let bad    = 0
    let vref_m = 0
    let k      = 0
    while k < 14

      * next trial
      if k eq 0
        let trial = lo_v
      else
        if k eq 1
          let trial = hi_v
        else
          let trial = (lo_v + hi_v) / 2
        end
      end
      alterparam vamp = $&trial
      reset
      run

      * read the trial
      let ovec = v(c2_p) - v(c2_n)
      let vout = 0
      let vsup = 0
      let vrf  = 0
      meas tran vout find ovec    at=$&tdecide > /dev/null
      meas tran vsup find v(vdda) at=$&tdecide > /dev/null
      meas tran vrf  find v(vref) at=$&tdecide > /dev/null
      set vout_s = $&vout
      set vsup_s = $&vsup
      set vrf_s  = $&vrf
      setplot const
      destroy all
      let vout = $vout_s
      let vsup = $vsup_s
      let vref_m = $vrf_s

      * checks
      if vsup lt 1
        let bad = 1
      end
      if abs(vout) lt vsup/2
        let bad = 1
      end

      * bracket, trial level above the input while the input is low
      if k eq 0
        if vout lt 0
          let bad = 1
        end
      else
        if k eq 1
          if vout gt 0
            let bad = 1
          end
        else
          if vout gt 0
            let lo_v = trial
          else
            let hi_v = trial
          end
        end
      end
      let k = k + 1
    end

    * result
    let offset = ((lo_v + hi_v) / 2 - level * vref_m) * 1e3
    if bad eq 0
      if ncode eq 0
        echo offset_low_mv = $&offset
      else
        echo offset_high_mv = $&offset
      end
    else
      echo search $&ncode failed, no offset printed
    end
    let ncode = ncode + 1
  end
.endc

.end
