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

* hold capacitor, 128 CDAC2 units
xh1    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh2    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh3    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh4    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh5    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh6    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh7    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh8    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh9    ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh10   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh11   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh12   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh13   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh14   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh15   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh16   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh17   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh18   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh19   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh20   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh21   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh22   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh23   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh24   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh25   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh26   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh27   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh28   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh29   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh30   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh31   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh32   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh33   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh34   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh35   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh36   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh37   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh38   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh39   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh40   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh41   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh42   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh43   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh44   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh45   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh46   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh47   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh48   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh49   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh50   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh51   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh52   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh53   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh54   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh55   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh56   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh57   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh58   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh59   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh60   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh61   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh62   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh63   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh64   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh65   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh66   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh67   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh68   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh69   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh70   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh71   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh72   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh73   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh74   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh75   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh76   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh77   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh78   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh79   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh80   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh81   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh82   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh83   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh84   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh85   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh86   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh87   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh88   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh89   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh90   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh91   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh92   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh93   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh94   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh95   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh96   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh97   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh98   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh99   ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh100  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh101  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh102  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh103  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh104  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh105  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh106  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh107  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh108  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh109  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh110  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh111  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh112  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh113  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh114  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh115  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh116  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh117  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh118  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh119  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh120  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh121  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh122  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh123  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh124  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh125  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh126  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh127  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners
xh128  ref   vss   sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ CDAC2 unit, tracks its corners

.ends comp2
