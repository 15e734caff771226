* comparator 1 offset testbench
* ------------------------------------------------------------------------------
* c1off.sp  --  comparator 1 input offset by binary search
* ------------------------------------------------------------------------------

.include ../spice/comp1.sp

.param step   = 0
.param vcm    = 0.75
.param vbase  = 0.5

* ---------------------------------------------------------------- supply

vdd      vdd_src  0        {vdd}
rdd      vdd_src  vdd      1
vss      vss      0        0

* ---------------------------------------------------------------- sampling
* Both nodes are set from one node, as from the summing node in reset.
* The operating point starts them at vcm, and the switches open at 20 ns.

vsum     sum_src  0        {vcm}
rsum     sum_src  sum      1k                                  $ OTA output in reset, estimate

vsmp     smp_in   0        pwl(0 {vdd} 20n {vdd} 21n 0)
xsmpb    smp_in   vss vss vdd vdd  smp    sky130_fd_sc_hd__buf_2
xsmpi    smp_in   vss vss vdd vdd  smp_b  sky130_fd_sc_hd__inv_2

xswtn    inp      smp      sum  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.5 kOhm at ss_cold
xswtp    inp      smp_b    sum  sum  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps at tt and ff, well at source
xswrn    inn      smp      sum  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the top-plate switch
xswrp    inn      smp_b    sum  sum  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the top-plate switch

* ---------------------------------------------------------------- CDAC1 top plate

vbot     bot_src  0        pwl(0 {vbase} 30n {vbase} 31n {vbase+step})
rbot     bot_src  bot      200                                 $ reference switches and pin, estimate

xtop1    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop2    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop3    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop4    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop5    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop6    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop7    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop8    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop9    inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop10   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop11   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop12   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop13   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop14   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop15   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop16   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop17   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop18   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop19   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop20   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop21   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop22   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop23   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop24   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop25   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop26   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop27   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop28   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop29   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop30   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop31   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtop32   inp      bot      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
ctop     inp      vss      0.23p                               $ top-plate parasitics, estimate

* ---------------------------------------------------------------- C_h

xref1    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref2    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref3    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref4    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref5    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref6    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref7    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref8    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref9    inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref10   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref11   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref12   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref13   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref14   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref15   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref16   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref17   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref18   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref19   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref20   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref21   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref22   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref23   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref24   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref25   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref26   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref27   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref28   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref29   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref30   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref31   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xref32   inn      vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
cref     inn      vss      0.15p                               $ C_h routing, estimate

* ---------------------------------------------------------------- strobe and load

vclk     clk_in   0        pulse(0 {vdd} 40n 1n 1n 30n 62.5n)
xclk     clk_in   vss vss vdd vdd  clk    sky130_fd_sc_hd__buf_4

xdut     inp inn clk outp outn vdd vss  comp1

xldp     outp     vss vss vdd vdd  outp_l sky130_fd_sc_hd__inv_1
xldn     outn     vss vss vdd vdd  outn_l sky130_fd_sc_hd__inv_1

.save v(inp) v(inn) v(outp) v(outn) v(vdd)
.tran 50p 71n

* ---------------------------------------------------------------- search
* Each trial is a fresh transient with one strobe, read at the end of the
* strobe. The offset is the top-plate differential just before the strobe
* at the trip point, so the capacitive divider and the switch injection
* need no correction. The first two trials check that the range brackets
* the trip point. A measure that fails keeps its preset value, which marks
* the run bad, and then no offset is printed. The time step must stay at
* 50 ps or finer, because with a 0.5 ns step decisions within 0.5 mV of the
* trip point came out wrong.

.control
  * search range, bottom-plate volts
  setplot const
  let smax     = 0.24
  let lo_step  = -smax
  let hi_step  = smax
  let lo_diff  = 0
  let hi_diff  = 0
  let bad      = 0
  let k        = 0
  while k < 18

    * next trial
    if k eq 0
      let trial = hi_step
    else
      if k eq 1
        let trial = lo_step
      else
        let trial = (lo_step + hi_step) / 2
      end
    end
    alterparam step = $&trial
    reset
    run

    * read the trial
    let dvec   = v(inp) - v(inn)
    let ovec   = v(outp) - v(outn)
    let vdiff  = 1e3
    let vout   = 0
    let vsup   = 0
    meas tran vdiff find dvec   at=40n   > /dev/null
    meas tran vout  find ovec   at=70.5n > /dev/null
    meas tran vsup  find v(vdd) at=70.5n > /dev/null
    set vdiff_s = $&vdiff
    set vout_s  = $&vout
    set vsup_s  = $&vsup
    setplot const
    destroy all
    let vdiff  = $vdiff_s
    let vout   = $vout_s
    let vsup   = $vsup_s

    * sanity checks
    if abs(vdiff) gt 1
      let bad = 1
    end
    if vsup lt 1
      let bad = 1
    end
    if abs(vout) lt vsup/2
      let bad = 1
    end

    * bracket
    if k eq 0
      if vout lt 0
        let bad = 1
      end
      let hi_diff = vdiff
    else
      if k eq 1
        if vout gt 0
          let bad = 1
        end
        let lo_diff = vdiff
      else
        if vout gt 0
          let hi_step = trial
          let hi_diff = vdiff
        else
          let lo_step = trial
          let lo_diff = vdiff
        end
      end
    end
    let k = k + 1
  end

  * result
  if bad eq 0
    let offset = (hi_diff + lo_diff) / 2 * 1e3
    echo offset_mv = $&offset
  else
    echo search failed, no offset printed
  end
.endc

.end
