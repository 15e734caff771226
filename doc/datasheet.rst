==========================================
colsar 10-bit 500 kS/s column ADC, sky130
==========================================

1. Description
==============

colsar converts one column of a CMOS image sensor. The input (0 to 1.0 V,
single-ended) is sampled on the bottom plates of a 32-unit MIM array (CDAC1,
1.70 pF) through transmission gates whose n-well follows the input while
tracking. A 5-bit SAR loop compares the top plates against a reference array
(C_h) sampled from the summing node at the same instant, so the amplifier's
offset, switch injection and comparator kickback are common mode. C_h is a
copy of the CDAC1 array whose groups reach their rails through copies of the
reference switches, so both comparator inputs see the same source impedance
during a decision. The
residue is amplified by 8 (C_DAC1 over C_f with its wiring) onto a 128-unit second DAC with a
0.5 V span and converted by a 6-bit SAR loop. One bit is redundant and a
half-unit offset in CDAC1 makes the output a plain sum, D = 32 D1 + D2,
saturated to 0..1023.

A conversion takes 32 clocks of 16 MHz (2 us). Stage 1 samples for 8 clocks
and decides its 5 bits in 10. The residue then has 7.5 clocks (469 ns) from
the top plates joining the summing node at k = 18 to CDAC2's sample at
k = 25.5, against the 500 ns that the specification allows; the amplifier is
sized for 469 ns, and rastep reads its steps just before that sample. Stage 2
converts the previous residue meanwhile, so the code of a sample appears 31
clocks after its sampling ends.

The block diagram below shows the signal path. The sequencer (colsar_seq)
drives every switch through a kit inverter or buffer and strobes both
comparators through latch-based clock gates.

::

   vin --> CDAC1 (32 x 53 fF) --- top ---> comparator 1 <--- ref --- C_h (32 units)
           groups 16 8 4 2 1,       |                                  |
           half-units A and B       +-- top switch --> sum <-- C_h switch
                                                        |   C_f = 4 units,
                                                        |   reset switch
                                          residue amplifier (folded cascode,
                                          power-down bias cell)
                                                        |  vcm +/- 250 mV
   dout, dvalid <-- colsar_seq <-- c1, c2   CDAC2 (128 x 3.6 fF) --> comparator 2 <-- vcm

2. Pins
=======

The macro has the following pins.

=================  ======  ===========================================================================
Pin                Dir     Function
=================  ======  ===========================================================================
vdda, vddd         supply  1.62 to 1.98 V, one supply on two pins
vss                supply  ground
vref               in      1.00 V reference for both DACs
vcm                in      0.75 V, the amplifier's reset level and CDAC2's top
ibias              in      10 uA sourced into the pin, opened in power-down
vin                in      0 to 1.0 V from the column's CDS stage, through at most 10 kOhm with 0.5 pF
clk                in      16 MHz (32 MHz in the 1 MS/s mode)
rst_n              in      asynchronous reset, active low
pd                 in      power-down request, asynchronous
dout[9:0], dvalid  out     code, with a one-clock strobe
d1[4:0], d2[5:0]   out     raw stage codes, delivered with dout
ready              out     high while stage 1 converts
=================  ======  ===========================================================================

3. Frame timing
===============

Clock k = 0..31 of a frame does the following. Edges at k.5 are falling
edges in the middle of clock k.

=========  ========================================  ===================================
k          Stage 1 and amplifier                     Stage 2
=========  ========================================  ===================================
0 to 7.5   track vin, top plates and C_h on the      bits 2..0 of the previous residue,
           summing node, amplifier in reset          code out with dvalid at k = 7
8 to 17    SAR, comparator strobed at 9.5, 11.5,     bottom plates track the amplifier,
           13.5, 15.5 and 17.5                       top plate on vcm
17.5       amplifier reset opens
18 to 25   amplification (half-units A and B at      tracking, top switch opens at 25.5
           vref)
26 to 31   hold, amplifier in reset                  bits 5..3, strobes at 27.5 to 31.5
=========  ========================================  ===================================

4. Power-down and wake-up
=========================

pd is synchronised by two flip-flops. If it is still high at k = 26, the
amplifier bias is switched off, the ibias pin is opened and the CDAC1 bottom
plates go to vss, while stage 2 finishes the residue in hand and delivers its
code with dvalid at k = 7. After pd falls, the first frame starts 32 to 33
clocks later, with the amplifier settled in reset. rst_n low forces
power-down and clears every register, and its release runs the same wake-up
behind the two-flop reset synchroniser, so the first frame starts 34 to 35
clocks after rst_n rises. No stale code follows a wake. While converting,
the synchronised pd is looked at once a frame (the rising edge that ends
k = 25), so a pulse that does not reach that edge through the synchroniser
is ignored.

5. Performance
==============

The table gives each row of the specification and of the project's own
configuration at the corners tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Every
figure comes from the sign-off run of ``.ci/run`` on a clean clone of commit
7ad2d3d (``signoff run signoff/colsar.toml``). All five analog blocks are
drawn, every bench simulates their extractions (capacitance only), and the
wiring between them is spice/colsar_wires.sp (section 8.6). The switch
drivers are kit cells from their SPICE netlists. That run ended SIGNOFF
OPEN. Two rows fail and stand in signoff/pending, marked (open) below:
the vin disturbance and the path gap at 528 LSB, which reads exactly the
row's 0.25 LSB. The noise figures are estimates from .noise. A dash
marks a corner at which the row is not run.

.. list-table::
   :header-rows: 1
   :widths: 34 9 12 12 12 14

   * - Row (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - DC linearity (conv8)
     - 1.5 LSB
     - 0.63 LSB
     - 0.41 LSB
     - 0.36 LSB
     - transistors
   * - Decision levels (dec8)
     - 1.5 LSB
     - 0.20 LSB
     - --
     - --
     - transistors
   * - Residue error, 250 mV steps (rastep)
     - 1.9 mV
     - 0.43 mV
     - 1.02 mV
     - 0.83 mV
     - transistors
   * - Stage-1 path gap at 48 LSB (levels48)
     - 0.25 LSB
     - 0
     - 0
     - 0.125 LSB
     - transistors
   * - Stage-1 path gap at 528 LSB (levels528)
     - 0.25 LSB
     - -0.25 LSB (open)
     - -0.25 LSB (open)
     - -0.25 LSB (open)
     - transistors
   * - Wake-up conversion (wake)
     - 1.5 LSB
     - 0.57 LSB
     - 0.59 LSB
     - 0.57 LSB
     - transistors
   * - Wake-up conversion, short power-downs (wake_short)
     - 1.5 LSB
     - 0.46 LSB
     - 0.89 LSB
     - 0.62 LSB
     - transistors
   * - Codes lost at power-down (wake, wake_short)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - transistors
   * - Redundancy, 13.5 codes (redund)
     - 1.5 LSB
     - 0.00 LSB
     - 0.00 LSB
     - 1.00 LSB
     - transistors
   * - Analog power (conv8)
     - 0.8 mW
     - 0.145 mW
     - 0.126 mW
     - 0.163 mW
     - transistors
   * - Power-down current, 85 C (pdcur)
     - 5 uA
     - 0.0029 uA
     - 0.0022 uA
     - 0.0070 uA
     - transistors
   * - Loop phase margin (raloop)
     - 60 deg
     - 76.0 deg
     - 74.3 deg
     - 73.6 deg
     - transistors
   * - Bias wake-up (biaswake)
     - 2 us
     - 0.21 us
     - 0.22 us
     - 0.21 us
     - transistors
   * - vin disturbance (vingate)
     - 0.5 mV
     - 6.24 mV (open)
     - 6.10 mV (open)
     - 6.30 mV (open)
     - transistors
   * - Comparator 1 offset, 40 seeds (c1off)
     - 10 mV
     - --
     - 4.64 mV
     - --
     - transistors
   * - Comparator 1 design gate, 40 seeds, codes 11111 and 00001
     - 6 mV
     - --
     - 4.64 mV, -4.97 mV
     - --
     - transistors
   * - Comparator 1 offset without mismatch, codes 11111 and 00001
     - 1 mV
     - 0.07 mV, 0.39 mV
     - 0.51 mV, -0.15 mV
     - -0.13 mV, 0.63 mV
     - transistors
   * - Stage-1 trip level, worse of codes 11111 and 00001 (c1off)
     - 4.5 LSB
     - 0.39 LSB
     - 0.45 LSB
     - 0.69 LSB
     - transistors
   * - Comparator 1 noise, 3 sigma (c1noise)
     - 1.5 mV
     - 0.53 mV
     - 0.45 mV
     - 0.62 mV
     - estimate from .noise
   * - Amplifier noise, rms at the input (ranoise)
     - 0.10 mV
     - 0.073 mV
     - 0.062 mV
     - 0.087 mV
     - estimate from .noise
   * - Strobe slip, stage 1 and stage 2 (conv8)
     - 5 ns
     - 0.73 ns, 0.76 ns
     - 0.96 ns, 1.02 ns
     - 0.62 ns, 0.65 ns
     - transistors
   * - SNDR, worst of 20 seeds (model)
     - 56 dB
     - 60.34 dB
     - 60.47 dB
     - 60.01 dB
     - model
   * - SNDR with CDAC1 alone, worst of 20 seeds (cdac1model)
     - 56 dB
     - 60.59 dB
     - 60.67 dB
     - 60.47 dB
     - model
   * - DNL, worst of 20 seeds (model)
     - 0.7 LSB
     - 0.35 LSB
     - 0.39 LSB
     - 0.35 LSB
     - model (stretch)
   * - Model against transistors (model)
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model, transistors
   * - 1 MS/s conversion (fast8)
     - 1.5 LSB
     - 0.63 LSB
     - --
     - --
     - transistors (stretch)

Two more rows run rastep at ss and 85 C with res and cap high, the slowest
crossings of the specified ranges for the amplifier: the residue error is
1.30 mV at 1.62 V and 1.02 mV at 1.98 V, against 1.9 mV. Over all twelve
crossings of supply and temperature with tt, ss and ff, the worst is the
1.30 mV at ss, 1.62 V, 85 C (design notes, section 5.11).

The path gaps are resolved to the bench's 1/8 LSB step. The comparator 1
offset with mismatch is \|mean\| + 3 sigma at trial code 11111, and the
design gate holds it at both codes. The analog power row is judged at tt
only. The sequencer rows hold at one corner, in the same run: the bench
and the reset test in Icarus give 0 failures and 0 unknown outputs, and the
flow at 32 MHz over its slow and fast libraries with a 5 % derate gives a
setup slack of 0.624 ns, a hold slack of 0.198 ns and no violation.

The drawn blocks' own configurations passed in the same run. On their
extractions, the largest CDAC1 group error against its binary share is
0.12 LSB (group_weights, at most 0.5 LSB), the largest CDAC2 bit error
0.065 LSB (bit_weights, at most 0.5 LSB), comparator 2's trip offset at
the amplifier output -0.11 to 0.43 mV at 000001 and -0.67 to 0.33 mV at
111111 (at most 4 mV), comparator 1's systematic offset at most 0.64 mV
(at most 1 mV) and the amplifier loop's phase margin at least 72.3 deg.

5.1 Power by pin
----------------

The supply and reference currents below are averages from conv8 over eight
frames at 500 kS/s and from pdcur over the last 2 us of power-down at 85 C,
in the same run. The vddd pin carries only the switch drivers of the
macro. The sequencer's own standard cells are not simulated at transistor
level, so their power is not included. No limit applies to vddd.

========  ==================  ==================  ==================  ===========================
Pin       Converting, tt      Converting,         Converting,         Power-down at 85 C,
                              ss_cold             ff_hot              tt / ss_cold / ff_hot
========  ==================  ==================  ==================  ===========================
vdda      69.9 uA             67.3 uA             71.9 uA             2.4 / 1.7 / 6.3 nA
vref      0.94 uA             1.05 uA             0.85 uA             0.21 / 0.26 / 0.08 nA
vcm       0.008 uA            0.010 uA            0.006 uA            0.24 / 0.26 / 0.20 nA
ibias     9.96 uA             9.91 uA             10.0 uA             0.11 / 0.04 / 0.37 nA
vddd      0.96 uA (1.72 uW)   0.83 uA (1.35 uW)   1.10 uA (2.18 uW)   1.6 / 1.2 / 5.2 nA
========  ==================  ==================  ==================  ===========================

The analog power (vdda, vref, vcm and ibias) is 0.145 mW at tt, 0.126 mW at
ss_cold and 0.163 mW at ff_hot, and the analog power-down current is
0.0029, 0.0022 and 0.0070 uA at 85 C. The vdda current at tt is 19.8 uA
above that of the run of bcca672 (50.1 uA), close to the 20 uA of the four
5 uA source units added to the residue amplifier (design notes, section
5.11). The vddd current rose from 0.56 uA at tt with the drawn blocks'
gate capacitance and the wiring of section 8.6.

5.2 Noise and offset of comparator 1
------------------------------------

Devices are silent in transient simulation, so the noise figures below are
estimates from .noise at the operating point of each phase, from c1noise
and ranoise in the same run. The amplifier figure is the sum of three
terms: the amplification, weighted by the sampling function of the reset
release and CDAC2's sample; the noise frozen on the top plates at the
CDAC1 sample; and the noise frozen on the summing node when C_f is reset.

=====================================================  ==========  ==========  ==========
Figure                                                 tt          ss_cold     ff_hot
=====================================================  ==========  ==========  ==========
Comparator 1 input noise, 3 sigma, at the top plates   0.53 mV     0.45 mV     0.62 mV
Amplifier noise, rms, at the output                    0.58 mV     0.49 mV     0.70 mV
Amplifier noise, rms, at the input                     0.073 mV    0.062 mV    0.087 mV
Comparator 1 offset without mismatch, code 11111       0.07 mV     0.51 mV     -0.13 mV
Comparator 1 offset without mismatch, code 00001       0.39 mV     -0.15 mV    0.63 mV
=====================================================  ==========  ==========  ==========

Over 40 fixed mismatch seeds at ss_cold, comparator 1 on its extraction,
driven from the extracted CDAC1, has \|mean\| + 3 sigma of 4.64 mV at trial
code 11111 and 4.97 mV at trial code 00001. The model's comparator-1
spread, the upper 95 % bound over four seeds, is 5.2 mV: one of the four
seeds lies 2.6 sigma out (3.85 mV, against a sigma of 1.49 mV over 40
seeds at tt in ``signoff sim signoff/colsar.toml c1off --samples 40`` on
commit 7e3199f, before the CDAC1 trim), so the model errs wide.

The code error of conv8 at each corner is shown below (``make plots``, run
of 7ad2d3d).

.. image:: plots/conv8_error.png

Two frames at tt (``make plots`` on the build of the run of 7ad2d3d, every
block extracted and the wiring of section 8.6) show the sampling, the five
stage-1 decisions, the amplification and the stage-2 conversion. In frame 1
(718.2 LSB, 1.8 LSB below the stage-1 level at 720) comparator 1 resolves
D1 = 21, the amplifier settles about 100 mV above vcm, and the code is 716.

.. image:: plots/frame_tt.png

5.3 Model
---------

The model (colsar/model.py) converts sample by sample with the CDAC1 group
weights, comparator offsets and noise, the residue gains and zero, the
stage-2 trip offset over the trial codes, the CDAC2 levels and kT/C. Its
bench takes every parameter from block runs at the same corner on the same
netlists, the offset spreads from short mismatch runs (c1off on four seeds
at both trial codes, raoffset on eight, each taken at its upper 95 %
confidence bound), draws unit and pair mismatch over 20 fixed seeds, and
also converts the conv8 inputs on transistors. The table gives its
parameters in the same run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter (block run)
     - tt
     - ss_cold
     - ff_hot
   * - Top-plate capacitance (c1caps)
     - 1807 fF
     - 2068 fF
     - 1570 fF
   * - Sampled share of it (c1caps)
     - 0.936
     - 0.944
     - 0.927
   * - Residue gain below and above zero (rastep)
     - 7.999, 7.986
     - 7.985, 7.967
     - 8.027, 8.008
   * - Output at zero residue, from 0.75 vref (rastep)
     - -15.9 mV
     - -9.6 mV
     - -23.2 mV
   * - Stage-2 trip offset at the output, trial codes 000001 and 111111 (s2off)
     - 0.34, 0.11 mV
     - -0.09, -0.65 mV
     - 0.49, 0.39 mV
   * - Comparator 1 offset, no mismatch, mean of both codes (c1off)
     - 0.23 mV
     - 0.18 mV
     - 0.25 mV
   * - Comparator 1 offset sigma (c1off, 4 seeds)
     - 5.21 mV
     - 5.25 mV
     - 5.19 mV
   * - Comparator 2 offset sigma (comparator 1's, by pair area)
     - 7.36 mV
     - 7.43 mV
     - 7.34 mV
   * - Amplifier offset sigma (raoffset, 8 seeds)
     - 2.10 mV
     - 2.10 mV
     - 2.11 mV
   * - Comparator 1 noise, rms (c1noise)
     - 0.18 mV
     - 0.15 mV
     - 0.21 mV
   * - Amplifier output noise, rms (ranoise)
     - 0.58 mV
     - 0.49 mV
     - 0.70 mV

At ff_hot, the corner of the lowest SNDR, the spectrum of the worst seed
(seed 1, 60.01 dB, drawn by ``make plots`` from the model records of the run
of 7ad2d3d) shows a noise floor near -95 dB a bin (median), with the second
and fourth harmonics (bins 2034 and 28, folded) at -84 and -86 dB below the
signal. Its DNL and INL come from a ramp of 2^20 samples that passes each
end of the range by 16 LSB. The residue gain lies within 0.34 % of 8 at
ff_hot (8.027 below zero, 8.008 above).

.. image:: plots/model_spectrum.png

.. image:: plots/model_dnl_inl.png

Without mismatch or noise the model gives the transistor code on 6 of the
8 conv8 inputs at tt, 6 at ss_cold and 5 at ff_hot, and is one code away on
the others.

5.4 SNDR of the drawn converter on transistors
----------------------------------------------

``make sndr`` converts a 128-point coherent sine (37 cycles, -0.5 dBFS) on
the transistor converter with every block extracted and the wiring of
section 8.6. Each conversion holds its input, so the record runs as 16
runs of eight conversions, each after one frame that only settles the
converter. Devices are silent in transient simulation, so the figures
exclude noise. The model converts the same 128 inputs without noise or
mismatch, with its parameters from its own block runs at the same corner.
The table gives both, from ``make sndr`` on the design of commit 7ad2d3d
(28 min on 8 cores).

=========  ====================  ====================  ================
Corner     Transistors           Model                 Largest code
                                                       difference
=========  ====================  ====================  ================
tt         60.93 dB, 9.83 bits   61.47 dB, 9.92 bits   1 LSB
ss_cold    61.46 dB, 9.92 bits   61.14 dB, 9.86 bits   1 LSB
ff_hot     59.98 dB, 9.67 bits   61.39 dB, 9.90 bits   1 LSB
=========  ====================  ====================  ================

At ff_hot the transistors read 1.4 dB below the model (design notes,
section 11.10).

6. Sequencer
============

colsar_seq (rtl/colsar_seq.sv) holds the frame counter, both SAR registers,
the correction adder, the pd and reset synchronisers and the wake counter.
Every switch control comes from a register or from two registers whose
high phases overlap, and each comparator strobe is the low phase of clk
through a latch-based clock gate (sky130_fd_sc_hd__dlclkp in the flow).

The self-checking bench (tb/colsar_seq_tb.sv, Icarus) runs the sequencer
around a behavioural converter whose DACs are computed from the switch
controls, at 16 MHz and again at 32 MHz. The table lists its cases.

==========================  ====================================================
Case                        Checked
==========================  ====================================================
full_scale                  inputs across the range, and 0 and 1023, give
                            floor(x)
stage1_levels               inputs at and next to the 31 stage-1 levels
redundancy                  comparator 1 offset up to 13 LSB, code still floor(x)
pd_short_pulses             pulses of under one clock to a few clocks: power-down
                            entered exactly where the synchroniser predicts
pd_release_phase            release in each of the 32 clocks of a frame: first
                            sample 32 to 33 clocks later, first code right
reset_mid_conversion        rst_n in mid-frame: dvalid and ready low, no stale
                            code, first frame 32 to 34 clocks after the release
logic_bench_last_code       pd in the last frame of a line: its code still comes
                            with dvalid
every case                  five c1clk and six c2clk pulses a frame, each a low
                            phase, no other pulse; dvalid one clock wide;
                            every control at every half clock
==========================  ====================================================

A reset test (tb/colsar_reset_tb.sv) drives every input to a known level,
asserts and releases rst_n and counts the output bits that are X or Z. The
flow (flow/run.py) takes the sequencer through the stock OpenROAD flow on
sky130hd at 32 MHz, at the kit's ss (-40 C, 1.60 V) and ff (-40 C, 1.95 V)
libraries with a 5 % derate, into a die 40.0 um wide and 266.6 um high,
which fits the column strip.

7. Application notes
====================

Offsets are untrimmed. With an exact half-unit, 0 V converts to code 0 plus
the offset of the amplifier and comparator 2, which is negative and clips
the lowest codes, and the top codes then need an input above 1.0 V. The
CDS stage must hold the black level above 0 V. The offset error of conv8
(the fitted offset less the -0.5 LSB of an ideal quantiser, no mismatch) is
-1.65 LSB at tt, -0.55 LSB at ss_cold and -2.23 LSB at ff_hot, so at ff_hot
inputs below about 2.2 LSB read 0. Over ten fixed mismatch seeds at ss_cold
and ff_hot (``make mismatch``, dec8 and redund on commit 50927e1) it spans
-3.0 to +0.04 LSB.
Every figure holds for a CDS source of at most 10 kOhm with 0.5 pF, the
benches' source. A source of higher impedance must settle the bottom plates'
charge within the 8 tracking clocks (500 ns at 16 MHz, 250 ns at 32 MHz),
which the benches do not show.

8. Layout
=========

8.1 Residue amplifier core
--------------------------

The residue amplifier core (OTA, bias cell, reset switch with its dummy,
C_f and the 24 load units on out) is drawn by layout/resamp.py in a column
strip 38.3 um wide and 107.4 um high (4109 um2). The input pair is a common
centroid of eight 5.625/0.5 LVT fingers a side with end dummies, the tail,
bias diodes, sources and mirror are interdigitated rows of identical units
with end dummies, the PMOS cascodes sit in the bias row as four 2/0.5
fingers each, and the 28 MIM units sit in one array of 54 positions,
with C_f in the middle, the load units above it and dummies around. The
four C_f units are drawn 4.97 um wide against 5 um for the others, so that
with the 0.70 fF of sum-out wiring and the finite loop gain the residue
steps keep the ratio of 8 (design notes, section 5.10). ``signoff run signoff/resamp.toml`` finds no
DRC error in KLayout's or Magic's rules and an LVS match through netgen;
the capacitance-only extraction of the run of section 5 holds 29 fF on sum
and 71 fF on out, MIM fringe included. The picture below is made from the GDS by
``make layout-plot``.

.. image:: plots/resamp_layout.png

8.2 Comparator 1
----------------

Comparator 1 is drawn by layout/comp1.py in a strip 37.4 um wide and
21.3 um high (796 um2). The input pair is a common centroid of 16 fingers
of 3/0.75 um (eight a side) in two-finger units with end dummies; the
latch, the precharge devices, the isolation inverters and the NAND latch
are drawn for one side and mirrored about the pair's axis, and nets that
cross the axis swap tracks there. The tail lies on the axis and its hold
PMOS beside it in a well of its own. ``signoff run signoff/comp1.toml``
finds no DRC error in KLayout's or Magic's rules and an LVS match through
netgen; the capacitance-only extraction of the run of section 5 holds
99 fF in all, with 7.83 and 7.84 fF on inp and inn and 7.27 and 7.19 fF on the pair's drains. On the
extraction, comparator 1 alone behind the real CDAC1 (c1off without
mismatch) has a systematic offset of 0.11, 0.49 and -0.08 mV at trial code
11111 and 0.33, -0.23 and 0.56 mV at 00001 (tt, ss_cold, ff_hot), in the
same run.

.. image:: plots/comp1_layout.png

8.3 CDAC1 with C_h
------------------

CDAC1 and its reference array C_h are drawn by layout/cdac1.py as one cell
38.6 um wide and 190.6 um high (7358 um2). The 35 units of CDAC1 (groups of
16, 8, 4, 2 and 1 units and the two half-units, each two units in series)
and the 35 of C_h form one MIM array of 20 rows with dummy rows at both
ends and a dummy column at each side. CDAC1 lies left of the axis and C_h
is its mirror image, and every group but group 0 is a common centroid.
Each unit carries the same m4 spine over its own top plate, and each unit
is drawn 4.88 um wide so that with the 1.26 fF that the spine adds to its
bottom plate the interstage gain stays 8 (design notes, section 11.3). The
top and ref lines run down the axis over a vss shield to the top and C_h
switches at the lower end, where sum leaves the cell. Below the array each
group has its own slice of switches: the input transmission gates on
their switched n-well, the reference PMOS on the vref well and the
reference NMOS, with the C_h series devices in the mirrored slices.

.. image:: plots/cdac1_layout.png

8.4 CDAC2
---------

CDAC2 is drawn by layout/cdac2.py in a cell 39.3 um wide and 57.9 um high
(2277 um2). The kit's 1.2 um spacing between bottom plates of different
nets sets the array: units of one net share a plate within a column, 12
columns fit the strip, and the array has 11 rows and a dummy ring, every
bit centred in both directions. The top plate is wired by an m4 line along
each row and an m4 spine in every column gap, so that every column sees
the same fringe. The input gates, the reference switches and the
bottom-plate tracks lie on one side of the array and the top switch on the
other.

.. image:: plots/cdac2_layout.png

8.5 Comparator 2
----------------

Comparator 2 and its hold array are drawn by layout/comp2.py as one cell
37.4 um wide and 40.9 um high (1529 um2). The core repeats comparator 1's:
a common-centroid input pair with dummies, the latch and precharge
mirrored about the pair's axis and the tail on it. The 128 hold units lie
below the core in an 18 x 10 array with a ring of dummies. Each hold unit
is 1.14 x 1.13 um, smaller than a CDAC2 unit by its share of the 35.6 fF of
wiring on ref, so that ref and inp carry about the same capacitance.

.. image:: plots/comp2_layout.png

8.6 Column floorplan
--------------------

The column stacks the sequencer's placed macro, comparator 2, CDAC2, the
amplifier core, CDAC1 and comparator 1 in one strip 40.0 um wide, with
four rows of switch-driver cells beside the switches they drive. It is
707 um high (28303 um2). The floorplan is placed and not routed. It is
drawn by layout/column.py (``make wires``), which also writes the wiring
netlist spice/colsar_wires.sp from the blocks' port labels and Magic's
sky130A extraction rules at nominal cap. The assembly and the block
benches include it. The table gives the signal runs.

==========  ==================================  ==========  =========
Run         Between                             Length      To vss
==========  ==================================  ==========  =========
vin         top of the strip and CDAC1          190 um      51.5 fF
top, ref    CDAC1 and comparator 1              9 um        2.5 fF
sum         CDAC1 and the amplifier             71 um       19.3 fF
amp         the amplifier and CDAC2             64 um       17.4 fF
top2        CDAC2 and comparator 2              20 um       5.3 fF
c1          comparator 1's buffer and the       437 um      120 fF
            sequencer
==========  ==================================  ==========  =========

The switch-driver outputs add 0.04 to 4.7 fF a line and up to 1.8 fF
between neighbouring lines. The sequencer's 34 control lines to the
driver rows have no routing channel past comparator 2, CDAC2 and the
amplifier yet (design notes, section 11.6).

.. image:: plots/column_floorplan.png
