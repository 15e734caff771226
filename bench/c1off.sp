* comparator 1 offset testbench
* ------------------------------------------------------------------------------
* c1off.sp  --  comparator 1 offset behind the real CDAC1
* ------------------------------------------------------------------------------

.include ../spice/cdac1.sp
.include ../spice/comp1.sp
.include ../spice/colsar_wires.sp

.param vinput = 0.5
.param b4 = 1  b3 = 1  b2 = 1  b1 = 1  b0 = 1  ba = 1  bb = 0

* One frame from the end of tracking, with the sequencer's edges: top and C_h
* switches open, input gates open half a clock later, reference switches
* close on the next edge, and the strobe takes the low half of the next clock.
.param tedge  = 100p
.param thalf  = 31.25n
.param topen  = 2n
.param tgate  = {topen + thalf}
.param tcode  = {tgate + thalf}
.param tstrb  = {tcode + 2*thalf}
.param tstop  = {tstrb + thalf}
.param tread  = {tstop - 0.5n}

* ---------------------------------------------------------------- supplies and pins

vdda_s   vdda_src  0       {vdd}
rvdda    vdda_src  vdda    1
vddd_s   vddd_src  0       {vdd}
rvddd    vddd_src  vddd    1
vss      vss       0       0
vref_s   vref_src  0       1.0
rvref    vref_src  vref    20

* CDS stage
vin_s    vin_src   0       {vinput}
rcds     vin_src   vin     10k
ccds     vin       vss     0.5p

* Amplifier in reset, seen from the summing node: about 1/gm of the input
* pair at ss_cold, with C_f and the six sum units to ground.
vsum_s   sum_src   0       0.75
rsum     sum_src   sum     3k
csum     sum       vss     0.53p

* ---------------------------------------------------------------- control levels

vsmp     smp1      0       pwl(0 {vdd} {tgate} {vdd} {tgate+tedge} 0)
vtsw     tsw1      0       pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)
vhsw     hsw1      0       pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)

vdp4     dp1_4     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b4})
vdp3     dp1_3     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b3})
vdp2     dp1_2     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b2})
vdp1     dp1_1     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b1})
vdp0     dp1_0     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*b0})
vdpa     dp1_5     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*ba})
vdpb     dp1_6     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*bb})
vdn4     dn1_4     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b4)})
vdn3     dn1_3     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b3)})
vdn2     dn1_2     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b2)})
vdn1     dn1_1     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b1)})
vdn0     dn1_0     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-b0)})
vdna     dn1_5     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-ba)})
vdnb     dn1_6     0       pwl(0 0 {tcode} 0 {tcode+tedge} {vdd*(1-bb)})

vclk     c1clk     0       pwl(0 0 {tstrb} 0 {tstrb+tedge} {vdd}
+                              {tstrb+thalf} {vdd} {tstrb+thalf+tedge} 0)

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

.save v(top) v(ref) v(c1_p) v(c1_n) v(vdda)
.tran 200p {tstop}

* ---------------------------------------------------------------- search
* Each trial is a fresh transient with one strobe. The offset is the
* top-minus-ref differential just before the strobe at the trip point, so
* the capacitive divider and the switch injection need no correction. The
* first two trials check that the range brackets the trip point, and any
* trial that fails a check marks its search bad, so that no figure is
* printed for it. Ten halvings of the 60 mV range leave 59 uV. At a 200 ps
* maximum step the offsets lie within 40 uV of those at 50 ps, and within
* 4 uV of those at 100 ps (design notes, section 2.6).

.control
  * tstrb and tread of the frame above
  setplot const
  let tstrobe = 127n
  let tdecide = 157.75n
  let ncode   = 0
  let worst_trip = 0
  let failed  = 0
  while ncode < 2

    * trial 11111, where the switch mix of the top plates differs most from
    * that of C_h, then trial 00001 with the top plates on the NMOS
    if ncode eq 0
      alterparam b4 = 1
      alterparam b3 = 1
      alterparam b2 = 1
      alterparam b1 = 1
      alterparam b0 = 1
      let vtrip = 31.5/32
    else
      alterparam b4 = 0
      alterparam b3 = 0
      alterparam b2 = 0
      alterparam b1 = 0
      alterparam b0 = 1
      let vtrip = 1.5/32
    end
    let lo_vin  = vtrip - 0.03
    let hi_vin  = vtrip + 0.03
    let lo_diff = 0
    let hi_diff = 0
    let bad     = 0
    let k       = 0
    while k < 12

      * next trial
      if k eq 0
        let trial = lo_vin
      else
        if k eq 1
          let trial = hi_vin
        else
          let trial = (lo_vin + hi_vin) / 2
        end
      end
      alterparam vinput = $&trial
      reset
      run

      * read the trial
      let dvec  = v(top) - v(ref)
      let ovec  = v(c1_p) - v(c1_n)
      let vdiff = 1e3
      let vout  = 0
      let vsup  = 0
      meas tran vdiff find dvec    at=$&tstrobe > /dev/null
      meas tran vout  find ovec    at=$&tdecide > /dev/null
      meas tran vsup  find v(vdda) at=$&tdecide > /dev/null
      set vdiff_s = $&vdiff
      set vout_s  = $&vout
      set vsup_s  = $&vsup
      setplot const
      destroy all
      let vdiff = $vdiff_s
      let vout  = $vout_s
      let vsup  = $vsup_s

      * checks
      if abs(vdiff) gt 0.2
        let bad = 1
      end
      if vsup lt 1
        let bad = 1
      end
      if abs(vout) lt vsup/2
        let bad = 1
      end

      * bracket, top above ref while vin is below the trip point
      if k eq 0
        if vout lt 0
          let bad = 1
        end
        let lo_diff = vdiff
      else
        if k eq 1
          if vout gt 0
            let bad = 1
          end
          let hi_diff = vdiff
        else
          if vout gt 0
            let lo_vin  = trial
            let lo_diff = vdiff
          else
            let hi_vin  = trial
            let hi_diff = vdiff
          end
        end
      end
      let k = k + 1
    end

    * result, and the trip level against 32 t + 16 LSB at the input
    let offset = (lo_diff + hi_diff) / 2 * 1e3
    let trip   = ((lo_vin + hi_vin) / 2 - vtrip) * 1024
    if bad eq 0
      if ncode eq 0
        echo offset_mv = $&offset
        echo trip_lsb = $&trip
      else
        echo offset_low_mv = $&offset
        echo trip_low_lsb = $&trip
      end
      if abs(trip) gt worst_trip
        let worst_trip = abs(trip)
      end
    else
      echo search $&ncode failed, no offset printed
      let failed = 1
    end
    let ncode = ncode + 1
  end
  if failed eq 0
    echo trip_err_lsb = $&worst_trip
  end
.endc

.end
