* -----------------------------------------------------------------------------
* colsar_ana.sp  --  colsar analog assembly with switch drivers
* -----------------------------------------------------------------------------

.include cdac1.sp
.include comp1.sp
.include resamp.sp
.include cdac2.sp
.include comp2.sp
.include colsar_wires.sp

.subckt colsar_ana vdda vddd vss vref vcm ibias vin
+   smp1 tsw1 hsw1 dp1_6 dp1_5 dp1_4 dp1_3 dp1_2 dp1_1 dp1_0
+   dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0 c1clk rst_amp pd_ana
+   smp2 tsw2 fix2 c2clk dp2_5 dp2_4 dp2_3 dp2_2 dp2_1 dp2_0
+   dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0 c1 c2

* ---------------------------------------------------------------- stage 1

xcdac1  vin vref top ref sum smp1_g smp1_gb tsw1_g tsw1_gb hsw1_g hsw1_gb
+       dpb1_4 dpb1_3 dpb1_2 dpb1_1 dpb1_0 dpb1_5 dpb1_6
+       dn1_g4 dn1_g3 dn1_g2 dn1_g1 dn1_g0 dn1_g5 dn1_g6 vdda vss cdac1

xcomp1  top ref c1clk_g c1_p c1_n vdda vss comp1

xamp    sum amp vcm ibias rst_g rst_gb pd_g pd_gb vdda vss resamp

* ---------------------------------------------------------------- stage 2

xcdac2  amp vref vcm top2 smp2_g smp2_gb tsw2_g tsw2_gb fix2_pb fix2_n
+       dpb2_5 dpb2_4 dpb2_3 dpb2_2 dpb2_1 dpb2_0
+       dn2_g5 dn2_g4 dn2_g3 dn2_g2 dn2_g1 dn2_g0 vdda vss cdac2

xcomp2  top2 vcm c2clk_g c2_p c2_n vdda vss comp2

* ---------------------------------------------------------------- wiring between the blocks

xwires1 vin top ref sum c1 c1_p c1clk_g dn1_g0 dn1_g1 dn1_g2 dn1_g3 dn1_g4 dn1_g5 dn1_g6
+       dpb1_0 dpb1_1 dpb1_2 dpb1_3 dpb1_4 dpb1_5 dpb1_6 hsw1_g hsw1_gb smp1_g smp1_gb tsw1_g tsw1_gb
+       vss colsar_wires1
xwires2 amp top2 c2 c2_p c2clk_g dn2_g0 dn2_g1 dn2_g2 dn2_g3 dn2_g4 dn2_g5
+       dpb2_0 dpb2_1 dpb2_2 dpb2_3 dpb2_4 dpb2_5 fix2_n fix2_pb pd_g pd_gb rst_g rst_gb smp2_g smp2_gb
+       tsw2_g tsw2_gb vss colsar_wires2

* ---------------------------------------------------------------- stage 1 drivers

* sampling gates, 21 fF and 15 fF of transmission-gate gates; the strong pair
* keeps the gate edges short, so both devices of each gate open together
xd_smp1   smp1  vss vss vddd vddd smp1_g   sky130_fd_sc_hd__buf_4
xd_smp1b  smp1  vss vss vddd vddd smp1_gb  sky130_fd_sc_hd__inv_4
xd_tsw1   tsw1  vss vss vddd vddd tsw1_g   sky130_fd_sc_hd__buf_2
xd_tsw1b  tsw1  vss vss vddd vddd tsw1_gb  sky130_fd_sc_hd__inv_2
xd_hsw1   hsw1  vss vss vddd vddd hsw1_g   sky130_fd_sc_hd__buf_2
xd_hsw1b  hsw1  vss vss vddd vddd hsw1_gb  sky130_fd_sc_hd__inv_2

* reference side of each group, active low, scaled with the PMOS width
xd_dp14   dp1_4 vss vss vddd vddd dpb1_4   sky130_fd_sc_hd__inv_8
xd_dp13   dp1_3 vss vss vddd vddd dpb1_3   sky130_fd_sc_hd__inv_4
xd_dp12   dp1_2 vss vss vddd vddd dpb1_2   sky130_fd_sc_hd__inv_2
xd_dp11   dp1_1 vss vss vddd vddd dpb1_1   sky130_fd_sc_hd__inv_1
xd_dp10   dp1_0 vss vss vddd vddd dpb1_0   sky130_fd_sc_hd__inv_1
xd_dp15   dp1_5 vss vss vddd vddd dpb1_5   sky130_fd_sc_hd__inv_1
xd_dp16   dp1_6 vss vss vddd vddd dpb1_6   sky130_fd_sc_hd__inv_1

* ground side of each group, minimum NMOS gates
xd_dn14   dn1_4 vss vss vddd vddd dn1_g4   sky130_fd_sc_hd__buf_4
xd_dn13   dn1_3 vss vss vddd vddd dn1_g3   sky130_fd_sc_hd__buf_2
xd_dn12   dn1_2 vss vss vddd vddd dn1_g2   sky130_fd_sc_hd__buf_1
xd_dn11   dn1_1 vss vss vddd vddd dn1_g1   sky130_fd_sc_hd__buf_1
xd_dn10   dn1_0 vss vss vddd vddd dn1_g0   sky130_fd_sc_hd__buf_1
xd_dn15   dn1_5 vss vss vddd vddd dn1_g5   sky130_fd_sc_hd__buf_1
xd_dn16   dn1_6 vss vss vddd vddd dn1_g6   sky130_fd_sc_hd__buf_1

* comparator strobes, 9 fF and 14 fF of clock gates with a sharp edge
xd_c1clk  c1clk vss vss vddd vddd c1clk_g  sky130_fd_sc_hd__clkbuf_4
xd_c1     c1_p  vss vss vddd vddd c1       sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- amplifier drivers

* reset and power-down gates are under 10 fF each

xd_rst    rst_amp vss vss vddd vddd rst_g  sky130_fd_sc_hd__buf_1
xd_rstb   rst_amp vss vss vddd vddd rst_gb sky130_fd_sc_hd__inv_1
xd_pd     pd_ana  vss vss vddd vddd pd_g   sky130_fd_sc_hd__buf_1
xd_pdb    pd_ana  vss vss vddd vddd pd_gb  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- stage 2 drivers

xd_smp2   smp2  vss vss vddd vddd smp2_g   sky130_fd_sc_hd__buf_2
xd_smp2b  smp2  vss vss vddd vddd smp2_gb  sky130_fd_sc_hd__inv_2
xd_tsw2   tsw2  vss vss vddd vddd tsw2_g   sky130_fd_sc_hd__buf_1
xd_tsw2b  tsw2  vss vss vddd vddd tsw2_gb  sky130_fd_sc_hd__inv_1
xd_fixp   fix2  vss vss vddd vddd fix2_pb  sky130_fd_sc_hd__inv_2
xd_fixn   fix2  vss vss vddd vddd fix2_n   sky130_fd_sc_hd__buf_1

xd_dp25   dp2_5 vss vss vddd vddd dpb2_5   sky130_fd_sc_hd__inv_1
xd_dp24   dp2_4 vss vss vddd vddd dpb2_4   sky130_fd_sc_hd__inv_1
xd_dp23   dp2_3 vss vss vddd vddd dpb2_3   sky130_fd_sc_hd__inv_1
xd_dp22   dp2_2 vss vss vddd vddd dpb2_2   sky130_fd_sc_hd__inv_1
xd_dp21   dp2_1 vss vss vddd vddd dpb2_1   sky130_fd_sc_hd__inv_1
xd_dp20   dp2_0 vss vss vddd vddd dpb2_0   sky130_fd_sc_hd__inv_1

xd_dn25   dn2_5 vss vss vddd vddd dn2_g5   sky130_fd_sc_hd__buf_1
xd_dn24   dn2_4 vss vss vddd vddd dn2_g4   sky130_fd_sc_hd__buf_1
xd_dn23   dn2_3 vss vss vddd vddd dn2_g3   sky130_fd_sc_hd__buf_1
xd_dn22   dn2_2 vss vss vddd vddd dn2_g2   sky130_fd_sc_hd__buf_1
xd_dn21   dn2_1 vss vss vddd vddd dn2_g1   sky130_fd_sc_hd__buf_1
xd_dn20   dn2_0 vss vss vddd vddd dn2_g0   sky130_fd_sc_hd__buf_1

xd_c2clk  c2clk vss vss vddd vddd c2clk_g  sky130_fd_sc_hd__clkbuf_2
xd_c2     c2_p  vss vss vddd vddd c2       sky130_fd_sc_hd__buf_1

.ends colsar_ana
