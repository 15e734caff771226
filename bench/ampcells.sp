* ------------------------------------------------------------------------------
* ampcells.sp  --  bench cells around the residue amplifier
* ------------------------------------------------------------------------------

* 10 uA bias source, a pfet_01v8 mirror with real compliance
.subckt ibsrc ibias vdd vss
xref   nref  nref  vdd   vdd  sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for output resistance
xout   ibias nref  vdd   vdd  sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xref
iref   nref  vss   10u
.ends ibsrc

* static control levels from hd inverters
.subckt levels hi lo vdd vss
xhi    vss   vss   vss   vdd  vdd  hi  sky130_fd_sc_hd__inv_1
xlo    hi    vss   vss   vdd  vdd  lo  sky130_fd_sc_hd__inv_1
.ends levels

* resamp controls, rst follows set, pd low
.subckt drive set rst rst_b pd pd_b vdd vss
xrst   set   vss   vss   vdd  vdd  rst_n sky130_fd_sc_hd__inv_1
xrs2   rst_n vss   vss   vdd  vdd  rst   sky130_fd_sc_hd__inv_2
xrsb   rst   vss   vss   vdd  vdd  rst_b sky130_fd_sc_hd__inv_2
xpd    vdd   vss   vss   vdd  vdd  pd    sky130_fd_sc_hd__inv_2
xpdb   pd    vss   vss   vdd  vdd  pd_b  sky130_fd_sc_hd__inv_2
.ends drive

* CDAC2 on the amplifier output, one MIM for 128 units of 1.2 x 1.2 um
.subckt cdac2load out vcm hi lo vss
xcap   top   bot   sky130_fd_pr__cap_mim_m3_1 W=15.12 L=15.12
xtgn   bot   hi    out   vss  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ with xtgp 1 kOhm at tt
xtgp   bot   lo    out   out  sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ well on the signal side
xtop   top   hi    vcm   vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 kOhm at tt
cjb    bot   vss   10f $ wire estimate
.ends cdac2load

* CDAC1 top plates, one MIM for 32 units of 5 x 5 um, through the top switch
.subckt cdac1top sum bot hi vss
xcap   top   bot   sky130_fd_pr__cap_mim_m3_1 W=28.98 L=28.98
xtsw   top   hi    sum   vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 kOhm at tt
ctop   top   vss   230f $ top-plate wire estimate
.ends cdac1top
