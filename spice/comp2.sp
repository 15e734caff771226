* ------------------------------------------------------------------------------
* comp2.sp  --  comparator 2, StrongARM and NAND SR latch
* ------------------------------------------------------------------------------

.subckt comp2 inp inn clk outp outn vdd vss

* The core is that of comparator 1 with half the pair area and a tail
* twice as wide. The kickback through the CDAC2 switch resistance then
* moves the offset by 1.9 uV per ohm at tt, as in comparator 1, and a
* decision still takes about 7 ns at ss_cold.
*
* lp falls when inp is above inn, so sp falls and sets outp. The latch nodes
* reach the NAND latch through two inverters each. With the NAND gates on lp
* and ln directly, their load depended on the held state and gave 0.6 mV of
* hysteresis.
*
* Every PMOS with the supply across it has L = 0.25 um or more. At 0.15 um
* the kit PMOS leaks about 50 nA/um at ff, 85 C.

* ---------------------------------------------------------------- input pair and tail
xtail  tail  clk   vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=1     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ slow tail, low kickback current
xinp   dp    inp   tail  vss  sky130_fd_pr__nfet_01v8     w=12    l=0.75  ad=3.48  as=3.48  pd=24.58  ps=24.58  $ sigma(dVt) 1.7 mV across the pair
xinn   dn    ref   tail  vss  sky130_fd_pr__nfet_01v8     w=12    l=0.75  ad=3.48  as=3.48  pd=24.58  ps=24.58  $ sigma(dVt) 1.7 mV across the pair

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

* ---------------------------------------------------------------- reference hold
* inn is sampled onto a copy of the CDAC2 array while clk is low and held
* while clk is high, so both gates float on matched capacitance and the
* kickback is common mode. Driven from the vcm pin (500 Ohm), the inn gate
* recovered during the decision while the inp gate did not, which gave 12
* to 25 mV of systematic offset. The switch opens before the tail turns on.
* It is an LVT device because a regular PMOS at ss, -20 C has a threshold of
* 0.9 V against 0.75 V of drive and left the held level up to 1 mV off after
* each decision. It never has the supply across it.

xhs    ref   clk   inn   inn  sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 31 kOhm at ss_cold, 15 ns on the hold

* hold capacitor, 128 units of 1.14 x 1.13 um
* The drawn array adds about 35 fF of top-plate wiring on ref, and with
* full CDAC2 units this moved the extracted offset by -1.8 mV at tt and
* -3.2 mV at ff_hot. Each unit is 0.28 fF below a CDAC2 unit at the low MIM
* corner (0.34 fF at tt), so the units and their wiring hold the capacitance
* of the CDAC2 array where it is smallest, at ff_hot.
xh1    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh2    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh3    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh4    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh5    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh6    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh7    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh8    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh9    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh10   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh11   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh12   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh13   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh14   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh15   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh16   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh17   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh18   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh19   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh20   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh21   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh22   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh23   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh24   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh25   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh26   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh27   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh28   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh29   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh30   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh31   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh32   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh33   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh34   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh35   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh36   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh37   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh38   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh39   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh40   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh41   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh42   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh43   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh44   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh45   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh46   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh47   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh48   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh49   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh50   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh51   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh52   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh53   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh54   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh55   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh56   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh57   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh58   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh59   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh60   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh61   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh62   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh63   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh64   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh65   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh66   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh67   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh68   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh69   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh70   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh71   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh72   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh73   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh74   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh75   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh76   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh77   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh78   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh79   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh80   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh81   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh82   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh83   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh84   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh85   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh86   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh87   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh88   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh89   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh90   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh91   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh92   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh93   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh94   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh95   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh96   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh97   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh98   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh99   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh100  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh101  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh102  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh103  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh104  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh105  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh106  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh107  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh108  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh109  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh110  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh111  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh112  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh113  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh114  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh115  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh116  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh117  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh118  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh119  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh120  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh121  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh122  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh123  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh124  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh125  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh126  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh127  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring
xh128  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.13 $ CDAC2 unit less its wiring

.ends comp2
