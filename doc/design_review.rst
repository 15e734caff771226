==============================
colsar design review findings
==============================

1. Scope
========

The architecture was reviewed before design work by working concrete cases
through it by hand: headroom, range, stability and start-up at the worst
corner, the sequencer's mode changes, the budgets and the CPU time of the
longest runs. A second reading of the plan and the specification added two
more cases (S1 and S2). The first working converter was then read as netlists
and waveforms and rerun on cases that its benches never used, which gave
L1 to L6. Taking the sequencer through the flow and its own bench gave G1
and G2. The converter with the drawn amplifier core was then read again and
rerun on cases that the project had never used (L8 to L15), and the plan for
drawing the rest of the column was read against the project (P1 to P5).
Reading the datasheet and the corner set of the drawn converter against the
benches gave D1 and D2.
Each finding that held is listed below with the fix
that the design carries and the bench or run that covers it. A bench named
here runs in CI through ``signoff run`` unless it is marked as a make target.

2. Findings
===========

The table gives each failing case, its severity, the fix and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In power-down the bias cell pulled the ibias pin to VSS. The bench's
       PMOS mirror then kept sourcing its full 10 uA, twice the power-down
       limit.
     - serious
     - A series switch at the pin opens in power-down, so the pin rises to
       the source's compliance and carries only leakage. The power-down
       figure sums the vdda, vref, vcm and ibias pin currents.
     - pd_current (pdcur, every corner at 85 C), bias_wake (biaswake starts
       with the pin at compliance)
   * - R2
     - Comparator 1 once compared the top plates against the summing node.
       Its kickback (2 to 13 fC) moved the lightly loaded summing node by
       tens of mV, which the OTA could not restore within the decision, and
       a 2 fC kick with a 10 mV offset gave a 5 LSB error at x = 548.
     - serious
     - Comparator 1 compares the top plates against the reference array
       C_h, sampled from the summing node at the same instant and matched to
       the top-plate capacitance. Kickback, switch injection and the OTA's
       offset and sampled noise land on both inputs as common mode.
     - decision_levels (dec8 at tt), dc_linearity (conv8, every corner),
       comp1_offset (c1off, driven from the real CDAC1, see L1)
   * - R3
     - The comparator 1 items of the redundancy budget overspent the 14 mV
       at the top plates, and stage 2 had no share. With -14.5 mV of stage-1
       error at x = 511.6 and 1.7 codes of stage-2 offset, D2 clipped at 0
       and the code erred by 2.1 LSB.
     - moderate
     - The 16 codes of redundancy are split: 11.5 mV to stage 1 (a 6 mV
       design gate on the comparator 1 offset, 1.5 mV of noise, four 1 mV
       items) and 2 codes to stage 2. The 10 mV limit itself stays.
     - comp1_offset and comparator1_offset_gate (40 seeds), redundancy
       (redund, every corner), and the recorded make target ``mismatch``
       (dec8 and redund, ten seeds at ss_cold and ff_hot)
   * - R4
     - At ss, 1.62 V and -20 C no device of a plain transmission gate
       conducts from about 0.7 to 1.0 V, and the PMOS to VREF is at its
       threshold.
     - serious
     - Each PMOS to VREF has its n-well at VREF. The input gates of CDAC1
       and the amplifier-output gates of CDAC2 are transmission gates whose
       LVT PMOS sits on a switched well (S2). The top and C_h switches,
       which pass about 0.75 V, pair an LVT NMOS with a PMOS whose well is
       at vdda, and the reset switch is an LVT NMOS. Every group is sized
       at ss_cold.
     - dc_linearity and wake_conversion at ss_cold; the on-resistance sweep
       is the bench ron in colsar.toml, which no row reads, so ``signoff
       run`` skips it and ``make ron`` runs it at ss_cold
   * - R5
     - CDAC2 held its previous code until amplification, so connecting it
       moved the amplifier output by up to 0.3 V before a step, and the
       residue error reached 2.1 to 2.4 mV.
     - moderate
     - CDAC2 tracks the amplifier output from k = 8, while the OTA is still
       in reset, so every amplification step starts from VCM.
     - residue_settling (rastep with the real sequencer, steps of +250 and
       -250 mV)
   * - R6
     - A short pd pulse latched late raised pd_ana with no release to
       follow, a release during the stage-2 flush cut the flush, and the
       first dvalid after a wake carried a code already delivered.
     - moderate
     - Power-down is entered at k = 26 only if the synchronised pd is still
       high. The wake count starts from the synchronised release and runs
       beside the flush. A pipeline-valid bit gates dvalid.
     - wake_conversion and pd_entry_last_code (wake, eight cycles released
       at different delays and phases); logic_bench (the sequencer bench's
       power-down cases)
   * - R7
     - Half-units drawn at half the area were 0.510 of a unit at cap high,
       so 0 V sat below the CDAC2 window at ss_cold.
     - moderate
     - Each half-unit is two full units in series, exact at every cap
       corner. No analog pedestal is added. The remaining zero-scale
       offset is stated in the datasheet.
     - dc_linearity at ss_cold and ff_hot
   * - R8
     - With the top-plate parasitics on the summing node the feedback
       factor is 0.099, and the load at cap high is 0.87 pF, so the plan's
       bandwidth fell to about 33 MHz at ss_cold.
     - moderate
     - The amplifier targets are 68.5 dB and 22.4 MHz at 0.87 pF.
     - residue_settling and residue_amp_phase_margin at ss_cold
   * - S1
     - pd rising in the last frame of a line: pd_ana at k = 26 cleared the
       pipeline-valid bit while stage 2 still owed that frame's code, so
       the code came without dvalid and the last pixel of every line was
       lost.
     - serious
     - The valid bit is cleared only by its own dvalid strobe at k = 7 and
       by reset. pd_ana no longer touches it.
     - pd_entry_last_code (wake: every frame ends in power-down, and its
       code must come with dvalid); logic_bench (pd raised in the last frame
       of a line)
   * - S2
     - With the VIN gate's n-well tied to the input, VIN = 0.1 V and a
       group switched to VREF forward-bias the PMOS drain junction by
       0.9 V, so VREF drives current into the CDS source and the substrate.
       A well tied to the bottom plate fails the same way at VIN = 1.0 V
       with a group at VSS.
     - serious
     - The well of the input gates is switched: to the input while
       tracking, to vdda whenever the gate is off. The amplifier-output
       gates of CDAC2 follow the same rule.
     - vin_gate_well (vingate, VIN = 0.1 V with groups at VREF and
       VIN = 1.0 V with groups at VSS)
   * - L1
     - The comparator 1 offset bench drove the top plates through 200 Ohm,
       while in the converter they reach ground only through the CDAC1
       reference switches and C_h went straight to vss. The kickback then
       left i R on the top plates alone, 1.0 to 3.3 mV of code-dependent
       offset and about 6.9 mV with the random part at ss_cold, over the
       6 mV design gate, and the bench could not see it.
     - serious
     - C_h is a copy of the CDAC1 array, each group behind a copy of its
       own group's reference switch, and the reference switches are sized
       for one resistance a unit. c1off drives comparator 1 from the real
       CDAC1 with its drivers.
     - comp1_offset (c1off at trial code 31, 40 seeds at ss_cold), the
       project rows comparator1_offset_low (trial code 1) and
       comparator1_offset_gate (6 mV)
   * - L2
     - No row held the redundancy. A change of offsets or injection could
       use up the 16 codes unseen, since dec8 straddles the stage-1 levels
       and never reaches the edges of the stage-2 window.
     - moderate
     - The redund bench forces the stage-1 decisions 13.5 codes wrong at
       both edges of the window, in both directions, and converts the same
       inputs with real decisions.
     - redundancy (every corner), and the make target ``mismatch`` with
       ten seeds at ss_cold and ff_hot
   * - L3
     - The comparator 1 noise (1.5 mV at 3 sigma) and the amplifier noise
       in amplification (0.10 mV at the input) were budgeted but never
       estimated.
     - moderate
     - Both are estimated from .noise at every corner. The amplifier's
       tail went from five to six units to keep its estimate inside the
       budget at the same supply current.
     - comparator1_noise (c1noise), amplifier_noise (ranoise), both
       estimates from .noise
   * - L4
     - The wake bench powered down for at most 30 clocks, so the bias
       nodes never reached their powered-down levels before a wake.
     - moderate
     - One of the eight cycles of the wake bench powers down for 330
       clocks (20.6 us), as in a line blanking.
     - wake_conversion and pd_entry_last_code (wake)
   * - L5
     - The power figures left out vddd, which carries the switch drivers.
     - minor
     - conv8 and pdcur print the vddd figures, and the datasheet states
       them beside the analog power and the power-down current. The bench
       input buffers run from a supply of their own.
     - conv8.vddd_uw and pdcur.vddd_ua (printed, judged by no row)
   * - L6
     - The comparator strobes are the AND of a flip-flop and the inverted
       clock. In a synthesised sequencer that gate can glitch, and the flow
       cannot time it as a clock.
     - minor
     - Each strobe comes from a latch-based clock gate, which the flow maps
       to sky130_fd_sc_hd__dlclkp and times as a gated clock.
     - flow_setup_slack, flow_hold_slack, flow_violations (flow, which also
       checks that both gating cells drive c1clk and c2clk in the routed
       netlist); strobe_sequence_stage1 and strobe_sequence_stage2 (conv8,
       pulse count at the strobe buffers); logic_bench (five and six pulses
       a frame, no glitch)
   * - G1
     - In the routed sequencer the reference-switch enable of CDAC1 was a
       decode of k, and park2 the complement of run OR flush. The decode can
       glitch where several bits of k change together (7 to 8, with the
       input gates just opening), and run and flush change together at
       power-down entry, where a glitch on park2 closes the CDAC2 top
       switch on the last sampled residue. The zero-delay co-simulation
       cannot show either.
     - moderate
     - Both are registers now (dac1_span and park2), with the same timing
       at every half clock. The other switch controls are single registers,
       or ORs of two registers whose high phases overlap, with two
       exceptions at the start of tracking: tsw1 at k = 31 to 0, where hold1
       falls as track1 rises, and smp1, tsw1 and hsw1 at a wake, where the
       waking term falls as track1 rises. A glitch there only interrupts
       tracking for its own width, early in an 8-clock tracking phase, so
       these are left as they are.
     - logic_bench (every control at every half clock, unchanged); the
       transistor benches do not see gate delays
   * - G2
     - A release of rst_n starts the first frame 34 to 35 clocks later,
       two more than a pd release, because of the reset synchroniser. The
       plan gave the same wake-up for both.
     - minor
     - None needed: the wake time is counted from the synchronised release.
       The datasheet states both figures.
     - logic_bench (reset_mid_conversion case)

   * - L8
     - The residue row halved an error that differed between the two ends
       of the amplifier's range, and the model fitted its gain through the
       same two points. At ss_cold, 48.25 LSB converted to a higher code
       than 48.5 LSB: the two stage-2 paths around a stage-1 level
       disagreed by half an LSB, which no row could see.
     - serious
     - rastep judges each 250 mV step from a zero-residue frame, and the
       model takes gains below and above that frame. The path gap came from
       comparator 2: its kickback moved the CDAC2 top plate further when
       more bottom plates hung on the weak PMOS reference switches, so its
       offset moved with the trial code. The PMOS switches are now 0.25 um
       a unit, and the model takes comparator 2's offset at both ends of
       the trial codes. The residue steps then read 1.6 to 1.9 mV short,
       mostly the extracted sum-out wiring, which also parts the two paths
       by about 0.2 LSB; C_f is drawn 0.6 % narrow to take it back.
     - residue_settling (rastep, extracted core); stage1_path_gap_48 and
       stage1_path_gap_528 (levels48 and levels528, every corner); the
       model's DNL through s2off
   * - L9
     - Every frame of the wake bench was a first frame after a release, so
       the line that the error was taken from was fitted to the wake frames
       themselves, and a shift common to them all was removed.
     - serious
     - The wake benches convert settled frames too, and the wake frames are
       judged against the line of the settled frames. The shift came from
       comparator 1's floating tail, which now is held at vdd between
       strobes, and from a stale stage-2 code after a power-down, which the
       sequencer now clears.
     - wake_conversion (wake), wake_conversion_short (wake_short), both
       against their settled frames; logic_bench
   * - L10
     - The amplifier noise estimate integrated the amplification spectrum
       from 10 Hz and left out the noise sampled onto the top plates and
       onto C_f. It read 0.099 mV against the 0.10 mV row; the complete
       estimate of the same amplifier read 0.165 mV at ff_hot.
     - serious
     - ranoise sums the amplification noise weighted by the sampling
       function of its two samples, the top-plate sample and the C_f reset,
       each an estimate from .noise. The OTA runs at 35 uA of tail with a
       45 um pair, and the sum units became load units on out.
     - amplifier_noise (ranoise, extracted core, every corner); the model
       reads its total
   * - L11
     - Amplification lasts 7.5 clocks (469 ns) between the top plates
       joining the summing node and CDAC2's sample, not the 500 ns of the
       specification.
     - minor
     - 469 ns is stated in the datasheet. The settling bound of the
       reference analysis for 469 ns is 15.0 MHz instead of 14.1 MHz, and
       the residue row is measured at the real sampling instant.
     - residue_settling (rastep reads the output just before CDAC2's
       sample)
   * - L12
     - The model took comparator 1's offset spread from the input pair
       alone (1.12 mV), while the 40 c1off seeds showed about 1.5 mV, and
       the OTA's from its input pair alone.
     - minor
     - The model bench runs c1off on four mismatch samples (both trial
       codes) and raoffset on eight, and takes the upper 95 % confidence
       bound of each spread.
     - model_sndr, model_dnl (model, every corner)
   * - L13
     - c1off searched trial code 11100, while C_h differs most from the
       top plates' switch mix at 11111.
     - minor
     - c1off searches 11111 and 00001.
     - comp1_offset, comparator1_offset_gate, comparator1_systematic_offset
   * - L14
     - The coverage text still called the logic bench unbuilt and gave ron
       as a make target only.
     - minor
     - Corrected in R4, R6 and S1.
     - this table
   * - L15
     - The sequencer's floorplan (44.16 um wide) is wider than the 40 um
       column strip.
     - minor
     - The sequencer's die is 40.02 um wide and 266.56 um high, and the
       column floorplan stacks it with the drawn blocks in the 40 um strip.
     - flow_setup_slack, flow_hold_slack, flow_violations; the floorplan
       (make wires, doc/plots/column_floorplan.png)
   * - P1
     - A circuit fault that patches only a netlist stops reaching any
       bench once its block is simulated from its extraction.
     - serious
     - The comparator-1 and CDAC1 faults each patch the block's netlist
       and its layout script alike and rebuild the layout. A second CDAC1
       fault, a top-plate route beside the MSB group's bottom-plate trunk,
       passes DRC and LVS. Every fault patch applies without fuzz.
     - comparator1_systematic_offset under its fault (extracted comp1);
       model_sndr_cdac1 under the MSB fault (extracted CDAC1);
       group_weights of cdac1.toml under the route slip; lvs of
       resamp.toml under its fault
   * - P2
     - Residue steps made by switching CDAC1 groups measure the group
       weights, so wiring on a drawn CDAC1 would move the amplifier row.
     - serious
     - rastep holds D1 = 16 in every frame and steps the input (512, 544
       and 576 LSB).
     - residue_settling
   * - P3
     - A quarter-LSB staircase across a stage-1 level sees the path gap
       only when comparator 1 decides inside it.
     - serious
     - levels48 and levels528 force each decision in turn and step the
       input in eighths of an LSB over one LSB around the level.
     - stage1_path_gap_48, stage1_path_gap_528 (every corner)
   * - P4
     - Neither the CDAC1 weight bench nor c1off sees what a drawn CDAC1 and
       C_h add through their switching lines.
     - serious
     - c1caps switches each group through the stage-1 driver cells and
       reads top minus ref on the extracted CDAC1, and the model takes
       those weights. c1off prints the stage-1 trip level in input LSB at
       both trial codes.
     - group_weights of cdac1.toml, model_sndr_cdac1, stage1_trip_level
   * - P5
     - Once the blocks are drawn, the wiring between them carries no
       estimate.
     - serious
     - layout/column.py writes spice/colsar_wires.sp from the floorplan,
       the blocks' ports and Magic's rules; the assembly and the block
       benches include it, and raloop and ranoise load the amplifier with
       the extracted CDAC1 and CDAC2. The sequencer's 34 control lines
       have no channel past the stage-2 blocks yet (design notes, 11.6).
     - every row of colsar.toml; CI checks that the netlist is current
       (make wires-check)
   * - D1
     - The datasheet gave the benches' CDS source (10 kOhm, 0.5 pF) as a
       model, not as the condition of its figures.
     - moderate
     - The pin table and section 7 state it as that condition.
     - every converter bench; higher impedances are not run
   * - D2
     - At ss and 85 C, a pairing that no corner ran, rastep read 2.62 mV
       (1.62 V) and 2.12 mV (1.98 V).
     - serious
     - 50 uA tail, 30 uA sources a side (design notes, 5.11).
     - residue_settling_ss_hot and its high-supply row; make settling

3. Not shown either way
=======================

The CPU time of the longest runs could not be judged from the plan. One whole
frame was timed before the benches were sized (doc/design_notes.rst). The
phase margin in reset without CDAC1 was a risk with no failing case, and
residue_amp_phase_margin covers all three loop configurations.
