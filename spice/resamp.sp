* ----------------------------------------------------------------------------
* resamp.sp  --  half-gain residue amplifier, folded-cascode OTA
* ----------------------------------------------------------------------------

.subckt resamp sum out vcm ibias rst rst_b pd pd_b vdd vss

* ---------------------------------------------------------------- bias

* pin switch and reference diode
xpin       ibias    pd_b     nbias    vss  sky130_fd_pr__nfet_01v8     W=6     L=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 15 mV drop at ss_cold, 10 uA
xdio0      nbias    nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two units, so each mirror unit carries 5 uA
xdio1      nbias    nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two units, so each mirror unit carries 5 uA

* pmos source bias, low-voltage cascode
xbp_src    pbias    nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit
xbp_dio    pmid     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matches one source unit
xbp_cas    pbias    pcasc    pmid     vdd  sky130_fd_pr__pfet_01v8     W=2.5   L=0.5   ad=0.725  as=0.725  pd=5.58   ps=5.58   $ cascode density, sets pmid

* pmos cascode bias
xbc_src    pcasc    nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=3     L=4     ad=0.87   as=0.87   pd=6.58   ps=6.58   $ about 2 uA, enough for a gate bias
xbc_dio    pcasc    pcasc    vdd      vdd  sky130_fd_pr__pfet_01v8     W=1     L=4     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ weak diode, 0.32 V on sources at ss_cold

* nmos cascode bias
xbn_src    nmid     pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=2.5   L=4     ad=0.725  as=0.725  pd=5.58   ps=5.58   $ about 1.6 uA, enough for a gate bias
xbn_cas    ncasc    pcasc    nmid     vdd  sky130_fd_pr__pfet_01v8     W=2.5   L=0.5   ad=0.725  as=0.725  pd=5.58   ps=5.58   $ as xbp_cas
xbn_dio    ncasc    ncasc    vss      vss  sky130_fd_pr__nfet_01v8     W=0.42  L=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak diode, 0.19 V on sinks

* ---------------------------------------------------------------- input pair and tail

xinp       fold_m   vcm      tail     vss  sky130_fd_pr__nfet_01v8_lvt W=45    L=0.5   ad=13.05  as=13.05  pd=90.58  ps=90.58  $ lvt for tail headroom at ss_cold, wide for gm at 50 uA
xinn       fold_o   sum      tail     vss  sky130_fd_pr__nfet_01v8_lvt W=45    L=0.5   ad=13.05  as=13.05  pd=90.58  ps=90.58  $ lvt for tail headroom at ss_cold, wide for gm at 50 uA
xtail0     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail1     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail2     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail3     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail4     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail5     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail6     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail7     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail8     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C
xtail9     tail     nbias    vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, 50 uA for the settling at ss, 85 C

* ---------------------------------------------------------------- folded cascode

* pmos sources, 30 uA a side, 5 uA in each cascode branch
xsrcm0     fold_m   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrcm1     fold_m   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrcm2     fold_m   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrcm3     fold_m   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrcm4     fold_m   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrcm5     fold_m   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrco0     fold_o   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrco1     fold_o   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrco2     fold_o   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrco3     fold_o   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrco4     fold_o   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain
xsrco5     fold_o   pbias    vdd      vdd  sky130_fd_pr__pfet_01v8     W=4     L=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA unit, L for gain

* cascodes
xpcm       mirror   pcasc    fold_m   vdd  sky130_fd_pr__pfet_01v8     W=8     L=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58  $ short L keeps the fold pole high
xpco       out      pcasc    fold_o   vdd  sky130_fd_pr__pfet_01v8     W=8     L=0.5   ad=2.32   as=2.32   pd=16.58  ps=16.58  $ short L keeps the fold pole high
xncm       mirror   ncasc    sink_m   vss  sky130_fd_pr__nfet_01v8     W=12    L=1     ad=3.48   as=3.48   pd=24.58  ps=24.58  $ gain at out = 0.5 V
xnco       out      ncasc    sink_o   vss  sky130_fd_pr__nfet_01v8     W=12    L=1     ad=3.48   as=3.48   pd=24.58  ps=24.58  $ gain at out = 0.5 V

* wide-swing mirror
xsnkm      sink_m   mirror   vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ small gate keeps the mirror pole high
xsnko      sink_o   mirror   vss      vss  sky130_fd_pr__nfet_01v8     W=4     L=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ small gate keeps the mirror pole high

* ---------------------------------------------------------------- power-down clamps

xpd_nb     nbias    pd       vss      vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, only holds a rail
xpd_nc     ncasc    pd       vss      vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, only holds a rail
xpd_mir    mirror   pd       vss      vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, only holds a rail
xpd_pb     pbias    pd_b     vdd      vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, only holds a rail
xpd_pc     pcasc    pd_b     vdd      vdd  sky130_fd_pr__pfet_01v8     W=0.42  L=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, only holds a rail

* ---------------------------------------------------------------- reset switch

* The half-size dummy on rst_b takes back the channel charge that the switch
* leaves on sum when it opens, which would otherwise appear at out as q/C_f.
xrst       sum      rst      out      vss  sky130_fd_pr__nfet_01v8_lvt W=1.68  L=0.15  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ 4.8 kOhm at 0.75 V, ss_cold
xrst_dum   sum      rst_b    sum      vss  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ half of xrst

* ---------------------------------------------------------------- capacitors

* feedback, four CDAC1 units drawn 0.6 % narrow: the extracted sum-out
* wiring (0.7 fF, 0.33 %) and the finite loop gain (0.1 to 0.4 %) left the
* residue steps 0.46 to 0.76 % short of C_DAC1 / C_f = 8 (design notes 5.10)
xcf0       sum      out      sky130_fd_pr__cap_mim_m3_1 W=4.97 L=5 $ C_f = C_DAC1 / 8 less the wiring
xcf1       sum      out      sky130_fd_pr__cap_mim_m3_1 W=4.97 L=5 $ C_f = C_DAC1 / 8 less the wiring
xcf2       sum      out      sky130_fd_pr__cap_mim_m3_1 W=4.97 L=5 $ C_f = C_DAC1 / 8 less the wiring
xcf3       sum      out      sky130_fd_pr__cap_mim_m3_1 W=4.97 L=5 $ C_f = C_DAC1 / 8 less the wiring

* Twenty-four units between out and vss narrow the noise bandwidth in
* amplification, and the 50 uA tail keeps the step settled in 469 ns at
* ss, 1.62 V, 85 C. In reset they hold the loop load that sum units gave
* before, at a lower noise gain.
xco0       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco1       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco2       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco3       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco4       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco5       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco6       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco7       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco8       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco9       vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco10      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco11      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco12      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco13      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco14      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco15      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco16      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco17      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco18      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco19      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco20      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco21      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco22      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all
xco23      vss      out      sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 1.27 pF in all

.ends resamp
