=====================
colsar design notes
=====================

Each note records a failure met during design, its cause and the fix. The
figures come from the schematic with estimated wire loads, except where a
note says that a block was extracted (sections 5.8 to 5.11, 6.6, 8, 9 and
11, and every whole-converter figure since each block was drawn). A figure
given with a bench name comes from that bench; the others come from scratch
runs made while designing the block, which are not kept in the project.

1. Simulation cost
==================

One whole frame of the converter was timed first, with the five blocks as
transistors, the switch drivers as sky130_fd_sc_hd cells at transistor level
and the sequencer in d_cosim: 108 clocks (6.78 us) took 71.8 s of CPU at tt,
or 10.6 s of CPU for each simulated microsecond (0.66 s a clock), on one
ngspice thread with a 2 ns maximum step. The longest runs then measured as
follows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU (ngspice, tt, first working converter)
   * - conv8, dec8
     - 18.3 us
     - 192 to 212 s
   * - wake (8 power-down cycles)
     - 40.5 us
     - 284 s
   * - rastep, pdcur
     - 6.3 to 6.5 us
     - 56 to 61 s
   * - c1off (one mismatch sample, 18 short transients)
     - 
     - about 10 s

Power-down stretches are cheap, so the wake bench costs 7 s a microsecond.
In the sign-off run on commit bbe3964, with the lower amplifier current and
the extracted core, the runs took 128 to 145 s (conv8), 119 to 135 s
(redund, 18.3 us), 289 to 331 s (wake, now 59.9 us with one 20.6 us
power-down), 41 to 46 s (rastep) and 79 to 89 s for each c1off sample
(24 transients of 153 ns behind the real CDAC1 at a 50 ps step; 25 to 31 s
at the 200 ps step of section 2.6). On commit 50927e1 the longest run is
wake at 503 to 537 s. Every run stays well inside 15 minutes of one thread.
The time of the whole sign-off run is given in section 9.

2. Simulation set-up
====================

2.1 Sequencer outputs wider than 31 bits
----------------------------------------

ngspice's Verilator shim for d_cosim tests each output bit with ``1 << i`` on
an int and lists the ports of the wrapper by storage size, so one output
vector of 59 bits would map its upper bits wrongly. The wrapper
(rtl/colsar_cosim.v) splits the outputs into two vectors of 30 and 29 bits,
which share one storage class and keep their declared order, and the
Makefile compares the generated ``outputs.h`` and ``inputs.h`` with that
order on every build.

2.2 A second transient in one deck
----------------------------------

A deck with a ``.control`` section that called ``run`` made ngspice run the
transient twice in batch mode. The Verilator model inside d_cosim keeps its
state between the two, so the second pass started with the sequencer in
mid-frame and measured codes of other frames (code 63 for a 31 LSB input in a
run on behavioural stand-ins). The converter decks now hold only ``.tran``,
``.meas`` and ``.save`` cards.

2.3 Nodes with no DC path
-------------------------

The middle node of each series half-unit and the floating top plates have
only capacitors on them, so the operating point failed and fell back to a
transient one. ``rshunt=1e12`` in the configuration's ngspice options puts
1 TOhm on every node. Its 1 pA/V is below the junction leakage of the
switches on those nodes.

2.4 Frame timing at 32 MHz
--------------------------

rst_n was released at a fixed 100 ns, which lands after the second rising
clock edge at 16 MHz but after the third at 32 MHz. Frame 0 then started a
clock later than the decks assumed, and fast8 read every code outside its
dvalid strobe. The release is now at 1.6 clock periods, so frame 0 starts at
36.5 periods at any clock rate.

2.5 Comparator benches
----------------------

A 0.5 ns maximum step gave wrong comparator decisions within 0.5 mV of the
trip point, so c1off and comp_check use 50 ps. Trapezoidal integration
drifted the idle supply current by microamperes over microseconds, so the
idle run of comp_check uses Gear. Inside ``.control``, ``>`` redirects output
(comparisons use ``gt``), and vectors made with ``let`` vanish with each new
run, so the offset search keeps its state in ``setplot const``.

2.6 Step of the offset searches
-------------------------------

``.ci/run`` with the model took 27 min 42 s of the 30 minutes (section 9),
and the 40 c1off samples at ss_cold were half of the sign-off's CPU: each sample ran 24
transients of 158 ns at a 50 ps maximum step (82 to 91 s). The step came
from an early comparator bench (section 2.5). Both offset searches were
rerun at larger steps on the same seeds (signoff sim signoff/colsar.toml
c1off --corner ss_cold --samples 6, nominal and samples 1 to 6; c1off
nominal at tt and ff_hot; s2off from the model's composed decks at all
three corners):

.. list-table::
   :header-rows: 1

   * - Maximum step
     - c1off, largest change from 50 ps (14 values at ss_cold, 4 at tt and ff_hot)
     - s2off, largest change from 50 ps
     - Time of one run
   * - 100 ps
     - 35 uV
     -
     - c1off about 52 s
   * - 200 ps
     - 39 uV (within 4 uV of 100 ps)
     - 39 uV
     - c1off 28 to 33 s, s2off 18 to 22 s (66 to 70 s at 50 ps)
   * - 500 ps
     - 62 uV
     -
     - c1off about 19 s

Every change is within one step of the 59 uV search resolution, and no
search failed its checks (every decision beyond half the supply at the read
time) at any step, so the wrong decisions of section 2.5 did not show with
the present comparator. Both searches now use 200 ps;
comp_check, which no row reads, keeps 50 ps.

3. CDAC1 and CDAC2
==================

3.1 Input-gate well tied to the input
-------------------------------------

With the n-well of the input gates on vin (as planned), VIN = 0.1 V and the
MSB group and half-unit A at VREF forward-biased the PMOS drain junction by
0.9 V. The vingate bench read 38 to 171 mV of disturbance on the vin pin and
2.4 to 13.8 uA from vref over the three corners. With the well on each bottom
plate, VIN = 1.0 V and every group at VSS gave 109 to 253 mV. The input gates
now share one n-well that is switched to vin while tracking and to vdda
otherwise, and CDAC2's amplifier-output gates follow the same rule. vingate
now reads at most 0.11 mV.

3.2 Well pull-up
----------------

A 0.42/0.5 pull-up let each plate step dip the well by about 50 mV, which
coupled 0.5 to 0.8 mV onto vin. The pull-up is 4/0.5 with a 0.2 pF PMOS
decoupling capacitor on the well (0.1 mV). A 2/0.15 pull-up leaked about
80 nA into the well and on into vin while tracking at ff_hot (0.79 mV of
sampling error), so its length is 0.5 um.

3.3 Switches to VSS and VREF
----------------------------

NMOS switches to VSS with a long channel drove the floating plates to -0.44 V
for 30 ns when they opened, so they are of minimum size. PMOS switches to
VREF at 0.25 um a unit left the top plates 0.44 mV from their final value at
the strobe at ss_cold, where Vsg = 1.0 V is close to threshold. They are now
0.5 um a unit (0.002 mV).

3.4 Top and C_h switch injection
--------------------------------

At W = 10 the top-minus-ref injection gap reached 1.6 mV at ff_hot, because
top sees C_DAC1 in series with the CDS node while the bottom plates still
track, and ref sees C_h to ground. At W = 6 the gap is at most 0.89 mV.

3.5 Top plates in power-down
----------------------------

Parking the bottom plates at VSS with the top and C_h switches open pulls a
top plate that held a high code about 0.15 V below ground. The sequencer now
keeps both switches closed in power-down, so the top plates share the
summing node's capacitance and stay above 0.35 V.

4. Comparators
==============

4.1 Hysteresis from the output latch
------------------------------------

NAND gates placed directly on the latch nodes loaded them differently in
each held state and gave 0.6 mV of hysteresis. Each latch node now drives
two isolation inverters ahead of the NAND latch.

4.2 Kickback through the bottom-plate switches
----------------------------------------------

With a strong 8/0.15 tail, the kickback current through the resistance under
the top plates, which C_h did not have, moved comparator 1's offset by
33 uV/Ohm (10.9 mV at 300 Ohm). The 0.5/1 tail cut this to 1.9 uV/Ohm at tt.
Section 4.6 removes the resistance difference itself.

4.3 Comparator 2 against the vcm pin
------------------------------------

The whole converter first showed comparator 2 deciding a +5.6 mV input as
negative: as the tail turned on, the CDAC2 top plate (0.47 pF, floating)
fell about 30 mV while inn, on the vcm pin through 500 Ohm, recovered. This
gave 12 to 25 mV of systematic offset. inn is now held on a copy of the
CDAC2 array while clk is high. A regular PMOS hold switch (threshold about
0.9 V against 0.75 V of drive at ss_cold) left the held level up to 1 mV off,
so it is an LVT PMOS (31 kOhm).

4.4 Leakage
-----------

PMOS devices of L = 0.15 um with the supply across them leaked 52 nA/um at
ff_hot, about 0.2 uA a comparator. At L = 0.25 um the leakage is
0.015 nA/um.

4.5 Offset margin
-----------------

A 24/0.5 pair gave 5.1 mV (\|mean\| + 3 sigma, 40 samples at ss_cold) against
the 6 mV design gate. The 24/0.75 pair gave 3.83 mV in the first c1off
bench, which drove the top plates through 200 Ohm.

4.6 Kickback through the reference switches
-------------------------------------------

c1off now drives comparator 1 from the real CDAC1, with its drivers and the
frame's own edges, and searches the trip point at trial code 11100 (half-unit
A at vref) and at trial code 00001 (30.5 of the 32 units on the NMOS
switches). With C_h straight to vss it read 1.70 and 1.71 mV at tt, 3.25
and 1.48 mV at ss_cold and 1.33 and 2.06 mV at ff_hot (nominal, the two
codes), and over 40 samples at ss_cold \|mean\| + 3 sigma was 7.27 and
5.46 mV against the 6 mV design gate. During a decision the top plates
reached ground only through the reference switches (4.6 kOhm for the
16-unit PMOS and 2.8 kOhm for a minimum NMOS at ss_cold), so the kickback
current left i R on the top plates alone.

C_h is now a copy of the sampling array, and each of its groups reaches its
rail through an always-on copy of its own group's reference switch (group 4
and half-unit A to vref, the rest to vss). The minimum NMOS was already
stronger than the 16-unit PMOS, so the PMOS switches grew to 1 um a unit and
every NMOS is sized for about 20 kOhm a unit, lengthened where its width is
at the minimum. The PMOS drivers of groups 4, 3 and 2 went up one size.
c1off now reads -0.10 and 0.13 mV at tt, 0.27 and -0.38 mV at ss_cold and
-0.29 and 0.33 mV at ff_hot, and 4.59 and 4.55 mV over 40 samples at
ss_cold (``signoff sim signoff/colsar.toml c1off --corner ss_cold --samples
40``, schematic).

4.7 Switch types matched at one corner only
-------------------------------------------

With the NMOS sized for the PMOS's resistance a unit at ss_cold (38 kOhm),
c1off read 0.02 and -0.04 mV there, but -0.50 and 0.52 mV at tt and -0.87
and 0.84 mV at ff_hot (scratch runs of the c1off deck, nominal). With 1.0 V
of gate drive from vref the PMOS is 4.4 times stronger at ff_hot than at
ss_cold, while the NMOS, driven from the supply, changes by less than 20 %,
so the two types can match at one corner only. The NMOS is now sized
between the PMOS extremes (38 and 8.6 kOhm a unit), which leaves offsets of
about equal size and opposite sign at ss_cold and ff_hot, and splitting C_h
between the two types halves what is left.

4.8 Comparator 2 offset that moved with the trial code
------------------------------------------------------

At ss_cold, after one settled frame, 48.25 LSB converted to a higher code
than 48.5 LSB. The levels48 bench forces each of the two stage-1 decisions
around the level in turn and steps the input in eighths of an LSB, and it
read a gap of +0.50 LSB between the two stage-2 paths at ss_cold: the lower
path (D1 = 0, D2 near 48) read high against the upper one (D1 = 1, D2 near
16). A scratch run of the same deck at 48.0 LSB, with the waveforms kept,
showed where it came from. The amplifier output was sampled 248.6 mV apart
on the two paths instead of 250 mV, which is the amplifier's gain error and
makes the lower path read 0.18 codes low. Comparator 2, however, tripped
with the CDAC2 top plate 7.3 mV above vcm at the bit-4 decision of the upper
path and 12.3 mV above it at the bit-0 decision of the lower path, 0.68
codes apart. As the strobe rises, the kickback pulls both comparator inputs
down. The held reference, on capacitors tied to vss, fell about 10 mV. The
top plate fell about 25 mV, because the bottom plates on the PMOS reference
switches (2 um for 64 units, with 1.0 V of gate drive from vref) followed
it down by 20 mV, while those on the NMOS switches held within 2 mV. The
more units a trial code puts on vref, the larger the difference. s2off,
extended to other trial codes, gave these trip offsets at the amplifier
output (scratch runs of the s2off deck on the schematic CDAC2):

.. list-table::
   :header-rows: 1

   * - PMOS switch width
     - Corner
     - 000001
     - 010000
     - 100000
     - 110001
   * - as drawn before (2 um for 64 units)
     - tt
     - -6.58 mV
     - -7.78 mV
     - -9.07 mV
     - -10.27 mV
   * -
     - ss_cold
     - -7.34 mV
     - -9.45 mV
     - -11.94 mV
     - -14.96 mV
   * -
     - ff_hot
     - -6.90 mV
     - -7.75 mV
     - -8.63 mV
     - -9.39 mV
   * - 0.125 um a unit
     - ss_cold
     - -3.18 mV
     - -3.62 mV
     - -4.06 mV
     - -4.47 mV
   * - 0.25 um a unit
     - tt
     - -2.18 mV
     - -2.21 mV
     - -2.09 mV
     - -2.15 mV
   * -
     - ss_cold
     - -1.95 mV
     - -2.12 mV
     - -2.18 mV
     - -2.36 mV
   * -
     - ff_hot
     - -3.12 mV
     - -3.15 mV
     - -2.92 mV
     - -2.94 mV

Fix: every CDAC2 PMOS to vref is 0.25 um a unit (16 um for the fixed
group, 8 um for bit 5), which holds the offset within 0.4 mV over the
trial codes at every corner and also takes the stage-2 offset from about
-12 mV to about -2 mV. The drivers were left as they were. s2off now
searches trial codes 000001 and 111111, and the model takes comparator 2's
offset as the line through the two, so that a code-dependent offset reaches
its DNL. levels48 at ss_cold then read a gap of -0.125 LSB, one step of its
sweep, the sign of the amplifier's gain error.

5. Residue amplifier
====================

5.1 Headroom and bias
---------------------

With VCM at 0.75 V, even an LVT input pair of W = 10 left the tail node
about 0.1 V at ss_cold. An LVT pair of 30/0.5 in weak inversion gives
0.18 V. A pin switch of W = 2 dropped 0.58 V at ss_cold with only 0.9 V of
gate drive, so it is W = 6 (15 mV). The PMOS cascode diode was too weak
(pcasc 0.04 V from its sources at ss_cold, current source in triode), and a
1.5/4 diode gives 0.15 V.

5.2 Mirror ratios
-----------------

Mirrors set by width (W = 2 against W = 16) were off by 30 % through the
narrow-width shift of the threshold. Every mirror is now built from repeated
identical units.

5.3 Gain at the low end of the swing
------------------------------------

The NMOS cascode bias was too high, leaving 0.15 V on the cascode at
out = 0.5 V, and the first cut reached 66.9 dB at ff_hot. A stronger cascode
diode, 6.5 uA in the cascode branch, 12/1 cascodes and L = 2 sources raise
the worst gain to 73.3 dB.

5.4 Stability in reset without CDAC1
------------------------------------

Sinks of 8/2 put the mirror pole near 70 MHz, so they are 4/1. With CDAC2
behind switches of 2 kOhm (tt) to 6 kOhm (ss_cold), the unity-gain reset loop
crossed at 218 MHz with 39 degrees. Six units (318 fF) from sum to vss hold
77 to 82 degrees there. On sum this costs the amplification bandwidth about
9 %, against 20 % for the same capacitor on out, and the feedback factor
falls from 0.099 to about 0.086.

5.5 Reset switch injection
--------------------------

The reset switch alone put 1.6 to 3.9 mV on the output as it opened. A
half-size dummy on rst_b brings this to 0.16 to 0.78 mV.

5.6 Bias current
----------------

The first cut crossed at about 5 MHz in amplification, where the residue
error needs about 1.8 MHz, and the OTA took about 86 of the 105 uW of
analog power. Its current was lowered to the least that keeps 25 % margin
on residue_settling (at most 1.425 mV) and on residue_amp_phase_margin (at
least 75 degrees) at tt, ss_cold and ff_hot. Each row of the table comes
from ``signoff sim signoff/colsar.toml raloop rastep --corner
tt,ss_cold,ff_hot`` on a copy of the schematic with that many 2.5 uA units.
The supply current is set by the source units alone, since the tail
current flows through them.

.. list-table::
   :header-rows: 1

   * - Tail units
     - Source units a side
     - vdda current
     - rastep err_mv, worst
     - raloop pm_deg, worst
   * - 11
     - 8
     - 47.5 uA
     - 0.60 (tt)
     - 75.2 (ff_hot)
   * - 7
     - 5
     - 32.5 uA
     - 0.71 (ff_hot)
     - 76.9 (ff_hot)
   * - 5
     - 4
     - 27.5 uA
     - 0.63 (ss_cold)
     - 80.0 (ff_hot)
   * - 4
     - 3
     - 22.5 uA
     - 2.03 (ss_cold), fails
     - 79.3 (ff_hot)
   * - 3
     - 3
     - 22.5 uA
     - 6.14 (ss_cold), fails
     - 83.2 (ff_hot)

Four source units a side (27.5 uA from vdda with the bias branches) were
kept. The tail was then raised to six units for the noise (section 5.7).

5.7 Noise in amplification
--------------------------

With five tail units the ranoise estimate was 0.115 mV at ff_hot against
the 0.10 mV budget. The wide-swing mirror sinks gave about 43 % of the
noise power and the input pair about 33 %. The sinks' contribution scales
with their transconductance over the pair's, and every change to the sinks
that lowered it also lowered the mirror pole, which sets the phase margin
in reset without CDAC1. A sixth tail unit raises the pair's
transconductance and lowers the sinks' current from 3.75 to 2.5 uA at the
same supply current. The runs were those of section 5.6, with ranoise.

.. list-table::
   :header-rows: 1

   * - Tail units
     - Sinks (W/L)
     - ranoise vin_rms_mv, ff_hot
     - raloop pm_deg, worst
     - rastep err_mv, worst
   * - 5
     - 4/1
     - 0.115
     - 80.0
     - 0.63
   * - 5
     - 2/2
     - 0.0998
     - 77.5
     - 0.55
   * - 5
     - 1.5/3
     - 0.092
     - 74.0
     - 0.56
   * - 5
     - 2/4
     - 0.091
     - 69.2
     - 0.55
   * - 6
     - 4/1
     - 0.098
     - 75.5
     - 0.68
   * - 6
     - 3/1.5
     - 0.094
     - 73.8
     - 0.70
   * - 6
     - 2/2
     - 0.091
     - 72.6
     - 0.70

Six tail units with the 4/1 sinks were chosen. That estimate counted
flicker noise from 10 Hz and left out the noise sampled onto the top plates
and onto C_f, so it neither erred high nor covered the budget line. Section
5.9 replaces it.

5.8 Layout of the core
----------------------

The core is drawn by layout/resamp.py. Each failure below was met while
drawing it, and the figures come from ``signoff run signoff/resamp.toml`` or
from the converter benches run on the extraction.

Magic counts m4 over a capm as m4 over the bottom plate, with fringe up to
8 um away. With every C_f top plate covered by m4, the extraction put
10.2 fF from sum to out, about 5 % of C_f. Each C_f unit now has one via3 at
its edge with a short strap to a summing-node unit, and the summing node
runs around C_f through the left dummy column, with a vss bridge where it
crosses the out m2. That leaves 0.69 fF, of which about 0.48 fF is the four
C_f contacts under the via3 enclosure rule. This capacitance is real
feedback capacitance that CDAC1's undrawn units do not match, and it is the
main part of the rise in the residue error from the schematic to the
extraction.

Tap pickups were first placed only clear of other nets' metal, so some
landed beside straps of their own net and broke the m1 and via spacing in
both decks. They now keep clear of all metal 1. The reset switch sat
0.17 um from its dummy (difftap.3 needs 0.27 um) and was moved. A reset
switch with 0.6 um source and drain cut the sum-to-out coupling by only
0.026 fF but moved the ff_hot residue error from 0.96 to 1.26 mV (with five
tail units), because
Magic gives the dummy's source the whole summing-node diffusion and counts
that area about twice, so it was drawn back at minimum size.

Splitting devices into fingers lowered the open-loop gain by about 1.1 dB
(NMOS cascodes 0.46 dB, mirror 0.42 dB, PMOS cascodes 0.32 dB), measured on
schematics split the same way. This costs about 0.06 mV of static error and
was accepted.

5.9 Noise with its sampling instants
------------------------------------

ranoise now sums three estimates from .noise, each on a copy of the
extracted core in the configuration of its instant:

- amplification: the output spectrum with the top plates on the summing
  node, weighted by the sampling function of the reset release and the
  CDAC2 sample, \|2 sin(pi f dt)\|^2 with dt = 8 clocks. The weight is
  integrated over each frequency step. It averages 2 above 1/dt, so the
  white part is counted as if both samples were independent, which errs
  high because the reset release is also the third term.
- top-plate sample at k = 7.5: the amplifier in reset with CDAC1 and C_h
  on the summing node and CDAC2 off, the charge frozen on the top plates
  referred to the output through (C_top + C_par)/C_f. The switches' own
  kT/C is CDAC1's sampling noise, which the model adds apart.
- C_f reset at k = 17.5: the charge frozen on the summing node, referred
  through C_sum/C_f.

A hand estimate of each term at ff_hot, with the kit's LVT thermal factor
(about 1.2) and the operating point of the schematic, lay within 0.83 to
1.13 times the .noise figure (0.44 against 0.53 mV, 0.59 against 0.52 mV
and 0.17 against 0.19 mV at the output). On the amplifier of section 5.7
the total read 0.139 mV at tt, 0.119 mV at ss_cold and 0.165 mV at ff_hot
at the input, against the 0.10 mV row. Two mended designs were drawn, and
each was run on its extraction through ranoise, raloop, rastep and
biaswake at the three corners (``signoff sim signoff/colsar.toml ...``).

.. list-table::
   :header-rows: 1

   * - Design
     - ranoise vin_rms_mv, tt / ss_cold / ff_hot
     - raloop pm_deg, worst
     - biaswake settle_us, worst
   * - section 5.7 (15 uA tail, six sum units)
     - 0.139 / 0.119 / 0.165
     - 74.3
     - 0.27
   * - 1: 5 uA mirror units (35 uA tail, 20 uA sources a side), 30 load
       units from out to vss in place of the six sum units
     - 0.076 / 0.064 / 0.092
     - 76.7
     - 0.24
   * - 2: pair 45 um wide, 24 load units
     - 0.078 / 0.065 / 0.094
     - 72.5
     - 0.23

The sample term falls with the pair's transconductance, the amplification
term with the load on out over the feedback factor, and the C_f reset term
with C_sum/C_f, so the sum units moved to out. Design 1 settled its
negative step with a time constant of about 96 ns at ss_cold, so design 2
widened the pair and took six load units off. The OTA draws 58.5 uA at tt
with the pin current, under the 60 uA target, and the analog power at tt
rose from 0.070 to 0.108 mW. Schematic sweeps at ff_hot gave 0.135 mV with
the sum units moved alone, 0.121 and 0.111 mV with a 30 uA tail and 6 or
12 load units, 0.101 mV with 35 uA and 20 units, and 0.089 mV with
37.5 uA and 30 units, which was dropped because its sinks ran at 1.25 uA,
where a 5 % mirror error starves them.

Magic met two rules while the load units were drawn: an m3 pad with via2
and via3 in the 1.2 um gap between MIM bottom plates breaks capm.2b and
capm.11, so the load units carry out on their bottom plates, like C_f, and
vss on their tops. Their netlist lines name the top plate first, as LVS
reads a MIM. The extraction still holds 0.70 fF from sum to out.

5.10 Gain of the residue steps
------------------------------

With the amplifier of section 5.9, rastep on the extracted core read
1.63 mV (tt), 1.91 mV (ss_cold) and 1.79 mV (ff_hot), against the
residue_settling limit of 1.9 mV, and a sign-off run failed it at ss_cold.
Both steps came out short of 250 mV: the negative step by 1.14 to 1.65 mV
and the positive step, which takes the output to 0.99 V, by 1.63 to
1.91 mV. A static ratio change (below) took 1.1 to 1.6 mV off both
steps alike, so the error was static, not settling. Of the common 0.46 %
at tt, the 0.70 fF of
extracted wiring from sum to out (section 5.8) gives 0.33 %; the rest, and
the spread over the corners, is the finite loop gain, which falls at the
top of the swing, where the PMOS cascodes have the least voltage.

The four C_f units are now drawn 4.97 um wide in place of 5 um, so C_f is
0.6 % below C_DAC1/8 and the wiring and the loop gain bring the steps back
to the capacitor ratio. Every C_f unit keeps its place, via and perimeter
share, so the ratio still tracks CDAC1 over the MIM corners. On commit
99b8ff6, ``signoff sim signoff/colsar.toml rastep`` on the extracted core
read an error of 0.34 mV (tt), 0.45 mV (ss_cold) and 0.31 mV (ff_hot), with
the positive step still the worse one; the steps' spread between the two
ends of the range goes to the model through gain_low and gain_high. The
same runs held comparator 1's tail hold of section 6.6, which moved the
zero-residue output by -3 to -4 mV, an offset common to the three frames.

The same sign-off run had also stopped levels48 at ff_hot: the upper path
read code 46 over the whole swept LSB, so its step lay outside the sweep
and no gap could be taken. The two paths differ by one stage-1 unit of
32 LSB, so a residue gain 0.7 % short moves them apart by about 0.2 LSB,
which with the converter's offset took the upper path's step below
47.5 LSB. With the trimmed C_f, levels48 and levels528 stepped inside the
sweep at every corner, with gaps of 0 to 0.125 LSB (section 9).

5.11 Settling at slow transistors and 85 C
------------------------------------------

With the amplifier of section 5.9, rastep on the extracted core read
2.62 mV at ss, 1.62 V, 85 C and 2.12 mV at ss, 1.98 V, 85 C (res and cap
high), against the 1.9 mV of residue_settling, while the sign-off corners
read at most 1.27 mV (``signoff sim signoff/colsar.toml rastep`` on commit
7df2dc0). Neither the sign-off corners nor the crossings of section 8.1
paired slow transistors with 85 C. Both steps came out short, the positive
one by more. raloop put the amplification loop's crossing at 1.71 MHz there
against 2.22 MHz at tt, a time constant of 93 ns, and a 250 mV step needs
4.9 time constants to come within 1.9 mV while the sequencer gives 469 ns,
5.0 of them. The input pair carried 16.6 uA a side at ss and 85 C with a
gm/Id of 19.8 /V, so it is weakly inverted, its transconductance follows
its current and falls as kT/q rises.

Each row of the table below comes from raloop, ranoise and rastep on a
copy of the schematic core, with every other block extracted, at ss,
1.62 V, 85 C (res and cap high), ss_cold and ff_hot. The crossing is that of
amplification at ss and 85 C, the phase margin the worst over the three
corners and their three loop configurations, and the noise the ff_hot
estimate. Every source unit carries 5 uA, so a cascode branch carries the
source current less half the tail.

.. list-table::
   :header-rows: 1

   * - Tail units, source units a side, load units
     - Branch current
     - Crossing at ss, 85 C
     - Phase margin, worst
     - ranoise vin_rms_mv, ff_hot
     - rastep err_mv at ss, 85 C
   * - 7, 4, 24 (section 5.9)
     - 2.5 uA
     - 1.77 MHz
     - 76.5 deg
     - 0.0862
     - 1.59
   * - 7, 4, 12
     - 2.5 uA
     - 2.46 MHz
     - 71.9 deg
     - 0.0953
     - not run
   * - 8, 5, 20
     - 5 uA
     - 2.25 MHz
     - 77.4 deg
     - 0.0921
     - not run
   * - 8, 5, 24
     - 5 uA
     - 2.04 MHz
     - 78.5 deg
     - 0.0895
     - not run
   * - 9, 5, 24
     - 2.5 uA
     - 2.18 MHz
     - 74.1 deg
     - 0.0839
     - not run
   * - 9, 6, 24
     - 7.5 uA
     - 2.26 MHz
     - 78.4 deg
     - 0.0897
     - not run
   * - 10, 6, 24
     - 5 uA
     - 2.45 MHz
     - 76.2 deg
     - 0.0865
     - 0.51
   * - 10, 6, 24, pair 60 um wide
     - 5 uA
     - 2.48 MHz
     - 73.9 deg
     - 0.0858
     - not run
   * - 12, 7, 24
     - 5 uA
     - 2.83 MHz
     - 73.7 deg
     - 0.0845
     - 0.42

Fewer load units speed the loop but widen the noise bandwidth, and a
7.5 uA branch raises the sinks' share of the noise. With 2.5 uA branches
a few percent of mirror error starves the sinks (section 5.9). Ten tail
units and six source units a side were chosen: the crossing at ss and 85 C
rises by 38 %, a time constant of 65 ns, and the noise and the phase
margin stay where they were. A 60 um pair adds its gate capacitance to the
summing node and gives little, and twelve tail units cost 10 uA more for
0.4 MHz. The OTA's supply current rises by 20 uA.

The bias mirror row now holds thirteen fingers (ten tail units, the two
diode units and the PMOS bias source) and the source row thirteen (twelve
sources and the PMOS diode), each with its end dummies, so the pcasc
source and the pin switch moved to the NMOS cascode row and the PMOS
cascodes to the bias row as four 2/0.5 fingers each, with m3 trunks to the
fold tracks. The first placement put straps of the bias row, which rise
through the vdd rail, on the same x as the source row's vdd straps, which
fall to it, and a source row drain 0.2 um from an input pair drain on the
same track (via and m1 spacing), so the islands were moved until every
crossing strap clears its neighbours.

``make settling`` runs raloop, ranoise, rastep and biaswake on the extracted
core at the twelve crossings of supply and temperature with tt, ss and ff
(ss with res and cap high, ff with res and cap low, tt nominal) and at the
two corners of section 8.1. The table gives rastep's err_mv, the worst
phase margin of raloop's three configurations and ranoise's vin_rms_mv,
each before the change (a scratch configuration with the same corners and
benches on commit 7df2dc0) and after it (``make settling`` on commit
7ad2d3d, 12 min on 8 cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - rastep before
     - rastep after
     - Phase margin, before and after
     - ranoise, before and after
   * - tt_cold_low_supply (tt, 1.62 V, -20 C)
     - 0.23 mV
     - 0.34 mV
     - 75.2, 74.6 deg
     - 0.064, 0.065 mV
   * - tt_hot_low_supply (tt, 1.62 V, 85 C)
     - 1.09 mV
     - 0.65 mV
     - 76.0, 75.7 deg
     - 0.080, 0.080 mV
   * - tt_cold_high_supply (tt, 1.98 V, -20 C)
     - 0.52 mV
     - 0.41 mV
     - 76.5, 76.1 deg
     - 0.065, 0.066 mV
   * - tt_hot_high_supply (tt, 1.98 V, 85 C)
     - 0.94 mV
     - 0.55 mV
     - 77.0, 76.7 deg
     - 0.081, 0.081 mV
   * - ss_cold (ss, 1.62 V, -20 C)
     - 1.27 mV
     - 1.02 mV
     - 76.9, 74.3 deg
     - 0.060, 0.062 mV
   * - ss_hot_low_supply (ss, 1.62 V, 85 C)
     - 2.62 mV
     - 1.30 mV
     - 79.1, 78.3 deg
     - 0.074, 0.075 mV
   * - ss_cold_high_supply (ss, 1.98 V, -20 C)
     - 1.11 mV
     - 0.85 mV
     - 79.1, 79.1 deg
     - 0.061, 0.062 mV
   * - ss_hot_high_supply (ss, 1.98 V, 85 C)
     - 2.12 mV
     - 1.02 mV
     - 79.5, 79.6 deg
     - 0.075, 0.076 mV
   * - ff_cold_low_supply (ff, 1.62 V, -20 C)
     - 0.78 mV
     - 0.86 mV
     - 71.7, 71.3 deg
     - 0.069, 0.070 mV
   * - ff_hot_low_supply_rc_low (ff, 1.62 V, 85 C)
     - 0.70 mV
     - 0.55 mV
     - 72.8, 72.3 deg
     - 0.086, 0.087 mV
   * - ff_cold_high_supply (ff, 1.98 V, -20 C)
     - 0.94 mV
     - 0.67 mV
     - 73.8, 73.0 deg
     - 0.070, 0.070 mV
   * - ff_hot (ff, 1.98 V, 85 C)
     - 0.87 mV
     - 0.83 mV
     - 74.5, 73.6 deg
     - 0.087, 0.087 mV
   * - ss_cold_rc_low (ss, 1.62 V, -20 C, res and cap low)
     - 0.81 mV
     - 0.78 mV
     - 70.3, 68.2 deg
     - 0.070, 0.071 mV
   * - ff_hot_low_supply (ff, 1.62 V, 85 C, res and cap high)
     - 2.33 mV
     - 1.19 mV
     - 78.3, 78.3 deg
     - 0.073, 0.074 mV

Every crossing now holds residue_settling, the worst being 1.30 mV at ss,
1.62 V, 85 C, and biaswake reads at most 0.23 us. The phase margin fell by
up to 2.6 degrees (ss_cold), and the least is 68.2 degrees at
ss_cold_rc_low. The noise estimate moved by at most
0.002 mV. At ss, 1.62 V, 85 C the output error of the negative step falls
by a factor of about 0.62 every half clock, a time constant of about 65 ns,
and about 0.2 mV of it is left at the CDAC2 sample. The rest is static and
follows the capacitor corner: at ss with res and cap high both steps are
0.38 and 0.52 % short, at ff_hot (res and cap low) 0.33 and 0.10 % long.
The C_f trim of section 5.10 centres that spread, and the model takes it
through gain_low and gain_high.

6. Sequencer
============

6.1 Last code before power-down
-------------------------------

The plan cleared the pipeline-valid bit with pd_ana at k = 26, while stage 2
still owed the code of that frame and delivered it at k = 7 of the flush. A
scratch Icarus run of the sequencer with a behavioural converter, pd raised in
eight successive frames, delivered 1 code with dvalid out of 9 owed with that
rule, and all 9 once the bit was cleared only by its own strobe and by reset.
The wake bench now ends every frame in power-down and counts codes that come
without dvalid (row pd_entry_last_code, 0 at every corner).

6.2 Comparator strobes through a clock gate
-------------------------------------------

The comparator strobes were the AND of a flip-flop and the inverted clock.
A synthesised AND of that kind can glitch once the flow resizes or
restructures it, and the flow cannot time its output as a clock. Each strobe
now comes from a latch-based clock gate (colsar_icg in rtl/colsar_seq.sv),
which the flow maps to the kit's sky130_fd_sc_hd__dlclkp_1 and simulation
models as the same latch and AND. The function is unchanged: conv8 at tt
gave the same eight codes and 0.51 LSB before and after. conv8 now counts
the pulses at the strobes' kit buffers (strobe_sequence_stage1 and
strobe_sequence_stage2), and the sequencer bench checks five and six pulses
a frame with no glitch.

6.3 Glitching decodes in the switch controls
--------------------------------------------

The first routed sequencer was read for outputs that are not a single
register. The CDAC1 reference-switch enable (dac1_on) was a decode of k,
which can glitch at the 7 to 8 edge, where the input gates are just
opening, and park2 was the complement of run OR flush, which change
together at power-down entry and could close the CDAC2 top switch on the
last sampled residue. The zero-delay co-simulation shows neither, and the
flow does not check for glitches. Fix: both are registers (dac1_span, and
park2 from the next state of run and flush). The sequencer bench, which
checks every control at every half clock, gave 0 failures before and after.

6.4 Flow
--------

``make flow`` (flow/run.py) takes colsar_seq through the stock ORFS flow on
sky130hd at 32 MHz, with CORNERS = slow fast on the kit's ss at -40 C and
1.60 V and ff at -40 C and 1.95 V, the libraries nearest to the supply and
temperature range that are slowest for setup and fastest for hold in this
block, and a derate of 0.95 early and 1.05 late in the SDC. The comparator
decisions arrive at most 13.4 ns after the falling edge (a 2 ns strobe
budget and comparator 1's 11.4 ns at ss_cold_rc_low), the switch controls
must settle within a third of a half period (5.2 ns) of their edge, and
the strobes within 2 ns. A first budget of 4 ns for the controls failed
by 0.35 ns. With dont_touch on the gating cells the clock tree step
stopped (ODB-0370) and their supply pins were left open (ODB-0383), so the
cells are kept by a check of both netlists instead. The stock clock tree's
non-default rule stopped repair after global routing (ODB-0445), so the
tree is built without it. On commit 7768433 the flow took 99 s on two
threads for 416 cells besides taps in a 44.16 x 239.36 um column strip,
with a setup slack of 0.619 ns, a hold slack of 0.202 ns and no routing,
antenna, slew or capacitance violation. The flow's DRC is the router's
own. The KLayout and Magic decks and LVS are not run on the routed
sequencer. The transistor benches switch the sequencer's outputs 0.2 ns
after each clock edge (the d_cosim delay), while the routed block takes up
to about 5 ns at the slow corner. The flow's output budgets bound those
delays, but no transistor bench simulates them.

6.5 Wake frames against settled frames
--------------------------------------

The wake bench fitted its line to the wake frames alone, so a shift common
to them all was removed with the offset. Each wake deck now ends in six
settled frames and prints wake_N for every frame, and linearity fits the
settled frames and judges the wake frames against that line, the path that
redund's forced frames take. One deck with all eight cycles and eight
settled frames ran past signoff's 30-minute limit at ss_cold on a shared
machine, so the cycles are split between wake, which keeps the 20.6 us line
blanking and two short cycles, and wake_short with the other five. The
first settled inputs all had the same fraction of an LSB, so the line
passed through every settled code exactly and its offset carried that
fraction's quantisation error of up to half an LSB. The settled inputs now
sit half-way between stage-1 levels with their fractions spread evenly.

6.6 Shift of the first frame after a wake
-----------------------------------------

At ss_cold a 48.0 LSB input converted to 49 in the first frame after the
reset and after a 20.6 us power-down, and to 48 in settled frames (scratch
decks with a constant input). The residue was 1.2 and 1.8 mV high at the
CDAC2 sample, with two causes.

- Comparator 1's tail node floated while its clock was low and kept
  charging for microseconds after each strobe. At the CDAC1 sample it sat
  16 to 72 mV higher after a wake than 22 clocks after a strobe, the input
  pair's gate charge differed, and once the first strobe reset the tail it
  left the top plates and C_h 0.13 to 0.41 mV low. A PMOS (0.42/0.25 um)
  now holds the tail at vdd while the clock is low, so every strobe starts
  from the same state. It moved c1off's systematic offsets by less than
  1 uV on the schematic and delays the decision by 0.6 to 1.2 ns at tt. It
  is drawn beside the tail in a well of its own (layout/comp1.py), and on
  the extraction it moved the systematic offset at trial code 11111 by
  +52 uV (tt), +1 uV (ss_cold) and +52 uV (ff_hot) and at 00001 by less
  than 1 uV (``signoff run signoff/comp1.toml`` on commit 2b6db76). Its
  first drawing failed DRC in both decks (li.5): the li strap from the
  source to the well's n-tap was no taller than the tap's licon, so the
  0.08 um enclosure on two adjacent sides was missing, and the tap now has
  its own li pad.
- The first frame after a power-down ran stage 2 at k = 0 to 5 with the
  code that the flush left. That lifted the floating CDAC2 top plate to
  1.1 V, and the top switch dumped its charge into vcm at k = 7 (+3 mV), so
  the amplifier's reset level was still 0.18 mV high when CDAC1 sampled.
  The sequencer now clears the stage-2 code and trial registers while
  stage 2 is idle. The logic bench and the flow were rerun (0 failures,
  setup slack 0.572 ns, hold slack 0.195 ns, no violations).

With the sequencer change alone, the frame after the 20.6 us power-down
read 0.46 LSB high at the residue, because the two causes had partly
cancelled. With both changes the wake frames sat within 0.02 LSB of the
settled frames at the residue at tt, ss_cold and ff_hot (scratch runs on
the schematic comparator with the extracted amplifier core of section 5.7).

7. Known effects
================

7.1 Offset of the amplifier steps
---------------------------------

rastep reads an offset common to both steps of -6.6 mV (ss_cold) to
-17.8 mV (ff_hot) on the extracted core. It is measured from the output
level just after the reset opens, so it holds the reset switch's injection
but not the shift of the stage-2 window, which the OTA offset sampled in
reset largely cancels. The converter's own offset from the fits of conv8 and
redund lies between -1.5 and +0.6 LSB, and the redundancy row holds the
stage-2 share of the redundancy directly.

7.2 Switching transients
------------------------

The switched well removes every static forward bias, but during an SAR
handover the PMOS of a group that is set turns on about 0.12 ns before its
NMOS turns off, because the PMOS gate goes through one inverter and the NMOS
gate through a two-stage buffer. The rising plate of a 16-to-8 handover
undershoots to -0.28 V at ss_cold (about 20 fC of crowbar charge), and in CDAC2 the
floating plates rise up to 0.22 V above vref during the 31 ns gap after the
input gates open (scratch run at ff_hot). The junction currents at these
voltages are negligible.

8. Recorded sweeps
==================

8.1 Crossings
-------------

``make crossings`` runs each block's shortest bench, and conv8, once at two
corners of the project configuration sweeps/crossings.toml that pair process,
supply, temperature and passives unlike the sign-off corners:
ss_cold_rc_low (ss, 1.62 V, -20 C, res and cap low) and ff_hot_low_supply
(ff, 1.62 V, 85 C, res and cap high). The resamp core and comparator 1 are
extracted, the other blocks are schematics. The table gives the run on a
clean clone of commit 50927e1.

.. list-table::
   :header-rows: 1

   * - Bench (figure)
     - ss_cold_rc_low
     - ff_hot_low_supply
     - Limit or gate
   * - c1off (offset_mv, offset_low_mv), nominal
     - 0.48, -0.13 mV
     - -0.27, 0.61 mV
     - 1 mV without mismatch
   * - comp_check (c1_errors, c2_errors)
     - 0, 0
     - 0, 0
     - 0
   * - comp_check (c1_t_decide_ns, c2_t_decide_ns)
     - 15.8, 7.4 ns
     - 10.1, 4.2 ns
     - 31 ns strobe
   * - vingate (dv_mv)
     - 0.10 mV
     - 0.096 mV
     - 0.5 mV
   * - raloop (pm_deg)
     - 67.8 deg
     - 75.1 deg
     - 60 deg
   * - biaswake (settle_us)
     - 0.21 us
     - 0.25 us
     - 2 us
   * - rastep (err_mv)
     - 0.20 mV
     - 1.43 mV
     - 1.9 mV
   * - conv8 (err_lsb, power_mw)
     - 0.50 LSB, 0.094 mW
     - 0.41 LSB, 0.097 mW
     - 1.5 LSB, 0.8 mW

Every block works at both crossings. The residue error at
ff_hot_low_supply is the closest to its limit (75 %): at 85 C and 1.62 V
the weakly inverted input pair has less transconductance and the PMOS
cascodes less headroom at the top of the swing, and cap high adds load, so
both steps come out short (0.87 and 1.43 mV) where the sign-off corners,
for which the C_f trim of section 5.10 was set, read within 0.45 mV.
Comparator 1 decides 4.4 ns later at ss_cold_rc_low than on the commit of
the previous table, as its tail now starts each strobe from vdd
(section 6.6), still within half of its 31 ns strobe. No block was mended,
and no row was added.

8.2 Whole converter with mismatch
---------------------------------

``make mismatch`` runs dec8 and redund at ss_cold and ff_hot, each nominal
and with the ten fixed mismatch seeds 1 to 10 (``signoff sim
signoff/colsar.toml dec8 redund --corner ss_cold,ff_hot --samples 10``),
with the extracted amplifier core and comparator 1 and the other blocks as
schematics. The table gives err_lsb for the nominal run and the ten seeds,
from a run on a clean clone of commit 50927e1 (20 min 44 s on 6 jobs).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Nominal
     - Seeds 1 to 10
     - Fitted offset, seeds
   * - dec8
     - ss_cold
     - 0.20
     - 0.20 to 0.51
     - -2.00 to -0.46 LSB
   * - dec8
     - ff_hot
     - 0.39
     - 0.20 to 0.67
     - -3.50 to -2.00 LSB
   * - redund
     - ss_cold
     - 0.00
     - 0.00 to 0.52
     - -2.09 to -0.50 LSB
   * - redund
     - ff_hot
     - 0.52
     - 0.00 to 1.00
     - -3.50 to -1.94 LSB

Every code of every seed lies within 1.5 LSB of its line (1.00 LSB at
worst, one code step on the forced frames at ff_hot). No failure was met.
The fitted offset of the ideal quantiser is -0.5 LSB, so the untrimmed
offset error ranges from -3.0 to +0.04 LSB over these seeds, 1 to 2 LSB
lower than in the earlier run of this sweep, which came before the
CDAC2 switches of section 4.8, the amplifier of sections 5.9 and 5.10
and comparator 1's tail hold; the shares of these changes were not
separated.

9. Sign-off run time
====================

The whole ``signoff run signoff/colsar.toml -j 8`` on commit a92887c took
9 min 8 s on 8 cores (56 min of CPU). On commit bbe3964 ``.ci/run`` on a
clean clone, with the build of the sequencer and the layout, the tests and
both configurations, took 14 min 52 s on 8 cores, within the 30 minute aim:
877 s for colsar.toml and 6 s for resamp.toml. The c1off bench behind the
real CDAC1 costs about 60 min of CPU for its 40 samples. Against
comp1_offset the comparator-1 fault would rerun all 40 of them, so it is
entered against comparator1_systematic_offset, the nominal c1off runs at
the three corners, which took 88 s.

On commit dacd960, with the model, the sequencer bench and the flow,
``.ci/run`` on a clean clone took 27 min 42 s on 8 cores, within the 30
minute aim but with little to spare. colsar.toml took 1648 s, of which the
rows took 994 s and the three planted faults 652 s, and resamp.toml 5 s.
The CDAC1 fault reruns the whole model bench at each corner (about 6.5
minutes of one thread each, with conv8 at 137 to 145 s and c1off at 92 to
97 s of it), and took the model's SNDR to 33.8 to 34.0 dB. The sequencer
fault gave 3227 failures on the logic bench, and the comparator-1 fault
-15.9 to -19.2 mV of systematic offset.

With the offset searches at a 200 ps step (section 2.6), ``.ci/run`` on a
clean clone of commit 1132e82 took 18 min 55 s on 8 cores: colsar.toml
1118 s (rows 634 s, faults 484 s) and resamp.toml 7 s. A c1off sample now
takes 25 to 31 s, and the model bench 224 to 248 s a corner (c1off 26 s,
s2off 14 to 17 s). Every figure outside the two searches and the model came
out as on dacd960; comp1_offset moved from 4.60 to 4.62 mV, the systematic
offsets by at most 14 uV, and the model's worst SNDR stayed at 60.24 dB
(ff_hot). All four planted faults were caught again, with the same
figures as on dacd960 (33.8 to 34.0 dB, -15.9 to -19.2 mV, 3227 failures,
and the layout fault in resamp.toml's LVS).

On commit 50927e1, with comparator 1 drawn, the levels, wake_short and
raoffset benches and the model's mismatch runs, ``.ci/run`` on a clean
clone took 24 min 6 s on 8 cores: colsar.toml 1387 s (rows 1306 s, the
three faults 80 s), comp1.toml 44 s and resamp.toml 6 s. conv8 took 139 to
148 s a run, against 128 to 145 s on 1132e82, so the machine was of about
the same speed. The rows cost about 3 hours of CPU in all; the longest
runs were wake (503 to 537 s), levels48 and levels528 (318 to 391 s),
wake_short (289 to 320 s), dec8 (271 s) and the model bench (252 to 275 s
a corner with four block runs at a time, 2431 s of CPU over the three
corners, of which its own conv8 is about 450 s). The 43 c1off runs took
29 to 38 s each. Three choices keep the run within 30 minutes: the CDAC1
fault is entered against cdac1model, which runs c1caps and the model alone
(1 to 2 s a corner) in place of the whole model bench; the model's
comparator-1 spread comes from four c1off seeds at both codes; and the
stage-1 path gap is split into one bench a level, so that no run holds
both sweeps. The CI run of commit 5ff532e, before the C_f trim, took
55 min 30 s and failed residue_settling and levels48; its machine's speed
was not recorded.

With the whole column drawn, ``.ci/run`` on a clean clone of commit
5e8923b took 30 min 58 s on 8 cores: colsar.toml 1666 s (rows 1594 s,
faults 71 s) and the five block configurations 182 s one after another.
Every run holds more nodes on the extractions: conv8 took 177 to 211 s,
wake 641 to 718 s and levels48 and levels528 368 to 439 s. On commit
bcca672 the levels benches run at a 0.5 ns maximum step (section 11.9),
which took them to 782 to 900 s, and the block configurations run beside
colsar.toml. ``.ci/run`` on a clean clone then took 35 min 41 s: colsar.toml
2132 s (rows 2041 s, faults 90 s), the block configurations 20 to 179 s
each beside it. This misses the 30 minute aim by 5 min 41 s. The levels
benches now cost about 4900 s of the run's CPU, wake about 2100 s and the
40 c1off samples about 1400 s. A finer step only around comparator 2's
decisions, in place of the whole run, is the next saving to try; no case
or corner has been dropped for time.

On commit 7ad2d3d, with the amplifier of section 5.11 and its two rows at
ss and 85 C, ``.ci/run`` on a clean clone took 32 min 0 s on 8 cores:
colsar.toml 1910 s (rows 1838 s, faults 71 s), the block configurations
26 to 200 s each beside it. This misses the 30 minute aim by 2 min. The
two new rastep runs took 85 and 91 s of one thread each, and wake,
levels48 and levels528 took 600 to 650 s a run.

10. Model
=========

10.1 Parameters
---------------

The model bench (``python3 -m colsar.modelbench``, run by ``signoff sim
signoff/colsar.toml model --corner X``) simulates, at its own corner and on
the same netlists as every other bench (the amplifier core extracted), the
runs that give the model its parameters, and then the transistor converter
on the eight conv8 inputs. Benches share no results, so each run is made
again inside this bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Parameters
     - Time, one thread
   * - c1caps (AC, 1 MHz)
     - share of each CDAC1 group in the top-plate capacitance, and that
       capacitance
     - 1 s
   * - s2off (13-trial search)
     - stage-2 trip point behind the real CDAC2 and its switch drivers, as
       an offset at the amplifier output
     - 56 to 64 s
   * - rastep
     - residue gain (C_top/C_f with the loop gain and 500 ns of settling)
       and the output at zero residue, from the two steps of the drawn core
     - 37 to 47 s
   * - c1off (nominal)
     - comparator 1 systematic offset, mean of trial codes 11100 and 00001
     - 86 to 100 s
   * - c1noise, ranoise
     - comparator 1 noise and the amplifier's output noise, estimates from
       .noise
     - 4 s
   * - conv8
     - transistor codes for model_agreement
     - 132 to 154 s

The random parts come from the kit: MIM units from its area coefficient
(sw_mm_cmim, 0.47 % um) and the unit sizes in the netlist, the comparator
and OTA pair offsets from the kit's Vth coefficient of the input device and
the pair area in the netlist. The pair coefficient alone gives comparator 1
a sigma of 1.12 mV, below the 1.5 mV that the 40-sample c1off run implies,
because the latch and the switch imbalance are left out. Comparator 2 noise
is comparator 1's .noise estimate scaled by the square root of the pair-area
ratio, since both share their core. The model leaves out slewing (the
settling error enters as part of the residue gain), reference bounce during
the SAR and any code dependence of the switch injection. A corner takes
about 6.5 minutes of one thread, 10 s of which is the model over 20 seeds.

10.2 Group weights with the reference-pin coupling
--------------------------------------------------

The first c1caps read each group's weight as the top-plate response to an
AC source on vref with only that group on vref. The weights came out
non-binary: each group carried about 0.5 fF more than its units (the
16-unit group read 15.84 times the 1-unit group). The vref pin reaches the top plates
through the PMOS wells and switch junctions by itself, 3e-4 of its swing,
and that share was added to every group. In the converter vref is static,
so this coupling never moves the top plates. With it, the model at tt
(commit f6fa107) gave an interstage gain of 8.094 instead of 7.993, DNL up
to 0.63 LSB and an SNDR of 58.3 to 59.3 dB. Fix: a first run with every
group on vss measures the coupling, and its complex response is taken off
each group's. The weights are then binary within 0.01 %, and the half-units
read 0.495 units. With the fix (commit 5a0ba94) the model gave 60.55 to
61.00 dB and DNL of 0.13 to 0.35 LSB at ss_cold, and 60.26 to 60.65 dB and
0.08 to 0.30 LSB at ff_hot, over the 20 seeds.

10.3 Agreement with the transistors
-----------------------------------

Without mismatch or noise, the model gives the transistor code on most
conv8 inputs and is one code away on the others (commit 5a0ba94, runs
``signoff sim signoff/colsar.toml model --corner tt,ss_cold,ff_hot``).
At tt the one difference is at 0.0305 V (31.23 LSB), where the model's
transition to code 31 lies at 31.237 LSB, 0.007 LSB above the input. The
row allows one code, and an input this close to a transition can always
differ by one.

10.4 End codes of the DNL ramp
------------------------------

With the C_f trim of section 5.10, a sign-off run of the whole
configuration (on commit 99b8ff6, all rows met) read a largest model DNL
of 0.81 LSB at ff_hot, against the 0.7 LSB stretch row, from two seeds of
twenty (0.66 and 0.81 LSB), both at code 1022. The model's zero-residue
output there is 23 mV below vcm, so the converter reads about 3 LSB low,
and the mismatch draws of the amplifier and comparator-2 offsets add a
further LSB or so. The ramp passed full scale by only 2 LSB, so it stopped
inside code 1022 and that code read short: the figure measured the offset,
not the code widths. The ramp now passes each end by 16 LSB. On the same
block runs the largest DNL became 0.32 LSB (tt), 0.36 LSB (ss_cold) and
0.31 LSB (ff_hot), and a test converts an ideal converter 4 LSB low with
both ramps.

11. Drawn column
================

CDAC1 with C_h, CDAC2 and comparator 2 are drawn by layout/cdac1.py,
layout/cdac2.py and layout/comp2.py, and each is signed off alone by its
own configuration. The figures below come from ``signoff run`` of those
configurations and from ``signoff sim`` runs of their benches, at the
commits named; the whole converter's figures are in section 9 and in the
datasheet.

11.1 CDAC1 array and its rules
------------------------------

The 35 units of CDAC1 and the 35 of C_h form one array of 20 rows, CDAC1
left of the axis and C_h its mirror image, each half two columns wide with
a side dummy column, a channel for the bottom-plate buses and dummy rows
at both ends. Every group but group 0 is a common centroid. Each unit
carries the same m4 spine over its own capm, which joins the spines above
and below it, and the gaps between plates hold no other m3.

Magic wants 1.34 um from a capm to any m3 that is not its own plate, so a
vss mesh in the 1.2 um plate gaps failed DRC (capm.11); the gaps stay empty
and the channel shield is the side dummy's plate, widened. A trunk via
0.7 um from the bottom dummy plate failed capm.2b_a, and the array moved up
0.6 um. LVS then refused the estimated wire loads of the netlist, which
were removed; it found the top net in two pieces where the half-units break
the column spines (now joined over the channel shield) and vss reached
only through the substrate (an m3 trunk at x = 0.9 um). LVS passed while
the dummies and the channel shields still floated: the extraction showed
them, with 31 fF to top, and an m2 step now ties them to the axis shield.

11.2 CDAC1 weights through the real drivers
-------------------------------------------

c1caps now runs one frame a group through the stage-1 driver cells of the
assembly, with comparator 1 in reset, and reads each group's weight as the
step of top minus ref over vref, with the top plates centred on 0.75 V. At
the default tolerances the top plates crept by 0.2 mV after each edge and
the schematic read 0.056 LSB of error; reltol 1e-6 brings that to
0.013 LSB. On the extraction the largest group error is 0.10, 0.09 and
0.12 LSB (tt, ss_cold, ff_hot; ``signoff run signoff/cdac1.toml`` on
commit 6b33e57), against 0.013 LSB on the schematic. The planted route
slip, a top spur 30 um down the MSB slice over and beside group 4's
bottom-plate trunk, reads 0.74 to 1.03 LSB; in m4 over the trunk alone it
moved the weight by only 0.25 LSB, which the row would not have caught.

11.3 Interstage gain of the drawn CDAC1
---------------------------------------

With CDAC1 extracted in every bench, rastep read residue steps 2.2 % too
large: 5.5 mV of error against the 1.9 mV of residue_settling at tt, and
a model DNL of 0.72 LSB (runs ``signoff sim signoff/colsar.toml model
--corner tt`` on commit 7e3199f). The extraction holds 20.13 fF from top
to b4 and 10.03 fF to b3, 1.26 fF a unit: Magic counts each unit's m4
spine over its capm as capacitance to the bottom plate, so C_DAC1 grew
against C_f, whose trim (section 5.10) was made with the schematic CDAC1.
Every unit of CDAC1 and C_h is now 4.88 um wide, 0.12 um less, which takes
off 1.26 fF at tt (the kit's 2.0 fF/um2 and 0.19 fF/um). rastep then reads
0.55, 1.27 and 0.87 mV (tt, ss_cold, ff_hot; commit 5e8923b) and the model
DNL 0.38 LSB at tt. The wiring does not follow the MIM's cap corners, so
the trim is exact at tt and leaves 0.2 % at the cap corners.

11.4 CDAC2 array
----------------

capm.2b asks for 1.2 um of metal 3 between the bottom plates of different
nets, so CDAC2's 1.2 um units cannot sit at the 0.84 um capm spacing, as
the plan assumed. Units of one net share a plate within a column (2.04 um
pitch) and columns stand 2.68 um apart, so 12 columns fit the strip and
the array needs 11 rows and a ring: the block is 39.3 x 57.9 um against
the 38 x 30 um of the plan. With m4 spines only beside the fixed group's
columns, those columns took more fringe and the fixed group read 0.27 to
0.44 LSB; a spine in every column gap brought it to 0.02 LSB and the bits'
largest error to 0.04 to 0.06 LSB (``signoff run signoff/cdac2.toml`` on
commit 9676a6f). The first c2caps moved the bits one edge after the fixed
units, so the floating bottom plates followed the top plate up; both now
move on the same code edge, as the sequencer does.

11.5 Comparator 2 and its hold array
------------------------------------

On its first extraction comparator 2 read -4.9, -3.5 and -7.8 mV of
systematic offset (tt, ss_cold, ff_hot) behind the schematic CDAC2. Two
causes were confirmed on edited copies of the extraction: 49 fF of m4
wiring on ref, about 43 uV a fF at tt and 79 uV at ff_hot, and 0.32 fF
from clk onto ref against 0.19 fF onto inp. The hold units are now wired
through channel lines and the hold switch sits inside the clk trunks,
which leaves 35.6 fF of wiring on ref and 0.20 against 0.19 fF of clk
coupling, and each hold unit is 1.14 x 1.13 um, smaller by its share of
the wiring. Cutting the bottom plate under the ref lines would have saved
3 fF but failed capm.2b and capm.11.

That trim was made against the schematic CDAC2 with its 20 fF wire
estimate. Once CDAC2 was drawn and lost the estimate, comparator 2 behind
the schematic CDAC2 read -4.8 mV at ff_hot (``signoff run
signoff/comp2.toml`` on commit e96d618). The drawn CDAC2 carries 64 fF of
its own top-plate wiring, so comp2.toml now drives comparator 2 from the
extracted CDAC2 and the column wiring, as the converter does, and reads
within the 4 mV of its rows at every corner. In the converter's own
configuration, with all five blocks extracted, s2off reads 0.34 and
0.11 mV at tt, -0.10 and -0.65 mV at ss_cold and 0.49 and 0.39 mV at
ff_hot.

11.6 Column floorplan and wiring
--------------------------------

layout/column.py stacks the sequencer, the five blocks and four rows of
driver cells in the 40 um strip and writes the capacitance of every run
between them into spice/colsar_wires.sp, from the blocks' port labels and
Magic's extraction rules. The drawn ports decide the stack: CDAC2 is
placed upside down so that its top plate faces comparator 2 and its
switches face their drivers, and comparator 2 mirrored so that its inp
lies under CDAC2's top-plate port. The runs inside the blocks, from a
block's edge to its port, are counted as m5 over the block's m4.

The sequencer's outputs are the open part of the plan: 17 lines run from
it to the stage-1 drivers past comparator 2, CDAC2 and the amplifier, and
17 to the stage-2 drivers past comparator 2 and CDAC2. Over a MIM array
only metal 5 is free, and at its 3.2 um pitch the strip holds 12 lines,
so the plan does not route yet. A 46 um strip with a channel beside the
blocks, or the stage-1 SAR register placed beside CDAC1, would close it.
In the benches these lines are driven from ideal bridges, so their load
is left out of the wiring netlist.

11.7 Sequencer floorplan
------------------------

flow/config.mk gave the sequencer a die 44.16 um wide. The die is now
40.02 um wide (77 sites in the core) and 266.56 um high, and the flow still
meets timing: setup slack 0.62 ns, hold slack 0.20 ns and no violation
(``make flow`` on commit 1735a7f).

11.8 vin disturbance from the drawn input gates
-----------------------------------------------

With CDAC1 simulated from its layout, vingate reads 1.32 and 6.24 mV at
tt, 1.28 and 6.10 mV at ss_cold and 2.19 and 6.30 mV at ff_hot (the cases
at 0.1 V and 1.0 V; ``.ci/run`` on a clean clone of commit 5e8923b),
against 0.5 mV, where the schematic read under 0.1 mV. The peak comes at
the code edge after the input gates open (k = 8.5). The extraction holds
3.7 fF from vin to the sampling array's bottom plates (1.17 fF to b4,
0.87 fF to b3, 0.57 fF to b2 and 0.25 to 0.31 fF to each of the others),
which lie between the source and drain straps of each open input gate.
When every plate steps from 1.0 V to vss, 3.7 fC reach the 0.55 pF of the
CDS stage's capacitor and the wiring, 6.7 mV, which decays with the
source's 5.5 ns. The schematic's devices hold no such capacitance, and
a layout cannot put a shield between a device's source and drain. The
disturbance comes after the sample is taken, so the conversion itself
does not see it, but the row holds the pin. Input gates with a middle
node grounded while they are open (a T switch) would take the coupling
to ground; they are not built, so the row stands in signoff/pending.

11.9 Decisions at an eighth of an LSB
-------------------------------------

At ff_hot, with every block extracted, levels48's lower path read 44, 45,
44, 45 on four inputs an eighth of an LSB apart, and levels528's upper path
525, 524 in the same way, so the post found no step and the rows gave no
value (``.ci/run`` on commit 5e8923b). An eighth of an LSB is 1 mV at the
amplifier output and about 0.85 mV at comparator 2, which is near what a
latch resolves with the benches' 2 ns maximum step (section 2.6). At a
0.5 ns maximum step the same run of levels48 gave monotonic paths and a
gap of 0.25 LSB (run time 624 s against 425 s), and levels528 -0.25 LSB;
at a 1 ns step levels528 read -0.375 LSB, so 1 ns had not converged. The
levels benches now run at a 0.5 ns maximum step (commit bcca672). The gaps
at ff_hot sit at the row's 0.25 LSB. Most of the gap at 528 LSB is CDAC1's
group weights: on the extraction group 4 reads -0.10 LSB against groups 3
to 0 together at +0.10 LSB (section 11.2), and the two paths differ by
exactly that switch.

11.10 Transistor SNDR against the model
---------------------------------------

The commands of ``make sndr`` on the design of commit bcca672 gave 60.82, 61.46 and 59.65 dB on
transistors and 61.27, 61.17 and 61.23 dB from the model on the same 128
inputs (tt, ss_cold, ff_hot). Every code that differs differs by one, and
always with the transistor code higher (29, 26 and 47 of the 128 codes),
so most of the difference is an offset of 0.2 to 0.4 LSB that the model
does not carry and that SNDR ignores. After a fitted line the transistor
codes leave 0.314, 0.289 and 0.356 LSB rms and the model's 0.296, 0.299
and 0.297 LSB rms, so at ff_hot the transistors carry about 0.2 LSB rms of
error that the model does not, which is the 1.6 dB. The sndr8 runs use
the converter benches' 2 ns maximum step, at which section 11.9 found
decisions an eighth of an LSB apart unreliable at ff_hot. A rerun at a
0.5 ns step, which would tell that apart from a stage-1 path error, has
not been made.

With the amplifier of section 5.11, ``make sndr`` on commit 7ad2d3d gave
60.93, 61.46 and 59.98 dB on transistors and 61.47, 61.14 and 61.39 dB
from the model (tt, ss_cold, ff_hot), every code within one of the
model's, so the gap at ff_hot is now 1.4 dB. The codes were not read
against a fitted line on this run.

