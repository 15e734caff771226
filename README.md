# colsar

colsar is a 10-bit, 500 kS/s two-stage pipelined SAR ADC hard macro on SKY130
(sky130A) for one column of a column-parallel CMOS image sensor. A 5-bit first
stage samples the single-ended input (0 to 1.0 V, from the column's CDS stage)
on its capacitive DAC and resolves the coarse code against a reference array
sampled at the same instant. A half-gain residue amplifier (closed-loop gain
C_DAC1/C_f = 8) moves the residue onto the 6-bit second stage, whose DAC spans
0.5 V, so the interstage gain is 16 with half the amplifier swing. One bit is
redundant, and a half-LSB offset in the first DAC makes the correction a plain
sum, D = 32 D1 + D2. The macro powers down during line blanking and wakes in
32 clocks. A SystemVerilog sequencer runs both SAR loops, the correction and the
power-down sequence.

```
 vin ──► CDAC1 (32 x 53 fF, TG bottom-plate sampling) ── top ──► comparator 1 ◄── ref ── C_h (32 units)
         groups 16 8 4 2 1, half-units A and B            │                               │
                                                          └─ top switch ─► sum ◄─ C_h switch ┘
                                                                            │  C_f = 4 units, reset switch
                                                           residue amplifier (folded cascode, PD bias cell)
                                                                            │ out = VCM ± 250 mV
 dout[9:0], dvalid ◄── colsar_seq ◄── c1, c2            CDAC2 (128 x 3.6 fF, 0.5 V span) ── top ──► comparator 2 ◄── vcm
```

## 1. Results

The table gives each row of the specification and of the project's own
configuration, with the worst figure over the corners from
`signoff run signoff/colsar.toml` in `.ci/run` on a clean clone of commit
1132e82 (SIGNOFF PASS) at tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low). The residue amplifier core is drawn, and every bench that
holds it simulates its extraction (capacitance only). The other blocks are
schematics with estimated wire loads. signoff's table labels every row of
`colsar.toml` "on the schematic", because those blocks share each bench with
the extracted core. Rows that are not met or not built yet would be listed
in `signoff/pending`, which CI prints; it lists none. The estimates from
.noise are marked.

| Row | Bench | Limit | Worst figure (corner) | Source |
|---|---|---|---|---|
| DC linearity, 8 inputs | conv8 | 1.5 LSB | 0.51 LSB (tt) | schematic, extracted amplifier core |
| Residue error, 250 mV steps | rastep | 1.9 mV | 0.94 mV (ss_cold) | extracted amplifier core, schematic loads |
| Comparator 1 offset, 40 seeds, trial code 11100 | c1off | 10 mV | 4.62 mV (ss_cold) | schematic, driven from the real CDAC1 |
| Conversion 2 us after pd release | wake | 1.5 LSB | 0.67 LSB (ss_cold) | schematic, extracted amplifier core |
| Power-down current at 85 C | pdcur | 5 uA | 0.0071 uA (ff_hot) | schematic, extracted amplifier core |
| Analog power at 500 kS/s | conv8 | 0.8 mW | 0.070 mW (tt) | schematic, extracted amplifier core |
| Main function, stage-1 levels | dec8 | 1.5 LSB | 0.30 LSB (tt) | schematic, extracted amplifier core |
| Amplifier loop phase margin | raloop | 60 deg | 73.2 deg (ff_hot) | extracted amplifier core |
| Bias wake-up | biaswake | 2 us | 0.27 us (ss_cold) | extracted amplifier core |
| Last code before power-down delivered | wake | 0 lost | 0 (all) | schematic, extracted amplifier core |
| vin pin disturbance during conversion | vingate | 0.5 mV | 0.10 mV (ss_cold) | schematic |
| Redundancy, stage 1 forced 13.5 codes wrong | redund | 1.5 LSB | 1.02 LSB (ss_cold) | schematic, extracted amplifier core |
| Comparator 1 design gate, 40 seeds, both codes | c1off | 6 mV | 4.62 mV (ss_cold) | schematic |
| Comparator 1 systematic offset, both codes | c1off | 1 mV | 0.39 mV (ss_cold) | schematic |
| Comparator 1 noise, 3 sigma | c1noise | 1.5 mV | 0.69 mV (ff_hot) | estimate from .noise, schematic |
| Amplifier noise at the input, rms | ranoise | 0.10 mV | 0.099 mV (ff_hot) | estimate from .noise, extracted amplifier core |
| 1 MS/s, 32 MHz clock (stretch) | fast8 | 1.5 LSB | 0.72 LSB (tt) | schematic, extracted amplifier core |
| Comparator strobes counted at their buffers | conv8 | 5 ns slip | 0.92 ns (ss_cold) | schematic, extracted amplifier core |
| SNDR, 4096 points, -0.5 dBFS, worst of 20 seeds | model | 56 dB | 60.24 dB (ff_hot) | model, parameters from block runs |
| DNL, worst of 20 seeds (stretch) | model | 0.7 LSB | 0.36 LSB (ss_cold) | model, parameters from block runs |
| Model against transistors, 8 inputs | model | 1 LSB | 1 LSB (all) | model and schematic |
| Sequencer bench failures, 16 and 32 MHz | logic | 0 | 0 | RTL, Icarus |
| Outputs unknown after reset | logic | 0 | 0 | RTL, Icarus |
| Flow setup and hold slack, 32 MHz, 5 % derate | flow | 0 ns | 0.619 ns, 0.202 ns | OpenROAD, sky130hd slow and fast |
| Flow violations (routing, antenna, slew, capacitance) | flow | 0 | 0 | OpenROAD, sky130hd |

`signoff run signoff/resamp.toml` passes on the same commit: no DRC error in
KLayout's or Magic's rules, an LVS match through netgen, and a loop phase
margin of at least 73.2 deg (ff_hot) on the extraction. The drawn core is
38.6 um wide and 78.2 um high (3017 um2). `.ci/run` on a clean clone took
18 min 55 s on 8 cores. All four planted faults are caught: comparator 1's
pair, the CDAC1 MSB group in the model, the sequencer's stage-1 timing and
the layout's input pair.

The datasheet (doc/datasheet.rst) has the pins, the frame timing and the
figures, doc/design_review.rst the review findings and doc/design_notes.rst
the failures met during design.

## 2. Quick start

On a fresh machine with the tools of section 3, from the repository root:

```
make conv8      # builds the sequencer and the layout, and converts the 8 inputs at typical
make test       # builds the sequencer and runs the measurement tests
make layout     # draws the residue amplifier core and comparator 1 into build/layout/
make logic      # runs the sequencer bench and the reset test in Icarus
make flow       # takes the sequencer through the OpenROAD flow at 32 MHz
```

`make signoff` runs the whole sign-off of both configurations (about
19 minutes on 8 cores), and `.ci/run` does what CI does. `make mismatch` and
`make crossings` run the recorded sweeps of doc/design_notes.rst (about 20
and 5 minutes on 8 cores).

## 3. Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list. |
| ngspice 45 | Transistor simulation, with d_cosim and its `vlnggen` script for the sequencer |
| Verilator | Compiles the sequencer for d_cosim |
| Icarus Verilog 13 (`iverilog`, `vvp`) | Sequencer bench and reset test (`tb/`) |
| OpenROAD-flow-scripts with OpenROAD and Yosys (`$FLOW_HOME`) | The sequencer's flow on sky130hd (`flow/`) |
| Python with the klayout module (`$PYTHON_EXE`) | Draws the residue amplifier core and comparator 1 (`layout/resamp.py`, `layout/comp1.py`) and their pictures |
| Magic, netgen | DRC, extraction and LVS of the drawn blocks, driven by `signoff` |
| sky130A PDK under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells (transistor level) |
| Python 3 with NumPy | The model, measurement code (`colsar/`) and their tests |
| matplotlib (from PyPI) | The datasheet figures, `make plots` only |

## 4. Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: cdac1, comp1, resamp, cdac2, comp2, and the assembly colsar_ana with its switch drivers |
| `layout/` | Layout scripts of the residue amplifier core and comparator 1 (`make layout` writes `build/layout/resamp.gds` and `comp1.gds`) |
| `rtl/` | Sequencer (`colsar_seq.sv`) and the d_cosim wrapper |
| `tb/` | Sequencer bench and reset test in Icarus, and their runner |
| `flow/` | OpenROAD flow of the sequencer on sky130hd (`make flow` writes `build/flow`) |
| `bench/` | ngspice testbenches, one a figure group |
| `colsar/` | The model (`model.py`), its bench (`modelbench.py`) and block runs, and the measurement code used by the benches |
| `signoff/` | Sign-off configurations (`colsar.toml` for the converter, `resamp.toml` and `comp1.toml` for the drawn blocks), the locked limits and the pending list |
| `sweeps/` | Configuration of the crossing corners, used by `make crossings` only |
| `tests/` | Tests of the measurement code, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review and design notes |
