* CDAC1 group weights at the top plates
* ------------------------------------------------------------------------------
* c1caps.sp  --  CDAC1 weights and top-plate capacitance by AC
* ------------------------------------------------------------------------------

.include ../spice/cdac1.sp
.include ../spice/comp1.sp

* The array holds a conversion: input gates, top and C_h switches open, one
* group at a time on vref and the rest on vss. A 1 V AC on vref then gives
* that group's share of the top-plate capacitance, attenuation by the
* parasitics included, and a 1 A AC into the top plates gives their total.
.param g4 = 0  g3 = 0  g2 = 0  g1 = 0  g0 = 0  ga = 0  gb = 0
.param vac = 1  iac = 0
.param freq = 1meg

vdd      vdd       0       {vdd}
vss      vss       0       0
vref_s   vref      0       dc 1.0 ac {vac}
vin_s    vin       0       0.5
vsum_s   sum       0       0.75
itop     vss       top     dc 0 ac {iac}

* Holds the floating top plates at their converting level for the operating
* point. At 1 MHz it loads them by less than 1e-4 of their impedance.
rtop     top       sum     1g

vsmp     smp       0       0
vsmpb    smp_b     0       {vdd}
vtsw     tsw       0       0
vtswb    tsw_b     0       {vdd}
vhsw     hsw       0       0
vhswb    hsw_b     0       {vdd}

vdp4     dpb4      0       {vdd*(1-g4)}
vdp3     dpb3      0       {vdd*(1-g3)}
vdp2     dpb2      0       {vdd*(1-g2)}
vdp1     dpb1      0       {vdd*(1-g1)}
vdp0     dpb0      0       {vdd*(1-g0)}
vdpa     dpba      0       {vdd*(1-ga)}
vdpb     dpbb      0       {vdd*(1-gb)}
vdn4     dn4       0       {vdd*(1-g4)}
vdn3     dn3       0       {vdd*(1-g3)}
vdn2     dn2       0       {vdd*(1-g2)}
vdn1     dn1       0       {vdd*(1-g1)}
vdn0     dn0       0       {vdd*(1-g0)}
vdna     dna       0       {vdd*(1-ga)}
vdnb     dnb       0       {vdd*(1-gb)}

xcdac1   vin vref top ref sum smp smp_b tsw tsw_b hsw hsw_b
+        dpb4 dpb3 dpb2 dpb1 dpb0 dpba dpbb dn4 dn3 dn2 dn1 dn0 dna dnb vdd vss cdac1

* comparator 1 in reset loads the top plates and C_h
vclk     clk       0       0
xcomp1   top ref clk outp outn vdd vss comp1

.ac lin 1 {freq} {freq}

.control
  * run 0 has every group on vss and gives the coupling from the vref pin
  * (PMOS wells and switch junctions) that is not a group's own; it is taken
  * off each group's figure
  setplot const
  let fr = 1e6
  let base_re = 0
  let base_im = 0
  let n = 0
  while n < 9
    alterparam g4 = 0
    alterparam g3 = 0
    alterparam g2 = 0
    alterparam g1 = 0
    alterparam g0 = 0
    alterparam ga = 0
    alterparam gb = 0
    alterparam vac = 1
    alterparam iac = 0
    if n eq 1
      alterparam g4 = 1
    end
    if n eq 2
      alterparam g3 = 1
    end
    if n eq 3
      alterparam g2 = 1
    end
    if n eq 4
      alterparam g1 = 1
    end
    if n eq 5
      alterparam g0 = 1
    end
    if n eq 6
      alterparam ga = 1
    end
    if n eq 7
      alterparam gb = 1
    end
    if n eq 8
      alterparam vac = 0
      alterparam iac = 1
    end
    reset
    run
    let vre = real(v(top))
    let vim = imag(v(top))
    set vre_s = $&vre
    set vim_s = $&vim
    setplot const
    destroy all
    let vre = $vre_s
    let vim = $vim_s
    if n eq 0
      let base_re = vre
      let base_im = vim
      let mag = sqrt(vre^2 + vim^2)
      echo vref_coupling = $&mag
    end
    let mag = sqrt((vre - base_re)^2 + (vim - base_im)^2)
    if n eq 1
      echo weight_4 = $&mag
    end
    if n eq 2
      echo weight_3 = $&mag
    end
    if n eq 3
      echo weight_2 = $&mag
    end
    if n eq 4
      echo weight_1 = $&mag
    end
    if n eq 5
      echo weight_0 = $&mag
    end
    if n eq 6
      echo weight_a = $&mag
    end
    if n eq 7
      echo weight_b = $&mag
    end
    if n eq 8
      let mag = sqrt(vre^2 + vim^2)
      let ctop = 1e15 / (2 * pi * fr * mag)
      echo ctop_ff = $&ctop
    end
    let n = n + 1
  end
.endc

.end
