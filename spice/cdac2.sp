* ------------------------------------------------------------------------------
* cdac2.sp  --  stage-2 capacitor DAC
* ------------------------------------------------------------------------------

.subckt cdac2 vin2 vref vcm top smp smp_b tsw tsw_b fixpb fixn
+   dpb5 dpb4 dpb3 dpb2 dpb1 dpb0 dn5 dn4 dn3 dn2 dn1 dn0 vdd vss

* ------------------------------------------------------------ array
* 1.2 x 1.2 um units, top plate (c0) on top

* fixed, 64 units
xcf_01 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_02 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_03 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_04 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_05 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_06 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_07 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_08 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_09 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_10 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_11 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_12 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_13 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_14 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_15 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_16 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_17 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_18 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_19 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_20 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_21 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_22 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_23 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_24 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_25 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_26 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_27 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_28 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_29 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_30 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_31 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_32 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_33 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_34 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_35 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_36 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_37 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_38 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_39 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_40 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_41 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_42 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_43 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_44 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_45 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_46 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_47 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_48 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_49 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_50 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_51 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_52 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_53 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_54 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_55 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_56 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_57 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_58 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_59 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_60 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_61 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_62 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_63 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xcf_64 top bf sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* bit 5, 32 units
xc5_01 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_02 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_03 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_04 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_05 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_06 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_07 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_08 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_09 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_10 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_11 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_12 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_13 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_14 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_15 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_16 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_17 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_18 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_19 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_20 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_21 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_22 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_23 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_24 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_25 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_26 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_27 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_28 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_29 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_30 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_31 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc5_32 top b5 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* bit 4, 16 units
xc4_01 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_02 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_03 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_04 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_05 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_06 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_07 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_08 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_09 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_10 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_11 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_12 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_13 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_14 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_15 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc4_16 top b4 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* bit 3, 8 units
xc3_01 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_02 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_03 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_04 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_05 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_06 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_07 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc3_08 top b3 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* bit 2, 4 units
xc2_01 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2_02 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2_03 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc2_04 top b2 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* bit 1, 2 units
xc1_01 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xc1_02 top b1 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* bit 0, 1 unit
xc0_01 top b0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* dummy, 1 unit
xcd_01 top bd sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* ------------------------------------------------------------ input gates
* NMOS on smp, LVT PMOS on smp_b in the switched well. Widths follow the
* group, 0.25 um a unit, 0.42 um at least.

xinf  bf   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=16.0  l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 64 units
xipf  bf   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=16.0  l=0.35  ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 64 units
xin5  b5   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=8.0   l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 32 units
xip5  b5   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=8.0   l=0.35  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 32 units
xin4  b4   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=4.0   l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 16 units
xip4  b4   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=4.0   l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 16 units
xin3  b3   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=2.0   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 8 units
xip3  b3   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=2.0   l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 8 units
xin2  b2   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 4 units
xip2  b2   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=1.0   l=0.35  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 4 units
xin1  b1   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ 2 units
xip1  b1   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=0.5   l=0.35  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ 2 units
xin0  b0   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xip0  b0   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xind  bd   smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xipd  bd   smp_b  vin2 well  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width

* ------------------------------------------------------------ input gate well
* The shared well follows vin2 while tracking and sits at vdd otherwise, so
* that no drain junction forward-biases with a plate on vref or vss.

xwu   well smp    vdd  vdd   sky130_fd_pr__pfet_01v8     w=2.0   l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long, for low leakage while tracking
xwn   well smp    vin2 vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ moves only the well charge
xwp   well smp_b  vin2 well  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ standard Vt, low leakage at vdd

* ------------------------------------------------------------ reference switches
* PMOS to vref (well on vref), NMOS to vss. The fixed group only goes to
* vref and the dummy only to vss. Comparator 2's kickback reaches ground
* through these switches while the held reference side sees its capacitors
* tied to vss, so a weak PMOS gave a code-dependent offset (design notes,
* section 4.8). Each PMOS is 0.25 um a unit, which holds the offset within
* 0.4 mV over the trial codes at every corner.

xrpf  bf   fixpb  vref vref  sky130_fd_pr__pfet_01v8     w=16.0  l=0.15  ad=4.64  as=4.64  pd=32.58 ps=32.58 $ 64 units, 0.25 um a unit
xrp5  b5   dpb5   vref vref  sky130_fd_pr__pfet_01v8     w=8.0   l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 32 units, 0.25 um a unit
xrn5  b5   dn5    vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xrp4  b4   dpb4   vref vref  sky130_fd_pr__pfet_01v8     w=4.0   l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 16 units, 0.25 um a unit
xrn4  b4   dn4    vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xrp3  b3   dpb3   vref vref  sky130_fd_pr__pfet_01v8     w=2.0   l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 8 units, 0.25 um a unit
xrn3  b3   dn3    vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xrp2  b2   dpb2   vref vref  sky130_fd_pr__pfet_01v8     w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 4 units, 0.25 um a unit
xrn2  b2   dn2    vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xrp1  b1   dpb1   vref vref  sky130_fd_pr__pfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ 2 units, 0.25 um a unit
xrn1  b1   dn1    vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xrp0  b0   dpb0   vref vref  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xrn0  b0   dn0    vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width
xrnd  bd   fixn   vss  vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum width

* ------------------------------------------------------------ top switch
* LVT NMOS conducts at 0.75 V; the PMOS, well on vdd, cancels feedthrough.

xtn   top  tsw    vcm  vss   sky130_fd_pr__nfet_01v8_lvt w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 25 kOhm at ss_cold, small injection
xtp   top  tsw_b  vcm  vdd   sky130_fd_pr__pfet_01v8     w=1.0   l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ overlap as the NMOS

.ends cdac2
