* residue amplifier output noise estimate in amplification
* ------------------------------------------------------------------------------
* ranoise.sp  --  residue amplifier noise in amplification
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- bench cells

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

* ---------------------------------------------------------------- amplification
* The circuit is configuration 3 of raloop.

vdd    vddi  0     {vdd}
rdd    vddi  vdd   1
vcm    vcmi  0     0.75
rcm    vcmi  vcm   500
xib    ib    vdd   0     ibsrc
xlev   hi    lo    vdd   0     levels
xdrv   lo    rst   rstb  pd    pdb   vdd   0  drive
xdut   sum   out   vcm   ib    rst   rstb  pd   pdb   vdd   0  resamp

* CDAC1 bottom plates on VSS through their reference switch. vsig stands for
* the VSS level, so the closed-loop gain can be read from bot to out.
xtop   sum   bot   hi    0     cdac1top
xvn    bot   hi    sig   0     sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.2 kOhm at tt
vsig   sig   0     dc 0 ac 1

xcd    out   ref   hi    lo    0     cdac2load
vrf    refi  0     0.75
rrf    refi  ref   500

* The reset switch is open, so the summing node gets its DC level from out
* through an inductor that is open above 1 Hz. The reset level is kept.
lfb    out   sum   1e15

* wire estimates
csum   sum   0     20f
cout   out   0     30f

* ---------------------------------------------------------------- analysis
* Devices are silent in a transient, so both figures are estimates from
* .noise at the amplification operating point. The spectrum of v(out) is
* integrated from 10 Hz to 10 GHz, far beyond the closed-loop bandwidth, and
* referred to the converter input by the gain from the CDAC1 bottom plates
* to out at 10 kHz. Noise slower than the 500 ns of amplification is also
* sampled in reset, so it reaches out with a gain of about 1 instead of 12.
* .noise cannot see that, and the flicker part of the figure is high. The
* noise that the reset leaves on the summing node is not part of it.

.control
  * KLU has no noise analysis
  option sparse

  * closed-loop gain, bottom plates to out, at 10 kHz
  ac lin 1 10k 10k
  let gain = mag(v(out) / v(bot))
  set gain_s = $&gain

  noise v(out) vsig dec 20 10 10g
  let out_rms_mv = onoise_total * 1e3
  let cl_gain    = $gain_s
  let vin_rms_mv = out_rms_mv / cl_gain
  echo "cl_gain = $&cl_gain"
  echo "out_rms_mv = $&out_rms_mv"
  echo "vin_rms_mv = $&vin_rms_mv"
.endc

.end
