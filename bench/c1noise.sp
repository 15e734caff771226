* comparator 1 input-referred noise estimate
* ------------------------------------------------------------------------------
* c1noise.sp  --  comparator 1 noise in the integrating phase
* ------------------------------------------------------------------------------

.include ../spice/comp1.sp

.param vcm    = 0.75
.param vbase  = 0.5
.param vstep  = 2m

* ---------------------------------------------------------------- supply

vdd      vdd_src  0        {vdd}
rdd      vdd_src  vdd      1
vss      vss      0        0

* ---------------------------------------------------------------- t: sampling
* Top plates and C_h are sampled from one node, the switches open at 20 ns and
* the bottom plates step at 30 ns, as in c1off.

vsum     sum_src  0        {vcm}
rsum     sum_src  sum      1k                                  $ OTA output in reset, estimate

vsmp     smp_in   0        pwl(0 {vdd} 20n {vdd} 21n 0)
xsmpb    smp_in   vss vss vdd vdd  smp    sky130_fd_sc_hd__buf_2
xsmpi    smp_in   vss vss vdd vdd  smp_b  sky130_fd_sc_hd__inv_2

xswtn    inpt     smp      sum  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as in c1off
xswtp    inpt     smp_b    sum  sum  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as in c1off
xswrn    innt     smp      sum  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as in c1off
xswrp    innt     smp_b    sum  sum  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as in c1off

* ---------------------------------------------------------------- t: CDAC1 top plate

vbott    bott_src 0        pwl(0 {vbase} 30n {vbase} 31n {vbase+vstep})
rbott    bott_src bott     200                                 $ reference switches and pin, estimate

xtt1     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt2     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt3     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt4     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt5     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt6     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt7     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt8     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt9     inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt10    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt11    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt12    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt13    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt14    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt15    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt16    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt17    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt18    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt19    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt20    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt21    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt22    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt23    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt24    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt25    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt26    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt27    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt28    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt29    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt30    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt31    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtt32    inpt     bott     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
ctopt    inpt     vss      0.23p                               $ top-plate parasitics, estimate

* ---------------------------------------------------------------- t: C_h

xht1     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht2     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht3     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht4     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht5     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht6     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht7     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht8     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht9     innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht10    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht11    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht12    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht13    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht14    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht15    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht16    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht17    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht18    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht19    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht20    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht21    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht22    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht23    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht24    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht25    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht26    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht27    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht28    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht29    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht30    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht31    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xht32    innt     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
creft    innt     vss      0.15p                               $ C_h routing, estimate

* ---------------------------------------------------------------- t: strobe and comparator
* inp ends above inn, so v(dp) - v(dn) first goes negative while the pair
* integrates, and regeneration then drives it positive.

vclk     clk_in   0        pulse(0 {vdd} 40n 1n 1n 30n 62.5n)
xclkt    clk_in   vss vss vdd vdd  clkt   sky130_fd_sc_hd__buf_4

xt       inpt innt clkt outpt outnt vdd vss  comp1

xldpt    outpt    vss vss vdd vdd  outpt_l sky130_fd_sc_hd__inv_1
xldnt    outnt    vss vss vdd vdd  outnt_l sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- n: CDAC1 top plate
* vsig drives the bottom plates, so the noise of their 200 Ohm path is counted.

vsig     botn_src 0        dc {vbase} ac 1
rbotn    botn_src botn     200                                 $ reference switches and pin, estimate

xtn1     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn2     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn3     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn4     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn5     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn6     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn7     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn8     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn9     inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn10    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn11    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn12    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn13    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn14    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn15    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn16    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn17    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn18    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn19    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn20    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn21    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn22    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn23    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn24    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn25    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn26    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn27    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn28    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn29    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn30    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn31    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xtn32    inpn     botn     sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
ctopn    inpn     vss      0.23p                               $ top-plate parasitics, estimate

* ---------------------------------------------------------------- n: C_h

xhn1     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn2     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn3     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn4     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn5     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn6     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn7     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn8     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn9     innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn10    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn11    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn12    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn13    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn14    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn15    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn16    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn17    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn18    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn19    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn20    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn21    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn22    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn23    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn24    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn25    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn26    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn27    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn28    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn29    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn30    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn31    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
xhn32    innn     vss      sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ CDAC1 unit
crefn    innn     vss      0.15p                               $ C_h routing, estimate

* ---------------------------------------------------------------- n: strobe held high and comparator

xclkn    vdd      vss vss vdd vdd  clkn   sky130_fd_sc_hd__buf_4

xn       inpn innn clkn outpn outnn vdd vss  comp1

xldpn    outpn    vss vss vdd vdd  outpn_l sky130_fd_sc_hd__inv_1
xldnn    outnn    vss vss vdd vdd  outnn_l sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- n: frozen operating point
* With the strobe held high, the latch would settle at its metastable point
* with the pair in triode. The feeds hold the inputs, the pair drains and the
* latch nodes at their integrating levels instead. Each is a short at DC and
* open above 1 Hz, so it adds neither noise nor load in the band.

vfin     fin      0        {vcm}
lfinp    fin      inpn     1e15
lfinn    fin      innn     1e15

vfdrain  fdrain   0        {vdd}
lfdp     fdrain   xn.dp    1e15
lfdn     fdrain   xn.dn    1e15

vflatch  flatch   0        {vdd}
lflp     flatch   xn.lp    1e15
lfln     flatch   xn.ln    1e15

* ---------------------------------------------------------------- analysis
* Devices are silent in a transient, so both figures are estimates from
* .noise. Copy t is strobed once. Its integration time T_int runs from the
* strobe edge to the peak of the drain difference, where the drains have
* fallen to the latch threshold and the latch NMOS take over the pair
* current. Copy n is frozen at the levels of copy t at T_int / 2, and
* .noise gives the spectrum of v(dp) - v(dn), referred to the CDAC1 top
* plates by an AC run. Integrating for T_int is a filter with a noise
* bandwidth of 1/(2 T_int), which is applied as a single pole at
* 1/(pi T_int). The integral runs from 10 Hz to 100 GHz.

.control
  option sparse
  save v(vdd) v(clkt) v(xt.dp) v(xt.dn) v(xt.lp) v(xt.ln)

  * The feeds are shortened while copy t runs, because at 1e15 H they stop
  * the transient at its first step. Copy n is static anyway.
  foreach feed lfinp lfinn lfdp lfdn lflp lfln
    alter $feed 1u
  end

  * integrating phase of copy t
  tran 10p 60n 38n 10p
  let vdiff  = v(xt.dp) - v(xt.dn)
  let vdrain = (v(xt.dp) + v(xt.dn)) / 2
  let vlatch = (v(xt.lp) + v(xt.ln)) / 2
  meas tran vsup  find v(vdd) at=39n  > /dev/null
  let half   = vsup / 2
  meas tran tclk  when v(clkt) = half rise=1  > /dev/null
  let tend   = tclk + 20n
  meas tran tpeak min_at vdiff from=$&tclk to=$&tend  > /dev/null
  let tmid   = (tclk + tpeak) / 2
  meas tran vd_mid find vdrain at=$&tmid  > /dev/null
  meas tran vl_mid find vlatch at=$&tmid  > /dev/null
  let tint   = tpeak - tclk
  set tint_s = $&tint
  set vd_s   = $&vd_mid
  set vl_s   = $&vl_mid

  * freeze copy n halfway through
  alter vfdrain dc = $vd_s
  alter vflatch dc = $vl_s
  foreach feed lfinp lfinn lfdp lfdn lflp lfln
    alter $feed 1e15
  end

  * KLU has no noise analysis, and a save list left from the transient
  * stops it from writing its spectra
  delete all
  noise v(xn.dp, xn.dn) vsig dec 20 10 100g
  setplot previous
  set noiseplot = $curplot
  save v(inpn)
  ac dec 20 10 100g

  * top-plate spectrum, weighted by the integration window
  let f      = real(frequency)
  let n      = length(f)
  let fc     = 1 / (pi * $tint_s)
  let top    = mag(v(inpn))
  let s_top  = ({$noiseplot}.inoise_spectrum * top)^2
  let w      = 1 / (1 + (f / fc)^2)
  let y      = s_top * w
  let area   = (y[1,n-1] + y[0,n-2]) * (f[1,n-1] - f[0,n-2]) / 2
  let vn_rms = sqrt(mean(area) * (n - 1))

  let vn_rms_mv = vn_rms * 1e3
  let vn_mv     = 3 * vn_rms_mv
  let t_int_ns  = $tint_s * 1e9
  echo "t_int_ns = $&t_int_ns"
  echo "vn_rms_mv = $&vn_rms_mv"
  echo "vn_mv = $&vn_mv"
.endc

.end
