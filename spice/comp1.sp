* ------------------------------------------------------------------------------
* comp1.sp  --  comparator 1, StrongARM and NAND SR latch
* ------------------------------------------------------------------------------

.subckt comp1 inp inn clk outp outn vdd vss

* The tail is kept weak, so the pair integrates for a few nanoseconds
* before the latch fires and its gate charge flows slowly. The inp side
* sees the CDAC1 bottom-plate switches in series with the top plates and
* C_h has no such resistance, so a fast kickback current turns into
* offset. An 8/0.15 um tail moved the offset by 33 uV per ohm of that
* resistance at tt, this one moves it by 1.9 uV per ohm.
*
* lp falls when inp is above inn, so sp falls and sets outp. The latch nodes
* reach the NAND latch through two inverters each. With the NAND gates on lp
* and ln directly, their load depended on the held state and gave 0.6 mV of
* hysteresis.
*
* Every PMOS with the supply across it has L = 0.25 um or more. At 0.15 um
* the kit PMOS leaks about 50 nA/um at ff, 85 C.

* ---------------------------------------------------------------- input pair and tail
xtail  tail  clk   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=1     ad=0.145 as=0.145 pd=1.58   ps=1.58   $ slow tail, low kickback current
xinp   dp    inp   tail  vss  sky130_fd_pr__nfet_01v8     w=24    l=0.75  ad=6.96  as=6.96  pd=48.58  ps=48.58  $ sigma(dVt) 1.2 mV across the pair
xinn   dn    inn   tail  vss  sky130_fd_pr__nfet_01v8     w=24    l=0.75  ad=6.96  as=6.96  pd=48.58  ps=48.58  $ sigma(dVt) 1.2 mV across the pair

* ---------------------------------------------------------------- regenerative latch
xlnp   lp    ln    dp    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ regeneration, small beside the pair
xlnn   ln    lp    dn    vss  sky130_fd_pr__nfet_01v8     w=4     l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ regeneration, small beside the pair
xlpp   lp    ln    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ regeneration, small beside the pair
xlpn   ln    lp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ regeneration, small beside the pair

* ---------------------------------------------------------------- precharge
xrlp   lp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ precharges in 2 ns, light on clk
xrln   ln    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ precharges in 2 ns, light on clk
xrdp   dp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ clears the pair drains
xrdn   dn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ clears the pair drains
xrtl   tail  clk   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.25  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ holds the tail at vdd between strobes, so each starts alike

* ---------------------------------------------------------------- isolation inverters
xbpp   bp    lp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.25  ad=0.244 as=0.244 pd=2.26   ps=2.26   $ least load on lp
xbpn   bp    lp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ least load on lp
xbnp   bn    ln    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.25  ad=0.244 as=0.244 pd=2.26   ps=2.26   $ least load on ln
xbnn   bn    ln    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ least load on ln
xspp   sp    bp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.25  ad=0.244 as=0.244 pd=2.26   ps=2.26   $ drives one NAND input
xspn   sp    bp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ drives one NAND input
xsnp   sn    bn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.25  ad=0.244 as=0.244 pd=2.26   ps=2.26   $ drives one NAND input
xsnn   sn    bn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42   ps=1.42   $ drives one NAND input

* ---------------------------------------------------------------- NAND SR latch
xop1   outp  sp    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drives one hd cell input
xop2   outp  outn  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drives one hd cell input
xop3   outp  sp    np    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series pair, matches the pull-up
xop4   np    outn  vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series pair, matches the pull-up
xon1   outn  sn    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drives one hd cell input
xon2   outn  outp  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.25  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drives one hd cell input
xon3   outn  sn    nn    vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series pair, matches the pull-up
xon4   nn    outp  vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ series pair, matches the pull-up

.ends comp1
