ron: switch on-resistance sweeps of cdac1 and cdac2
* ------------------------------------------------------------------------------
* ron.sp  --  switch on-resistance over the signal range
* ------------------------------------------------------------------------------

.include ../spice/cdac1.sp
.include ../spice/cdac2.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------ supplies and levels
* Switch terminals are forced by sources. A pass gate is read with 10 mV
* across it, and a reference switch by its chord from the rail to the plate.

vdds  vdds  0 {vdd}
rdd   vdds  vddd 1
vrefs vrefs 0 1.0
rref  vrefs vref 20
vsig  sig   0 0.5
vsum  sum   0 0.75
vlow  low   0 0

* gate levels
xhigh vddd 0 0 vddd vddd on  sky130_fd_sc_hd__buf_2
xlow  vddd 0 0 vddd vddd off sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------ cdac1
* xa input gates and top switches on, xb vref PMOS on, xc vss NMOS on

xa sig vref topa refa sum  on  off on  off on  off
+  on  on  on  on  on  on  on  off off off off off off off vddd 0 cdac1
xb low vref topb refb sum  off on  off on  off on
+  off off off off off off off off off off off off off off vddd 0 cdac1
xc low vref topc refc sum  off on  off on  off on
+  on  on  on  on  on  on  on  on  on  on  on  on  on  on  vddd 0 cdac1

* input gates, plate 10 mV above vin
va4 xa.b4 sig 0.01
va3 xa.b3 sig 0.01
va2 xa.b2 sig 0.01
va1 xa.b1 sig 0.01
va0 xa.b0 sig 0.01
vaa xa.ba sig 0.01
vab xa.bb sig 0.01

* top and C_h switches, 10 mV across
vat topa sum 0.01
vah refa sum 0.01

* reference switches, plate on the sweep
vb4 xb.b4 sig 0
vb3 xb.b3 sig 0
vb2 xb.b2 sig 0
vb1 xb.b1 sig 0
vb0 xb.b0 sig 0
vba xb.ba sig 0
vbb xb.bb sig 0
vc4 xc.b4 sig 0
vc3 xc.b3 sig 0
vc2 xc.b2 sig 0
vc1 xc.b1 sig 0
vc0 xc.b0 sig 0
vca xc.ba sig 0
vcb xc.bb sig 0

* ------------------------------------------------------------ cdac2
* xd input gates and top switch on, xe vref PMOS on, xf vss NMOS on

xd sig vref sum topd on  off on  off on  off
+  on  on  on  on  on  on  off off off off off off vddd 0 cdac2
xe low vref sum tope off on  off on  off off
+  off off off off off off off off off off off off vddd 0 cdac2
xf low vref sum topf off on  off on  on  on
+  on  on  on  on  on  on  on  on  on  on  on  on  vddd 0 cdac2

* input gates, plate 10 mV above vin2
vdaf xd.bf sig 0.01
vda5 xd.b5 sig 0.01
vda4 xd.b4 sig 0.01
vda3 xd.b3 sig 0.01
vda2 xd.b2 sig 0.01
vda1 xd.b1 sig 0.01
vda0 xd.b0 sig 0.01
vdad xd.bd sig 0.01

* top switch, 10 mV across
vdt topd sum 0.01

* reference switches, plate on the sweep
vebf xe.bf sig 0
veb5 xe.b5 sig 0
veb4 xe.b4 sig 0
veb3 xe.b3 sig 0
veb2 xe.b2 sig 0
veb1 xe.b1 sig 0
veb0 xe.b0 sig 0
vfc5 xf.b5 sig 0
vfc4 xf.b4 sig 0
vfc3 xf.b3 sig 0
vfc2 xf.b2 sig 0
vfc1 xf.b1 sig 0
vfc0 xf.b0 sig 0
vfcd xf.bd sig 0

* ------------------------------------------------------------ sweeps

.control
set width=200

* cdac1 input gates, 0 to 1.0 V
dc vsig 0 1.0 0.01
let garray = 0*sig
let r = 0.01/abs(i(va4))/1e3
let ron_vin4_kohm = vecmax(r)
print ron_vin4_kohm
let garray = garray + abs(i(va4))
let r = 0.01/abs(i(va3))/1e3
let ron_vin3_kohm = vecmax(r)
print ron_vin3_kohm
let garray = garray + abs(i(va3))
let r = 0.01/abs(i(va2))/1e3
let ron_vin2_kohm = vecmax(r)
print ron_vin2_kohm
let garray = garray + abs(i(va2))
let r = 0.01/abs(i(va1))/1e3
let ron_vin1_kohm = vecmax(r)
print ron_vin1_kohm
let garray = garray + abs(i(va1))
let r = 0.01/abs(i(va0))/1e3
let ron_vin0_kohm = vecmax(r)
print ron_vin0_kohm
let garray = garray + abs(i(va0))
let r = 0.01/abs(i(vaa))/1e3
let ron_vina_kohm = vecmax(r)
print ron_vina_kohm
let garray = garray + abs(i(vaa))
let r = 0.01/abs(i(vab))/1e3
let ron_vinb_kohm = vecmax(r)
print ron_vinb_kohm
let garray = garray + abs(i(vab))
let r = 0.01/garray/1e3
let ron_vin_array_kohm = vecmax(r)
print ron_vin_array_kohm

* cdac2 input gates, 0.5 to 1.0 V
dc vsig 0.5 1.0 0.01
let garray = 0*sig
let r = 0.01/abs(i(vdaf))/1e3
let ron_c2vinf_kohm = vecmax(r)
print ron_c2vinf_kohm
let garray = garray + abs(i(vdaf))
let r = 0.01/abs(i(vda5))/1e3
let ron_c2vin5_kohm = vecmax(r)
print ron_c2vin5_kohm
let garray = garray + abs(i(vda5))
let r = 0.01/abs(i(vda4))/1e3
let ron_c2vin4_kohm = vecmax(r)
print ron_c2vin4_kohm
let garray = garray + abs(i(vda4))
let r = 0.01/abs(i(vda3))/1e3
let ron_c2vin3_kohm = vecmax(r)
print ron_c2vin3_kohm
let garray = garray + abs(i(vda3))
let r = 0.01/abs(i(vda2))/1e3
let ron_c2vin2_kohm = vecmax(r)
print ron_c2vin2_kohm
let garray = garray + abs(i(vda2))
let r = 0.01/abs(i(vda1))/1e3
let ron_c2vin1_kohm = vecmax(r)
print ron_c2vin1_kohm
let garray = garray + abs(i(vda1))
let r = 0.01/abs(i(vda0))/1e3
let ron_c2vin0_kohm = vecmax(r)
print ron_c2vin0_kohm
let garray = garray + abs(i(vda0))
let r = 0.01/abs(i(vdad))/1e3
let ron_c2vind_kohm = vecmax(r)
print ron_c2vind_kohm
let garray = garray + abs(i(vdad))
let r = 0.01/garray/1e3
let ron_c2vin_array_kohm = vecmax(r)
print ron_c2vin_array_kohm

* vref PMOS, plate 0 to 0.99 V
dc vsig 0 0.99 0.01
let r = (v(vref) - sig)/abs(i(vb4))/1e3
let ron_ref4_kohm = vecmax(r)
print ron_ref4_kohm
let r = (v(vref) - sig)/abs(i(vb3))/1e3
let ron_ref3_kohm = vecmax(r)
print ron_ref3_kohm
let r = (v(vref) - sig)/abs(i(vb2))/1e3
let ron_ref2_kohm = vecmax(r)
print ron_ref2_kohm
let r = (v(vref) - sig)/abs(i(vb1))/1e3
let ron_ref1_kohm = vecmax(r)
print ron_ref1_kohm
let r = (v(vref) - sig)/abs(i(vb0))/1e3
let ron_ref0_kohm = vecmax(r)
print ron_ref0_kohm
let r = (v(vref) - sig)/abs(i(vba))/1e3
let ron_refa_kohm = vecmax(r)
print ron_refa_kohm
let r = (v(vref) - sig)/abs(i(vbb))/1e3
let ron_refb_kohm = vecmax(r)
print ron_refb_kohm
let r = (v(vref) - sig)/abs(i(vebf))/1e3
let ron_c2reff_kohm = vecmax(r)
print ron_c2reff_kohm
let r = (v(vref) - sig)/abs(i(veb5))/1e3
let ron_c2ref5_kohm = vecmax(r)
print ron_c2ref5_kohm
let r = (v(vref) - sig)/abs(i(veb4))/1e3
let ron_c2ref4_kohm = vecmax(r)
print ron_c2ref4_kohm
let r = (v(vref) - sig)/abs(i(veb3))/1e3
let ron_c2ref3_kohm = vecmax(r)
print ron_c2ref3_kohm
let r = (v(vref) - sig)/abs(i(veb2))/1e3
let ron_c2ref2_kohm = vecmax(r)
print ron_c2ref2_kohm
let r = (v(vref) - sig)/abs(i(veb1))/1e3
let ron_c2ref1_kohm = vecmax(r)
print ron_c2ref1_kohm
let r = (v(vref) - sig)/abs(i(veb0))/1e3
let ron_c2ref0_kohm = vecmax(r)
print ron_c2ref0_kohm

* vss NMOS, plate 0.01 to 1.0 V
dc vsig 0.01 1.0 0.01
let r = sig/abs(i(vc4))/1e3
let ron_gnd4_kohm = vecmax(r)
print ron_gnd4_kohm
let r = sig/abs(i(vc3))/1e3
let ron_gnd3_kohm = vecmax(r)
print ron_gnd3_kohm
let r = sig/abs(i(vc2))/1e3
let ron_gnd2_kohm = vecmax(r)
print ron_gnd2_kohm
let r = sig/abs(i(vc1))/1e3
let ron_gnd1_kohm = vecmax(r)
print ron_gnd1_kohm
let r = sig/abs(i(vc0))/1e3
let ron_gnd0_kohm = vecmax(r)
print ron_gnd0_kohm
let r = sig/abs(i(vca))/1e3
let ron_gnda_kohm = vecmax(r)
print ron_gnda_kohm
let r = sig/abs(i(vcb))/1e3
let ron_gndb_kohm = vecmax(r)
print ron_gndb_kohm
let r = sig/abs(i(vfc5))/1e3
let ron_c2gnd5_kohm = vecmax(r)
print ron_c2gnd5_kohm
let r = sig/abs(i(vfc4))/1e3
let ron_c2gnd4_kohm = vecmax(r)
print ron_c2gnd4_kohm
let r = sig/abs(i(vfc3))/1e3
let ron_c2gnd3_kohm = vecmax(r)
print ron_c2gnd3_kohm
let r = sig/abs(i(vfc2))/1e3
let ron_c2gnd2_kohm = vecmax(r)
print ron_c2gnd2_kohm
let r = sig/abs(i(vfc1))/1e3
let ron_c2gnd1_kohm = vecmax(r)
print ron_c2gnd1_kohm
let r = sig/abs(i(vfc0))/1e3
let ron_c2gnd0_kohm = vecmax(r)
print ron_c2gnd0_kohm
let r = sig/abs(i(vfcd))/1e3
let ron_c2gndd_kohm = vecmax(r)
print ron_c2gndd_kohm

* top switches, 0.70 to 0.80 V
dc vsum 0.70 0.80 0.005
let r = 0.01/abs(i(vat))/1e3
let ron_tsw_kohm = vecmax(r)
print ron_tsw_kohm
let r = 0.01/abs(i(vah))/1e3
let ron_hsw_kohm = vecmax(r)
print ron_hsw_kohm
let r = 0.01/abs(i(vdt))/1e3
let ron_c2tsw_kohm = vecmax(r)
print ron_c2tsw_kohm
.endc

.end
