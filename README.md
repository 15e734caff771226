# colsar

colsar is a 10-bit, 500 kS/s two-stage pipelined SAR ADC hard macro on SKY130
(sky130A) for one column of a column-parallel CMOS image sensor. A 5-bit first
stage samples the single-ended input (0 to 1.0 V, from the column's CDS stage)
on its capacitive DAC and resolves the coarse code against a reference array
sampled at the same instant. A half-gain residue amplifier (closed-loop gain 8,
C_DAC1 over C_f and its wiring) moves the residue onto the 6-bit second stage, whose DAC spans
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
50927e1 (SIGNOFF PASS) at tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low). The residue amplifier core and comparator 1 are drawn, and
every bench that holds either of them simulates its extraction (capacitance
only). CDAC1 with C_h, CDAC2, comparator 2 and the switch drivers are
schematics with estimated wire loads. signoff's table labels every row of
`colsar.toml` "on the schematic", because those blocks share each bench with
the extracted ones. Rows that are not met or not built yet would be listed
in `signoff/pending`, which CI prints; it lists none. The estimates from
.noise are marked.

| Row | Bench | Limit | Worst figure (corner) | Source |
|---|---|---|---|---|
| DC linearity, 8 inputs | conv8 | 1.5 LSB | 0.50 LSB (ff_hot) | transistors |
| Residue error, worse of two 250 mV steps against the zero-residue frame | rastep | 1.9 mV | 0.45 mV (ss_cold) | transistors |
| Comparator 1 offset, 40 seeds, trial code 11111 | c1off | 10 mV | 4.11 mV (ss_cold) | transistors, driven from the real CDAC1 |
| Conversion 2 us after pd release, against the settled frames' line | wake | 1.5 LSB | 0.59 LSB (ff_hot) | transistors |
| Power-down current at 85 C | pdcur | 5 uA | 0.0069 uA (ff_hot) | transistors |
| Analog power at 500 kS/s | conv8 | 0.8 mW | 0.108 mW (tt) | transistors |
| Main function, stage-1 levels | dec8 | 1.5 LSB | 0.30 LSB (tt) | transistors |
| Amplifier loop phase margin | raloop | 60 deg | 72.5 deg (ff_hot) | transistors |
| Bias wake-up | biaswake | 2 us | 0.23 us (ss_cold) | transistors |
| Last code before power-down delivered | wake | 0 lost | 0 (all) | transistors |
| Last code before short power-downs delivered | wake_short | 0 lost | 0 (all) | transistors |
| Conversion after the reset and five short power-downs | wake_short | 1.5 LSB | 0.51 LSB (ss_cold) | transistors |
| vin pin disturbance during conversion | vingate | 0.5 mV | 0.10 mV (ss_cold) | transistors |
| Redundancy, stage 1 forced 13.5 codes wrong | redund | 1.5 LSB | 0.52 LSB (ff_hot) | transistors |
| Stage-1 path gap at 48 LSB, 1/8 LSB steps | levels48 | 0.25 LSB | 0 (all) | transistors |
| Stage-1 path gap at 528 LSB, 1/8 LSB steps | levels528 | 0.25 LSB | 0.125 LSB (ss_cold, ff_hot) | transistors |
| Comparator 1 design gate, 40 seeds, both codes | c1off | 6 mV | 4.11 mV (ss_cold) | transistors |
| Comparator 1 systematic offset, both codes | c1off | 1 mV | 0.56 mV (ff_hot) | transistors |
| Comparator 1 noise, 3 sigma | c1noise | 1.5 mV | 0.62 mV (ff_hot) | estimate from .noise |
| Amplifier noise at the input, rms, with its sampling instants | ranoise | 0.10 mV | 0.094 mV (ff_hot) | estimate from .noise |
| 1 MS/s, 32 MHz clock (stretch) | fast8 | 1.5 LSB | 0.51 LSB (tt) | transistors |
| Comparator strobes counted at their buffers | conv8 | 5 ns slip | 0.96 ns (ss_cold) | transistors |
| SNDR, 4096 points, -0.5 dBFS, worst of 20 seeds | model | 56 dB | 60.44 dB (ff_hot) | model, parameters from block runs |
| SNDR with CDAC1 as simulated and the other blocks ideal | cdac1model | 56 dB | 60.82 dB (ff_hot) | model, CDAC1 from c1caps |
| DNL, worst of 20 seeds (stretch) | model | 0.7 LSB | 0.36 LSB (ss_cold) | model, parameters from block runs |
| Model against transistors, 8 inputs | model | 1 LSB | 1 LSB (all) | model and transistors |
| Sequencer bench failures, 16 and 32 MHz | logic | 0 | 0 | RTL, Icarus |
| Outputs unknown after reset | logic | 0 | 0 | RTL, Icarus |
| Flow setup and hold slack, 32 MHz, 5 % derate | flow | 0 ns | 0.572 ns, 0.195 ns | OpenROAD, sky130hd slow and fast |
| Flow violations (routing, antenna, slew, capacitance) | flow | 0 | 0 | OpenROAD, sky130hd |

`signoff run signoff/resamp.toml` passes on the same commit: no DRC error in
KLayout's or Magic's rules, an LVS match through netgen, and a loop phase
margin of at least 72.5 deg (ff_hot) on the extraction. The drawn core is
38.6 um wide and 106.2 um high (4093 um2). `signoff run signoff/comp1.toml`
passes too: no DRC error, an LVS match, and a systematic offset of comparator
1 alone behind the real CDAC1 of at most 0.56 mV (ff_hot) on its extraction;
it is 37.4 um wide and 21.3 um high (796 um2). `.ci/run` on a clean clone
took 24 min 6 s on 8 cores. All four planted faults are caught: comparator
1's pair, in its schematic and layout alike (-14.1 mV of systematic offset
at ss_cold); the CDAC1 MSB group in the model (33.8 dB); the sequencer's
stage-1 timing (3227 failures); and the amplifier layout's input pair (LVS).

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

`make signoff` runs the whole sign-off of the three configurations (about
24 minutes on 8 cores), and `.ci/run` does what CI does. `make mismatch` and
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
