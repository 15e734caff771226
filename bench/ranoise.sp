* residue amplifier output noise estimate in amplification
* ------------------------------------------------------------------------------
* ranoise.sp  --  residue amplifier noise in amplification
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- bench cells

.include ampcells.sp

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
