* ------------------------------------------------------------------------------
* cdac1.sp  --  stage-1 capacitor DAC with reference array
* ------------------------------------------------------------------------------

.subckt cdac1 vin vref top ref sum smp smp_b tsw tsw_b hsw hsw_b
+   dpb4 dpb3 dpb2 dpb1 dpb0 dpba dpbb dn4 dn3 dn2 dn1 dn0 dna dnb vdd vss

* ------------------------------------------------------------ sampling array
* 4.88 x 5.0 um units, top plate (c0) on top. The top-plate m4 over each
* drawn unit adds 1.26 fF from top to its bottom plate, so each unit is
* 0.12 um narrower than 5 um and the interstage gain C_DAC1/C_f stays 8.

* bit 4, 16 units
xc4_01 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_02 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_03 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_04 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_05 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_06 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_07 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_08 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_09 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_10 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_11 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_12 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_13 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_14 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_15 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc4_16 top b4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* bit 3, 8 units
xc3_01 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc3_02 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc3_03 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc3_04 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc3_05 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc3_06 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc3_07 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc3_08 top b3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* bit 2, 4 units
xc2_01 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc2_02 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc2_03 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc2_04 top b2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* bit 1, 2 units
xc1_01 top b1 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xc1_02 top b1 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* bit 0, 1 unit
xc0_01 top b0 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* half-units A and B, two units in series
xca_1 top ma sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xca_2 ma  ba sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xcb_1 top mb sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xcb_2 mb  bb sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* ------------------------------------------------------------ reference array C_h
* A copy of the sampling array. Each group reaches its rail through a device
* equal to its own group's reference switch, so that comparator 1 sees the
* same source impedance on ref as on top. Group 4 and half-unit A sit at
* vref and the rest at vss. C_h is then split evenly between the two switch
* types, and whatever mismatch between them is left at a corner moves the
* offset by at most half of what an all-NMOS C_h would give.

* group 4, 16 units
xh4_01 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_02 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_03 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_04 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_05 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_06 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_07 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_08 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_09 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_10 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_11 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_12 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_13 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_14 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_15 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh4_16 ref hb4 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* group 3, 8 units
xh3_01 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh3_02 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh3_03 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh3_04 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh3_05 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh3_06 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh3_07 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh3_08 ref hb3 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* group 2, 4 units
xh2_01 ref hb2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh2_02 ref hb2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh2_03 ref hb2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh2_04 ref hb2 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* group 1, 2 units
xh1_01 ref hb1 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xh1_02 ref hb1 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* group 0, 1 unit
xh0_01 ref hb0 sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* half-units A and B
xha_1 ref hma sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xha_2 hma hba sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xhb_1 ref hmb sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0
xhb_2 hmb hbb sky130_fd_pr__cap_mim_m3_1 w=4.88 l=5.0

* ------------------------------------------------------------ input gates
* NMOS on smp, LVT PMOS on smp_b in the switched well. Widths follow the
* group, 0.25 um a unit, 0.42 um at least.

xin4 b4 smp   vin vss  sky130_fd_pr__nfet_01v8     w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 units
xip4 b4 smp_b vin well sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 units
xin3 b3 smp   vin vss  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 units
xip3 b3 smp_b vin well sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 units
xin2 b2 smp   vin vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 units
xip2 b2 smp_b vin well sky130_fd_pr__pfet_01v8_lvt w=1.0  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 units
xin1 b1 smp   vin vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 2 units
xip1 b1 smp_b vin well sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 2 units
xin0 b0 smp   vin vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
xip0 b0 smp_b vin well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
xina ba smp   vin vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
xipa ba smp_b vin well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
xinb bb smp   vin vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width
xipb bb smp_b vin well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum width

* ------------------------------------------------------------ input gate well
* The shared well follows vin while tracking and sits at vdd otherwise. Tied
* to vin for good, it would forward-bias a drain junction whenever a bottom
* plate is switched above vin; tied to the bottom plate, it would do the same
* with vin above a plate parked at vss.

xwu  well  smp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4.0  l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long, for low leakage into vin while tracking
xwn  well  smp   vin  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ moves only the well charge
xwp  well  smp_b vin  well sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ standard Vt, low leakage when off
xwc  well  vss   well well sky130_fd_pr__pfet_01v8     w=5.0  l=5.0  ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF well decoupling, keeps plate steps off vin

* ------------------------------------------------------------ reference switches
* PMOS to vref with its well on vref, 1 um a unit (38 kOhm a unit at ss_cold,
* 8.6 kOhm at ff_hot). Every NMOS to vss gives about 20 kOhm a unit at every
* corner, so that the kickback offset left by the PMOS spread is about equal
* and opposite at ss_cold and ff_hot. Below 16 units the NMOS is lengthened,
* since its width is already at the minimum.

xrp4 b4 dpb4 vref vref sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 16 units, 2.4 kOhm at ss_cold
xrn4 b4 dn4  vss  vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08  $ 1.1 to 1.3 kOhm
xrp3 b3 dpb3 vref vref sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 8 units
xrn3 b3 dn3  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 2.1 to 2.8 kOhm, minimum size
xrp2 b2 dpb2 vref vref sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4 units
xrn2 b2 dn2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 5.0 to 5.3 kOhm
xrp1 b1 dpb1 vref vref sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2 units
xrn1 b1 dn1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 9.9 to 10.5 kOhm
xrp0 b0 dpb0 vref vref sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1 unit
xrn0 b0 dn0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 20 kOhm
xrpa ba dpba vref vref sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ half a unit
xrna ba dna  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum size, matched in C_h
xrpb bb dpbb vref vref sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ half a unit
xrnb bb dnb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum size, matched in C_h

* ------------------------------------------------------------ C_h series devices
* Always on, each a copy of its group's reference switch

xhp4 hb4 vss  vref vref sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ as xrp4
xhn3 hb3 vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xrn3
xhn2 hb2 vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xrn2
xhn1 hb1 vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xrn1
xhn0 hb0 vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xrn0
xhpa hba vss  vref vref sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  $ as xrpa
xhnb hbb vdd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as xrnb

* ------------------------------------------------------------ top and C_h switches
* Identical pair, so that their injection lands on top and ref alike. The LVT
* NMOS conducts; the PMOS, well on vdd, mainly cancels feedthrough.

xtn top tsw   sum vss sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.8 kOhm at 0.8 V at ss_cold, injection gap under 1 mV
xtp top tsw_b sum vdd sky130_fd_pr__pfet_01v8     w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ overlap as the NMOS
xhn ref hsw   sum vss sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xtn
xhp ref hsw_b sum vdd sky130_fd_pr__pfet_01v8     w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xtp

.ends cdac1
