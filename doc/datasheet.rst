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
offset, switch injection and comparator kickback are common mode. The
residue is amplified by C_DAC1/C_f = 8 onto a 128-unit second DAC with a
0.5 V span and converted by a 6-bit SAR loop. One bit is redundant and a
half-unit offset in CDAC1 makes the output a plain sum, D = 32 D1 + D2,
saturated to 0..1023.

A conversion takes 32 clocks of 16 MHz (2 us). Stage 1 samples for 8 clocks,
decides its 5 bits in 10 and amplifies for 8, while stage 2 converts the
previous residue, so the code of a sample appears 31 clocks after its
sampling ends.

2. Pins
=======

The macro has the following pins.

=================  =====  =====================================================
Pin                Dir    Function
=================  =====  =====================================================
vdda, vddd         supply 1.62 to 1.98 V, one supply on two pins
vss                supply ground
vref               in     1.00 V reference for both DACs
vcm                in     0.75 V, the amplifier's reset level and CDAC2's top
ibias              in     10 uA sourced into the pin, opened in power-down
vin                in     0 to 1.0 V from the column's CDS stage
clk                in     16 MHz (32 MHz in the 1 MS/s mode)
rst_n              in     asynchronous reset, active low
pd                 in     power-down request, asynchronous
dout[9:0], dvalid  out    code, with a one-clock strobe
d1[4:0], d2[5:0]   out    raw stage codes, delivered with dout
ready              out    high while stage 1 converts
=================  =====  =====================================================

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
power-down and clears every register, and its release runs the same wake-up.

5. Performance
==============

The table gives each row of the specification. Transistor figures come from
the schematic with estimated wire loads at the corners tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low), from the run ``signoff run signoff/colsar.toml`` on commit
a92887c. No figure comes from an extracted layout yet.

==============================  ==========  ===============================  ======================
Row (bench)                     Limit       Worst figure (corner)            Source
==============================  ==========  ===============================  ======================
DC linearity (conv8)            1.5 LSB     0.52 LSB (ff_hot)                schematic
Residue error, 250 mV (rastep)  1.9 mV      0.60 mV (tt)                     schematic (layout not
                                                                             drawn yet)
Comparator 1 offset (c1off)     10 mV       3.83 mV, 40 samples (ss_cold)    schematic
Wake-up conversion (wake)       1.5 LSB     0.48 LSB (tt)                    schematic
Power-down current (pdcur)      5 uA        0.0065 uA (ff_hot, 85 C)         schematic
Analog power (conv8)            0.8 mW      0.105 mW (tt)                    schematic
Decision levels (dec8)          1.5 LSB     0.30 LSB (tt)                    schematic
Loop phase margin (raloop)      60 deg      75.2 deg (ff_hot)                schematic
Bias wake-up (biaswake)         2 us        0.30 us (ss_cold)                schematic
1 MS/s conversion (fast8)       1.5 LSB     0.34 LSB (tt)                    schematic, stretch
Model SNDR, DNL, agreement      56 dB ...   not built                        model
==============================  ==========  ===============================  ======================

The code error of conv8 at each corner is shown below (``make plots``).

.. image:: plots/conv8_error.png

Two frames at tt (``make plots``) show the sampling, the five stage-1
decisions, the amplification and the stage-2 conversion. In frame 1
(718.2 LSB) comparator 1 decides the last level 1.8 LSB early, so D1 = 22 and
the amplifier swings below vcm, and the redundancy returns code 718.

.. image:: plots/frame_tt.png

6. Application notes
====================

Offsets are untrimmed. With an exact half-unit, 0 V converts to code 0 plus
the offset of the amplifier and comparator 2, which can be negative and then
clips the lowest codes. The CDS stage must hold the black level above 0 V.
The offset error of conv8 (the fitted offset less the -0.5 LSB of an ideal
quantiser, no mismatch) is -0.04 LSB at tt, +0.35 LSB at ss_cold and
-0.88 LSB at ff_hot, so at ff_hot inputs below about 0.9 LSB read 0.
The bench models the CDS stage as 10 kOhm with 0.5 pF, and the sampling
settles through it in the 8 tracking clocks.
