* comparator 1 and 2 decision check
* ------------------------------------------------------------------------------
* comp_check.sp  --  decisions, timing, energy and idle current
* ------------------------------------------------------------------------------

.include ../spice/comp1.sp
.include ../spice/comp2.sp

.param vcm    = 0.75
.param vbase  = 0.5
.param s1a = 0  s1b = 0  s1c = 0  s1d = 0  s1e = 0
.param s2a = 0  s2b = 0  s2c = 0  s2d = 0  s2e = 0

* ---------------------------------------------------------------- supplies
* Each comparator has its own source, so its energy can be read.

vdd      vdd_src  0        {vdd}
rdd      vdd_src  vdd      1
vdd1     vdd1_src 0        {vdd}
rdd1     vdd1_src vdd1     1
vdd2     vdd2_src 0        {vdd}
rdd2     vdd2_src vdd2     1
vss      vss      0        0

* ---------------------------------------------------------------- frame timing
* One decision every 125 ns, as for one SAR bit. The top plates are
* sampled until 40 ns, the bottom plates step at 45 ns, the strobe runs
* from 62.5 ns for 31 ns and the bottom plates return at 110 ns. Frames a
* to e use the steps s1a to s1e and s2a to s2e. After frame e the
* switches stay open, the bottom plates keep their step, and the strobe
* stays low for 2 us and then high for 2 us.

vsmp     smp_in   0        pwl(0 {vdd}
+          40n {vdd}   41n 0   124n 0   125n {vdd}
+          165n {vdd}  166n 0  249n 0   250n {vdd}
+          290n {vdd}  291n 0  374n 0   375n {vdd}
+          415n {vdd}  416n 0  499n 0   500n {vdd}
+          540n {vdd}  541n 0)
xsmpb    smp_in   vss vss vdd vdd  smp    sky130_fd_sc_hd__buf_2
xsmpi    smp_in   vss vss vdd vdd  smp_b  sky130_fd_sc_hd__inv_2

vclk     clk_in   0        pwl(0 0
+          62.5n 0   63.5n {vdd}   93.5n {vdd}   94.5n 0
+          187.5n 0  188.5n {vdd}  218.5n {vdd}  219.5n 0
+          312.5n 0  313.5n {vdd}  343.5n {vdd}  344.5n 0
+          437.5n 0  438.5n {vdd}  468.5n {vdd}  469.5n 0
+          562.5n 0  563.5n {vdd}  593.5n {vdd}  594.5n 0
+          2625n 0   2626n {vdd})
xclk1    clk_in   vss vss vdd vdd  clk1   sky130_fd_sc_hd__buf_4
xclk2    clk_in   vss vss vdd vdd  clk2   sky130_fd_sc_hd__buf_4

* ---------------------------------------------------------------- comparator 1 sources

vsum     sum_src  0        {vcm}
rsum     sum_src  sum      1k                                  $ OTA output in reset, estimate

xs1tn    inp1     smp      sum   vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.5 kOhm at ss_cold
xs1tp    inp1     smp_b    sum   sum   sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps at tt and ff, well at source
xs1rn    inn1     smp      sum   vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the top-plate switch
xs1rp    inn1     smp_b    sum   sum   sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the top-plate switch

vbot1    bot1_src 0        pwl(0 {vbase}
+          45n {vbase}  46n {vbase+s1a}  110n {vbase+s1a}  111n {vbase}
+          170n {vbase}  171n {vbase+s1b}  235n {vbase+s1b}  236n {vbase}
+          295n {vbase}  296n {vbase+s1c}  360n {vbase+s1c}  361n {vbase}
+          420n {vbase}  421n {vbase+s1d}  485n {vbase+s1d}  486n {vbase}
+          545n {vbase}  546n {vbase+s1e})
rbot1    bot1_src bot1     200                                 $ reference switches and pin, estimate

xt1u1    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u2    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u3    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u4    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u5    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u6    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u7    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u8    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u9    inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u10   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u11   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u12   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u13   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u14   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u15   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u16   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u17   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u18   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u19   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u20   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u21   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u22   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u23   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u24   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u25   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u26   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u27   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u28   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u29   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u30   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u31   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xt1u32   inp1     bot1     sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
ctop1    inp1     vss      0.23p                               $ top-plate parasitics, estimate

xh1u1    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u2    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u3    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u4    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u5    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u6    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u7    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u8    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u9    inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u10   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u11   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u12   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u13   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u14   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u15   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u16   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u17   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u18   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u19   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u20   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u21   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u22   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u23   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u24   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u25   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u26   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u27   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u28   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u29   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u30   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u31   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
xh1u32   inn1     vss      sky130_fd_pr__cap_mim_m3_1 w=5   l=5    $ CDAC1 unit
cref1    inn1     vss      0.15p                               $ C_h routing, estimate

* ---------------------------------------------------------------- comparator 2 sources

vvcm     vcm_src  0        {vcm}
rvcm     vcm_src  vcm      500
cvcm     vcm      vss      50f                                 $ vcm routing, estimate

xs2tn    inp2     smp      vcm   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 5 kOhm at ss_cold
xs2tp    inp2     smp_b    vcm   vcm   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ helps at tt and ff, well at source

vbot2    bot2_src 0        pwl(0 {vbase}
+          45n {vbase}  46n {vbase+s2a}  110n {vbase+s2a}  111n {vbase}
+          170n {vbase}  171n {vbase+s2b}  235n {vbase+s2b}  236n {vbase}
+          295n {vbase}  296n {vbase+s2c}  360n {vbase+s2c}  361n {vbase}
+          420n {vbase}  421n {vbase+s2d}  485n {vbase+s2d}  486n {vbase}
+          545n {vbase}  546n {vbase+s2e})
rbot2    bot2_src bot2     200                                 $ CDAC2 switches and pin, estimate

xt2u1    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u2    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u3    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u4    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u5    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u6    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u7    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u8    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u9    inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u10   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u11   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u12   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u13   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u14   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u15   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u16   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u17   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u18   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u19   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u20   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u21   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u22   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u23   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u24   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u25   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u26   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u27   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u28   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u29   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u30   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u31   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u32   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u33   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u34   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u35   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u36   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u37   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u38   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u39   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u40   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u41   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u42   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u43   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u44   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u45   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u46   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u47   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u48   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u49   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u50   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u51   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u52   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u53   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u54   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u55   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u56   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u57   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u58   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u59   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u60   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u61   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u62   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u63   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u64   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u65   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u66   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u67   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u68   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u69   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u70   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u71   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u72   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u73   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u74   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u75   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u76   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u77   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u78   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u79   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u80   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u81   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u82   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u83   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u84   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u85   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u86   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u87   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u88   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u89   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u90   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u91   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u92   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u93   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u94   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u95   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u96   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u97   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u98   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u99   inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u100  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u101  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u102  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u103  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u104  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u105  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u106  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u107  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u108  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u109  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u110  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u111  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u112  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u113  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u114  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u115  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u116  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u117  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u118  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u119  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u120  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u121  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u122  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u123  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u124  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u125  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u126  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u127  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
xt2u128  inp2     bot2     sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2  $ CDAC2 unit
ctop2    inp2     vss      50f                                 $ CDAC2 top-plate parasitics, estimate

* ---------------------------------------------------------------- comparators and loads

xc1      inp1 inn1 clk1 outp1 outn1 vdd1 vss  comp1
xc2      inp2 vcm  clk2 outp2 outn2 vdd2 vss  comp2

xl1p     outp1    vss vss vdd vdd  outp1_l sky130_fd_sc_hd__inv_1
xl1n     outn1    vss vss vdd vdd  outn1_l sky130_fd_sc_hd__inv_1
xl2p     outp2    vss vss vdd vdd  outp2_l sky130_fd_sc_hd__inv_1
xl2n     outn2    vss vss vdd vdd  outn2_l sky130_fd_sc_hd__inv_1

.save v(inp1) v(inn1) v(outp1) v(outn1) v(clk1) i(vdd1)
.save v(inp2) v(vcm)  v(outp2) v(outn2) v(clk2) i(vdd2) v(vdd)

* ---------------------------------------------------------------- control
* The trip points of frames b and c are found first by bisection, as in
* c1off. The check run then applies +0.5 mV beyond the trip point in frame
* b, -0.5 mV in frame c, and +300 mV and -300 mV at the top plate in frames
* d and e. Frame a presets both latches with about -200 mV, so every
* checked frame flips its latch. The trip point moves by up to 0.5 mV with
* the time since the previous strobe, which is why each frame has its own.
* A failed measure keeps its preset value and counts as a wrong decision.
* The frames use a 50 ps maximum step (design notes, section 2.5).

.control
  setplot const

  * ------------------------------------------------------------- idle current
  * Every frame gets a large input, so no latch is left near its balance
  * point by the coarse time step, which is fine here because only the
  * currents at the ends of the two idle periods are read. Gear
  * integration is used because with trapezoidal integration the source
  * current drifted by microamperes over the idle periods.
  alterparam s1a = -0.24
  alterparam s1b = -0.24
  alterparam s1c = -0.24
  alterparam s1d = -0.24
  alterparam s1e = -0.24
  alterparam s2a = -0.24
  alterparam s2b = -0.24
  alterparam s2c = -0.24
  alterparam s2d = -0.24
  alterparam s2e = -0.24
  reset
  option method=gear
  tran 1n 4625n
  option method=trap
  let i1r = 1
  let i2r = 1
  let i1e = 1
  let i2e = 1
  meas tran i1r find i(vdd1) at=2620n > /dev/null
  meas tran i2r find i(vdd2) at=2620n > /dev/null
  meas tran i1e find i(vdd1) at=4620n > /dev/null
  meas tran i2e find i(vdd2) at=4620n > /dev/null
  set i1rs = $&i1r
  set i2rs = $&i2r
  set i1es = $&i1e
  set i2es = $&i2e
  setplot const
  destroy all
  let r1na = abs($i1rs) * 1e9
  let r2na = abs($i2rs) * 1e9
  let v1na = abs($i1es) * 1e9
  let v2na = abs($i2es) * 1e9

  * ------------------------------------------------------------- trip points
  * Frames b and c are searched together, each after the frame that
  * precedes it in the check run. Index 1 and 2 are the comparators.
  let smax = 0.24
  let big  = 0.3
  let od   = 0.5e-3
  alterparam s1a = -0.24
  alterparam s2a = -0.24
  let b1lo = -smax
  let b1hi = smax
  let c1lo = -smax
  let c1hi = smax
  let b2lo = -smax
  let b2hi = smax
  let c2lo = -smax
  let c2hi = smax
  let db1  = vector(2)
  let dc1  = vector(2)
  let db2  = vector(2)
  let dc2  = vector(2)
  let g1   = 1
  let g2   = 1
  let bad  = 0
  let k    = 0
  while k < 18

    * next trial
    if k eq 0
      let tb1 = b1hi
      let tc1 = c1lo
      let tb2 = b2hi
      let tc2 = c2lo
    else
      if k eq 1
        let tb1 = b1lo
        let tc1 = c1hi
        let tb2 = b2lo
        let tc2 = c2hi
      else
        let tb1 = (b1lo + b1hi) / 2
        let tc1 = (c1lo + c1hi) / 2
        let tb2 = (b2lo + b2hi) / 2
        let tc2 = (c2lo + c2hi) / 2
      end
    end
    alterparam s1b = $&tb1
    alterparam s1c = $&tc1
    alterparam s2b = $&tb2
    alterparam s2c = $&tc2
    reset
    tran 50p 345n

    * read the trial
    let dv1 = v(inp1) - v(inn1)
    let ov1 = v(outp1) - v(outn1)
    let dv2 = v(inp2) - v(vcm)
    let ov2 = v(outp2) - v(outn2)
    let eb1 = 1e3
    let ec1 = 1e3
    let eb2 = 1e3
    let ec2 = 1e3
    let ob1 = 0
    let oc1 = 0
    let ob2 = 0
    let oc2 = 0
    meas tran eb1 find dv1 at=187n > /dev/null
    meas tran ec1 find dv1 at=312n > /dev/null
    meas tran eb2 find dv2 at=187n > /dev/null
    meas tran ec2 find dv2 at=312n > /dev/null
    meas tran ob1 find ov1 at=218n > /dev/null
    meas tran oc1 find ov1 at=343n > /dev/null
    meas tran ob2 find ov2 at=218n > /dev/null
    meas tran oc2 find ov2 at=343n > /dev/null
    set s_eb1 = $&eb1
    set s_ec1 = $&ec1
    set s_eb2 = $&eb2
    set s_ec2 = $&ec2
    set s_ob1 = $&ob1
    set s_oc1 = $&oc1
    set s_ob2 = $&ob2
    set s_oc2 = $&oc2
    setplot const
    destroy all
    let eb1 = $s_eb1
    let ec1 = $s_ec1
    let eb2 = $s_eb2
    let ec2 = $s_ec2
    let ob1 = $s_ob1
    let oc1 = $s_oc1
    let ob2 = $s_ob2
    let oc2 = $s_oc2

    * sanity checks
    if abs(eb1) + abs(ec1) + abs(eb2) + abs(ec2) gt 2
      let bad = 1
    end
    if abs(ob1) lt 0.5
      let bad = 1
    end
    if abs(oc1) lt 0.5
      let bad = 1
    end
    if abs(ob2) lt 0.5
      let bad = 1
    end
    if abs(oc2) lt 0.5
      let bad = 1
    end

    * bracket, coupling ratio
    if k eq 0
      if ob1 lt 0
        let bad = 1
      end
      if ob2 lt 0
        let bad = 1
      end
      if oc1 gt 0
        let bad = 1
      end
      if oc2 gt 0
        let bad = 1
      end
      let db1[1] = eb1
      let dc1[0] = ec1
      let db2[1] = eb2
      let dc2[0] = ec2
      let g1 = eb1
      let g2 = eb2
    end
    if k eq 1
      if ob1 gt 0
        let bad = 1
      end
      if ob2 gt 0
        let bad = 1
      end
      if oc1 lt 0
        let bad = 1
      end
      if oc2 lt 0
        let bad = 1
      end
      let db1[0] = eb1
      let dc1[1] = ec1
      let db2[0] = eb2
      let dc2[1] = ec2
      let g1 = (g1 - eb1) / (2 * smax)
      let g2 = (g2 - eb2) / (2 * smax)
    end

    * narrow the brackets
    if k gt 1
      if ob1 gt 0
        let b1hi = tb1
        let db1[1] = eb1
      else
        let b1lo = tb1
        let db1[0] = eb1
      end
      if oc1 gt 0
        let c1hi = tc1
        let dc1[1] = ec1
      else
        let c1lo = tc1
        let dc1[0] = ec1
      end
      if ob2 gt 0
        let b2hi = tb2
        let db2[1] = eb2
      else
        let b2lo = tb2
        let db2[0] = eb2
      end
      if oc2 gt 0
        let c2hi = tc2
        let dc2[1] = ec2
      else
        let c2lo = tc2
        let dc2[0] = ec2
      end
    end
    let k = k + 1
  end
  let tripb1 = mean(db1)
  let tripc1 = mean(dc1)
  let tripb2 = mean(db2)
  let tripc2 = mean(dc2)

  * ------------------------------------------------------------- check frames
  * Pass 0 measures the top-plate voltage reached in frames b and c and
  * corrects their steps, because each strobe leaves the floating top
  * plates slightly off for some tens of nanoseconds.
  let v1b  = (b1lo + b1hi) / 2 + od / g1
  let v1c  = (c1lo + c1hi) / 2 - od / g1
  let v1d  = big / g1
  let v1e  = -big / g1
  let v2b  = (b2lo + b2hi) / 2 + od / g2
  let v2c  = (c2lo + c2hi) / 2 - od / g2
  let v2d  = big / g2
  let v2e  = -big / g2
  let pass = 0
  while pass < 2
    alterparam s1b = $&v1b
    alterparam s1c = $&v1c
    alterparam s1d = $&v1d
    alterparam s1e = $&v1e
    alterparam s2b = $&v2b
    alterparam s2c = $&v2c
    alterparam s2d = $&v2d
    alterparam s2e = $&v2e
    reset
    if pass eq 0
      tran 50p 315n
    else
      tran 50p 625n
    end
    let dv1 = v(inp1) - v(inn1)
    let dv2 = v(inp2) - v(vcm)
    let a1b = 1e3
    let a1c = 1e3
    let a2b = 1e3
    let a2c = 1e3
    meas tran a1b find dv1 at=187n > /dev/null
    meas tran a1c find dv1 at=312n > /dev/null
    meas tran a2b find dv2 at=187n > /dev/null
    meas tran a2c find dv2 at=312n > /dev/null
    if pass eq 0
      set a1bs = $&a1b
      set a1cs = $&a1c
      set a2bs = $&a2b
      set a2cs = $&a2c
      setplot const
      destroy all
      let v1b = v1b + (tripb1 + od - $a1bs) / g1
      let v1c = v1c + (tripc1 - od - $a1cs) / g1
      let v2b = v2b + (tripb2 + od - $a2bs) / g2
      let v2c = v2c + (tripc2 - od - $a2cs) / g2
    end
    let pass = pass + 1
  end

  * ------------------------------------------------------------- evaluation
  let vh    = v(vdd)[0] / 2
  let tmax1 = 0
  let tmax2 = 0
  let err1  = 0
  let err2  = 0
  let en1   = 0
  let en2   = 0
  let odm1  = abs(a1b - tripb1)
  let odm2  = abs(a2b - tripb2)
  if abs(a1c - tripc1) lt odm1
    let odm1 = abs(a1c - tripc1)
  end
  if abs(a2c - tripc2) lt odm2
    let odm2 = abs(a2c - tripc2)
  end
  if a1b lt tripb1
    let err1 = err1 + 1
  end
  if a1c gt tripc1
    let err1 = err1 + 1
  end
  if a2b lt tripb2
    let err2 = err2 + 1
  end
  if a2c gt tripc2
    let err2 = err2 + 1
  end
  let n = 1
  while n lt 5

    * frame n
    let t0   = n * 125e-9
    let tclk = t0 + 60e-9
    let tend = t0 + 93e-9
    let thld = t0 + 120e-9
    let tcyc = t0 + 185e-9
    let up   = n - 2 * floor(n / 2)
    let tc1  = 0
    let tc2  = 0
    let tx1  = 1
    let tx2  = 1
    let r1   = -1
    let r2   = -1
    let h1   = -1
    let h2   = -1
    let q1   = 0
    let q2   = 0
    meas tran tc1 when v(clk1)=$&vh rise=1 td=$&tclk > /dev/null
    meas tran tc2 when v(clk2)=$&vh rise=1 td=$&tclk > /dev/null
    if up eq 1
      meas tran tx1 when v(outp1)=$&vh rise=1 td=$&tclk > /dev/null
      meas tran tx2 when v(outp2)=$&vh rise=1 td=$&tclk > /dev/null
    else
      meas tran tx1 when v(outn1)=$&vh rise=1 td=$&tclk > /dev/null
      meas tran tx2 when v(outn2)=$&vh rise=1 td=$&tclk > /dev/null
    end
    meas tran r1 find v(outp1) at=$&tend > /dev/null
    meas tran r2 find v(outp2) at=$&tend > /dev/null
    meas tran h1 find v(outp1) at=$&thld > /dev/null
    meas tran h2 find v(outp2) at=$&thld > /dev/null
    if n lt 3
      meas tran q1 integ i(vdd1) from=$&tclk to=$&tcyc > /dev/null
      meas tran q2 integ i(vdd2) from=$&tclk to=$&tcyc > /dev/null
    end

    * judge frame n
    let want = up * 2 * vh
    let dt1  = tx1 - tc1
    let dt2  = tx2 - tc2
    if dt1 gt 31e-9
      let err1 = err1 + 1
    end
    if dt2 gt 31e-9
      let err2 = err2 + 1
    end
    if abs(r1 - want) gt vh
      let err1 = err1 + 1
    end
    if abs(r2 - want) gt vh
      let err2 = err2 + 1
    end
    if abs(h1 - want) gt vh
      let err1 = err1 + 1
    end
    if abs(h2 - want) gt vh
      let err2 = err2 + 1
    end
    if dt1 gt tmax1
      let tmax1 = dt1
    end
    if dt2 gt tmax2
      let tmax2 = dt2
    end
    if n lt 3
      let en1 = en1 - q1 * vh
      let en2 = en2 - q2 * vh
    end
    let n = n + 1
  end

  * ------------------------------------------------------------- figures
  let p1   = tripb1 * 1e3
  let p2   = tripb2 * 1e3
  let o1mv = odm1 * 1e3
  let o2mv = odm2 * 1e3
  let t1ns = tmax1 * 1e9
  let t2ns = tmax2 * 1e9
  let e1fj = en1 * 1e15
  let e2fj = en2 * 1e15
  if bad eq 0
    echo c1_trip_mv = $&p1
    echo c1_overdrive_mv = $&o1mv
    echo c1_errors = $&err1
    echo c1_t_decide_ns = $&t1ns
    echo c1_energy_fj = $&e1fj
    echo c1_idle_reset_na = $&r1na
    echo c1_idle_eval_na = $&v1na
    echo c2_trip_mv = $&p2
    echo c2_overdrive_mv = $&o2mv
    echo c2_errors = $&err2
    echo c2_t_decide_ns = $&t2ns
    echo c2_energy_fj = $&e2fj
    echo c2_idle_reset_na = $&r2na
    echo c2_idle_eval_na = $&v2na
  else
    echo trip search failed, nothing printed
  end
.endc

.end
