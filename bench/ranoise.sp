* residue amplifier noise estimate over one frame
* ------------------------------------------------------------------------------
* ranoise.sp  --  residue amplifier noise sampled into the residue
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- bench cells

.include ampcells.sp
.include ../spice/cdac1.sp
.include ../spice/comp1.sp
.include ../spice/cdac2.sp
.include ../spice/colsar_wires.sp

* ---------------------------------------------------------------- a: amplification
* Configuration 3 of raloop, from the reset release at k = 17.5 to the CDAC2
* sample at k = 25.5.

vdda   vddai 0     {vdd}
rdda   vddai vdda  1
vcma   vcmai 0     dc 0.75 ac 0
rcma   vcmai vcma  500
xiba   iba   vdda  0     ibsrc
xleva  hia   loa   vdda  0     levels
xdrva  loa   rsta  rstba pda   pdba  vdda  0  drive
xduta  suma  outa  vcma  iba   rsta  rstba pda  pdba  vdda  0  resamp

* CDAC1 with every group on vref and the top plates on the summing node, so
* that the closed-loop gain from all bottom plates can be read at vrefa
xcd1a  vina  vrefa topa  refa  suma  loa   hia   hia   loa   loa   hia
+      loa   loa   loa   loa   loa   loa   loa   loa   loa   loa   loa   loa   loa   loa   vdda  0  cdac1
xc1a   topa  refa  loa   c1pa  c1na  vdda  0     comp1
vvina  vina  0     0.5
vrfa   vrfai 0     dc 1.0 ac 1
rrfa   vrfai vrefa 20

* CDAC2 tracks out, its top plate on its own VCM source
xcd2a  outa  vrefa refa2 top2a hia   loa   hia   loa   hia   loa
+      hia   hia   hia   hia   hia   hia   loa   loa   loa   loa   loa   loa   vdda  0  cdac2
vrf2a  rf2ai 0     0.75
rrf2a  rf2ai refa2 500

* wiring between the blocks; runs whose nets this copy lacks hang on wnca
xw1a   vina topa refa suma wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca
+      wnca wnca wnca wnca wnca wnca wnca wnca wnca 0 colsar_wires1
xw2a   outa top2a wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca wnca
+      wnca wnca wnca wnca wnca wnca wnca wnca wnca 0 colsar_wires2

* The reset switch is open, so the summing node gets its DC level from out
* through an inductor that is open above 1 Hz. The reset level is kept.
lfba   outa  suma  1e15

* ---------------------------------------------------------------- s: sampling at k = 7.5
* Configuration 1 of raloop. The OTA is in reset, the top plates and C_h are
* on the summing node, the bottom plates track VIN and CDAC2 is off out.
* CDAC1 is a stand-in here, one MIM of the array's area with its switches,
* because the estimate takes CDAC1's own switch noise out device by device
* and the extracted array does not name its devices.

vdds   vddsi 0     {vdd}
rdds   vddsi vdds  1
vcms   vcmsi 0     0.75
rcms   vcmsi vcms  500
xibs   ibs   vdds  0     ibsrc
xlevs  his   los   vdds  0     levels
xdrvs  his   rsts  rstbs pds   pdbs  vdds  0  drive
xduts  sums  outs  vcms  ibs   rsts  rstbs pds  pdbs  vdds  0  resamp

xtops  sums  bots  his   0     cdac1top
xvns   bots  his   vins  0     sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input path under 5 kOhm
xvps   bots  los   vins  vins  sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ well on the signal side
cvins  vins  0     0.5p
rvins  vins  vsrcs 10k
vvins  vsrcs 0     dc 0.5 ac 1

xchs   hrfs  hbts  sky130_fd_pr__cap_mim_m3_1 W=28.98 L=28.98
xhbts  hbts  his   0     0     sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.6 kOhm at tt
xhsws  hrfs  his   sums  0     sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the top switch

* wiring between the blocks; runs whose nets this copy lacks hang on wncs
xw1s   vins wncs wncs sums wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs
+      wncs wncs wncs wncs wncs wncs wncs wncs wncs 0 colsar_wires1
xw2s   outs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs wncs
+      wncs wncs wncs wncs wncs wncs wncs wncs wncs 0 colsar_wires2


* ---------------------------------------------------------------- r: C_f reset at k = 17.5
* Configuration 2 of raloop. CDAC2 tracks out, the top plates and C_h are
* off the summing node. vsetr is lowered for the AC run that reads the
* summing-node capacitance, with lfbr holding the reset level.

vddr   vddri 0     {vdd}
rddr   vddri vddr  1
vcmr   vcmri 0     dc 0.75 ac 0
rcmr   vcmri vcmr  500
xibr   ibr   vddr  0     ibsrc
xlevr  hir   lor   vddr  0     levels
vsetr  setr  0     {vdd}
xdrvr  setr  rstr  rstbr pdr   pdbr  vddr  0  drive
xdutr  sumr  outr  vcmr  ibr   rstr  rstbr pdr  pdbr  vddr  0  resamp

* CDAC1 holds its code with the top and C_h switches open on the summing node
xcd1r  vinr  vrefr topr  refr  sumr  lor   hir   lor   hir   lor   hir
+      lor   hir   hir   hir   hir   lor   hir   lor   hir   hir   hir   hir   lor   hir   vddr  0  cdac1
xc1r   topr  refr  lor   c1pr  c1nr  vddr  0     comp1
vvinr  vinr  0     0.5
vrrr   vrrri 0     1.0
rrrr   vrrri vrefr 20

xcd2r  outr  vrefr refr2 top2r hir   lor   hir   lor   hir   lor
+      hir   hir   hir   hir   hir   hir   lor   lor   lor   lor   lor   lor   vddr  0  cdac2
vrf2r  rf2ri 0     0.75
rrf2r  rf2ri refr2 500

* wiring between the blocks; runs whose nets this copy lacks hang on wncr
xw1r   vinr topr refr sumr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr
+      wncr wncr wncr wncr wncr wncr wncr wncr wncr 0 colsar_wires1
xw2r   outr top2r wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr wncr
+      wncr wncr wncr wncr wncr wncr wncr wncr wncr 0 colsar_wires2

lfbr   outr  sumr  1e15

* ---------------------------------------------------------------- analysis
* Devices are silent in a transient, so each term is an estimate from .noise
* at the operating point of its phase, integrated from 10 Hz to 10 GHz.
*
* The amplification spectrum is weighted by |2 sin(pi f dt)|^2 with dt = 8
* tclk, from the reset release to the CDAC2 sample. The weight removes the
* flicker noise common to both samples, but it averages 2 above 1/dt, so the
* white noise of this term is counted twice.
*
* The charge frozen on the top plates, C_mim (v_top - v_bot) + C_par v_top,
* reaches the output over C_f. Its variance there is
*   a_t^2 S_t + a_b^2 S_b - a_t a_b (S_t + S_b - S_tb)
* from the spectra of v_top, v_bot and their difference, with a_b = C_mim/C_f
* (cl_gain) and a_t = (C_mim + C_par)/C_f, the non-inverting gain of copy a
* less that of copy r. The top switch, the input gates and the CDS source are
* left out, since their noise is CDAC1's own kT/C.
*
* The charge frozen on the summing node reaches the output as k_s v_sum -
* v_out, with k_s = C_sum/C_f, the non-inverting gain of copy r in
* amplification, and its variance follows in the same way.
*
* The two frozen terms keep their flicker noise from 10 Hz, which the
* amplification sample mostly cancels, so they err high.

.control
  * KLU has no noise analysis
  option sparse

  let dt = 8 * 62.5e-9
  set dt_s = "$&dt"

  * amplification, the weight integrated exactly over each step
  noise v(outa) vrfa dec 50 10 10g
  setplot previous
  let f     = frequency
  let n     = length(f)
  let s     = onoise_spectrum^2
  let f1    = f[0,n-2]
  let f2    = f[1,n-1]
  let w     = 2*(f2 - f1) - (sin(2*pi*f2*$dt_s) - sin(2*pi*f1*$dt_s))/(pi*$dt_s)
  let area  = (s[1,n-1] + s[0,n-2])/2 * w
  let var   = mean(area)*(n - 1)
  set var_amplify = "$&var"

  * top plates, bottom plates, difference
  foreach probe 1 2 3
    if $probe = 1
      noise v(xtops.top) vvins dec 50 10 10g 1
    end
    if $probe = 2
      noise v(bots) vvins dec 50 10 10g 1
    end
    if $probe = 3
      noise v(xtops.top, bots) vvins dec 50 10 10g 1
    end
    setplot previous
    let f     = frequency
    let n     = length(f)
    let s     = onoise_spectrum^2
    let s     = s - onoise.m.xtops.xtsw.msky130_fd_pr__nfet_01v8_lvt^2
    let s     = s - onoise.m.xvns.msky130_fd_pr__nfet_01v8^2
    let s     = s - onoise.m.xvps.msky130_fd_pr__pfet_01v8^2
    let s     = s - onoise_rvins^2
    let area  = (s[1,n-1] + s[0,n-2])/2 * (f[1,n-1] - f[0,n-2])
    let var   = mean(area)*(n - 1)
    set var_sample$probe = "$&var"
  end

  * summing node, out, difference
  foreach probe 1 2 3
    if $probe = 1
      noise v(sumr) vcmr dec 50 10 10g
    end
    if $probe = 2
      noise v(outr) vcmr dec 50 10 10g
    end
    if $probe = 3
      noise v(sumr, outr) vcmr dec 50 10 10g
    end
    setplot previous
    let f     = frequency
    let n     = length(f)
    let s     = onoise_spectrum^2
    let area  = (s[1,n-1] + s[0,n-2])/2 * (f[1,n-1] - f[0,n-2])
    let var   = mean(area)*(n - 1)
    set var_reset$probe = "$&var"
  end

  * gains at 10 kHz: bottom plates and vcmr, then vcma
  alter vsetr dc = 0
  alter vcmr acmag = 1
  ac lin 1 10k 10k
  let cl_gain = mag(v(outa)/v(vrefa))
  let k_s     = mag(v(outr)/v(vcmr))
  set cl_gain_s = "$&cl_gain"
  set k_s_s     = "$&k_s"
  alter vrfa acmag = 0
  alter vcma acmag = 1
  ac lin 1 10k 10k
  let g_ni    = mag(v(outa)/v(vcma))
  let cl_gain = $cl_gain_s
  let k_s     = $k_s_s
  let a_t     = g_ni - k_s

  * terms at the output
  let var_a  = $var_amplify
  let st     = $var_sample1
  let sb     = $var_sample2
  let stb    = $var_sample3
  let var_s  = a_t^2*st + cl_gain^2*sb - a_t*cl_gain*(st + sb - stb)
  let ss     = $var_reset1
  let so     = $var_reset2
  let sso    = $var_reset3
  let var_r  = k_s^2*ss + so - k_s*(ss + so - sso)

  echo "cl_gain = $&cl_gain"
  echo "a_t = $&a_t"
  echo "k_s = $&k_s"

  * A term that is not positive prints nothing, and the total is left out.
  let good = 1
  if var_a > 0
    let amplify_out_mv = sqrt(var_a)*1e3
    echo "amplify_out_mv = $&amplify_out_mv (estimate from .noise: amplification, k = 17.5 to 25.5)"
  else
    let good = 0
  end
  if var_s > 0
    let sample_out_mv = sqrt(var_s)*1e3
    echo "sample_out_mv = $&sample_out_mv (estimate from .noise: top plates sampled at k = 7.5)"
  else
    let good = 0
  end
  if var_r > 0
    let reset_out_mv = sqrt(var_r)*1e3
    echo "reset_out_mv = $&reset_out_mv (estimate from .noise: summing node frozen at k = 17.5)"
  else
    let good = 0
  end
  if good > 0
    let out_rms_mv = sqrt(var_a + var_s + var_r)*1e3
    let vin_rms_mv = out_rms_mv/cl_gain
    echo "out_rms_mv = $&out_rms_mv (estimate from .noise: sum of the three terms, at the output)"
    echo "vin_rms_mv = $&vin_rms_mv (estimate from .noise: at the converter input)"
  end
.endc

.end
