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
7ad2d3d at tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high)
and ff_hot (ff, 1.98 V, 85 C, res and cap low). All five analog blocks are
drawn and every bench simulates their extractions (capacitance only), with
the wiring between them from the column floorplan. signoff's table labels
every row of `colsar.toml` "on the schematic", because the kit's driver
cells share each bench with the extracted blocks. That run ended SIGNOFF
FAIL on two rows, which now stand in `signoff/pending` (CI prints it), so
the configuration ends SIGNOFF OPEN: the vin disturbance, which the drawn
input gates raise to 6.3 mV, and the stage-1 path gap at 528 LSB, which
reads exactly its 0.25 LSB limit. The estimates from .noise are marked.

| Row | Bench | Limit | Worst figure (corner) | Source |
|---|---|---|---|---|
| DC linearity, 8 inputs | conv8 | 1.5 LSB | 0.63 LSB (tt) | transistors |
| Residue error, worse of two 250 mV steps against the zero-residue frame | rastep | 1.9 mV | 1.02 mV (ss_cold) | transistors |
| Residue error at ss, 1.62 V, 85 C, res and cap high | rastep | 1.9 mV | 1.30 mV | transistors |
| Residue error at ss, 1.98 V, 85 C, res and cap high | rastep | 1.9 mV | 1.02 mV | transistors |
| Comparator 1 offset, 40 seeds, trial code 11111 | c1off | 10 mV | 4.64 mV (ss_cold) | transistors, driven from the extracted CDAC1 |
| Conversion 2 us after pd release, against the settled frames' line | wake | 1.5 LSB | 0.59 LSB (ss_cold) | transistors |
| Power-down current at 85 C | pdcur | 5 uA | 0.0070 uA (ff_hot) | transistors |
| Analog power at 500 kS/s | conv8 | 0.8 mW | 0.145 mW (tt) | transistors |
| Main function, stage-1 levels | dec8 | 1.5 LSB | 0.20 LSB (tt) | transistors |
| Amplifier loop phase margin | raloop | 60 deg | 73.6 deg (ff_hot) | transistors, with the extracted CDAC1 and CDAC2 |
| Bias wake-up | biaswake | 2 us | 0.22 us (ss_cold) | transistors |
| Last code before power-down delivered | wake | 0 lost | 0 (all) | transistors |
| Last code before short power-downs delivered | wake_short | 0 lost | 0 (all) | transistors |
| Conversion after the reset and five short power-downs | wake_short | 1.5 LSB | 0.89 LSB (ss_cold) | transistors |
| vin pin disturbance during conversion | vingate | 0.5 mV | 6.30 mV (ff_hot), not met, pending | transistors |
| Redundancy, stage 1 forced 13.5 codes wrong | redund | 1.5 LSB | 1.00 LSB (ff_hot) | transistors |
| Stage-1 path gap at 48 LSB, 1/8 LSB steps | levels48 | 0.25 LSB | 0.125 LSB (ff_hot) | transistors |
| Stage-1 path gap at 528 LSB, 1/8 LSB steps | levels528 | 0.25 LSB | -0.25 LSB (all; -0.25006 at tt), not met, pending | transistors |
| Comparator 1 design gate, 40 seeds, both codes | c1off | 6 mV | 4.97 mV (ss_cold) | transistors |
| Comparator 1 systematic offset, both codes | c1off | 1 mV | 0.63 mV (ff_hot) | transistors |
| Stage-1 trip level, worse of codes 11111 and 00001 | c1off | 4.5 LSB | 0.69 LSB (ff_hot) | transistors |
| Comparator 1 noise, 3 sigma | c1noise | 1.5 mV | 0.62 mV (ff_hot) | estimate from .noise |
| Amplifier noise at the input, rms, with its sampling instants | ranoise | 0.10 mV | 0.087 mV (ff_hot) | estimate from .noise |
| 1 MS/s, 32 MHz clock (stretch) | fast8 | 1.5 LSB | 0.63 LSB (tt) | transistors |
| Comparator strobes counted at their buffers | conv8 | 5 ns slip | 1.02 ns (ss_cold) | transistors |
| SNDR, 4096 points, -0.5 dBFS, worst of 20 seeds | model | 56 dB | 60.01 dB (ff_hot) | model, parameters from block runs |
| SNDR with CDAC1 as simulated and the other blocks ideal | cdac1model | 56 dB | 60.47 dB (ff_hot) | model, CDAC1 from c1caps |
| DNL, worst of 20 seeds (stretch) | model | 0.7 LSB | 0.39 LSB (ss_cold) | model, parameters from block runs |
| Model against transistors, 8 inputs | model | 1 LSB | 1 LSB (all) | model and transistors |
| Sequencer bench failures, 16 and 32 MHz | logic | 0 | 0 | RTL, Icarus |
| Outputs unknown after reset | logic | 0 | 0 | RTL, Icarus |
| Flow setup and hold slack, 32 MHz, 5 % derate | flow | 0 ns | 0.624 ns, 0.198 ns | OpenROAD, sky130hd slow and fast |
| Flow violations (routing, antenna, slew, capacitance) | flow | 0 | 0 | OpenROAD, sky130hd |

The five block configurations pass on the same commit, each with no DRC
error in KLayout's or Magic's rules, an LVS match through netgen and its
row on the block's own extraction:

| Configuration | Row | Limit | Worst figure (corner) | Drawn size |
|---|---|---|---|---|
| cdac1.toml | group weights against their binary share, through the real drivers | 0.5 LSB | 0.12 LSB (ff_hot) | 38.6 x 190.6 um |
| comp1.toml | comparator 1 systematic offset, both codes | 1 mV | 0.64 mV (ff_hot) | 37.4 x 21.3 um |
| resamp.toml | loop phase margin | 60 deg | 72.3 deg (ff_hot) | 38.3 x 107.4 um |
| cdac2.toml | bit weights against their binary share, through the real drivers | 0.5 LSB | 0.065 LSB (ff_hot) | 39.3 x 57.9 um |
| comp2.toml | stage-2 trip offset at the amplifier output, both codes | 4 mV | -0.67 mV (ss_cold) | 37.4 x 40.9 um |

The column (the sequencer, the five blocks and four rows of switch drivers)
is 40.0 um wide and 707 um high, placed and not routed; its runs are in
doc/plots/column_floorplan.png and spice/colsar_wires.sp. `.ci/run` on a
clean clone took 32 min 0 s on 8 cores, 2 min over the 30 minute aim
(design notes, section 9). All five planted faults are caught: comparator
1's pair, in its schematic and layout alike (-13.9 mV of systematic offset
at ss_cold); the CDAC1 MSB group, in its schematic and layout alike, in the
model (33.8 dB); a top-plate route beside CDAC1's MSB trunk (1.05 LSB of
group error); the sequencer's stage-1 timing (3227 failures); and the
amplifier layout's input pair (LVS).

The datasheet (doc/datasheet.rst) has the pins, the frame timing and the
figures, doc/design_review.rst the review findings and doc/design_notes.rst
the failures met during design.

## 2. Quick start

On a fresh machine with the tools of section 3, from the repository root:

```
make conv8      # builds the sequencer and the layout, and converts the 8 inputs at typical
make test       # builds the sequencer and runs the measurement tests
make layout     # draws the five analog blocks into build/layout/
make wires      # column floorplan, its wiring netlist and picture (after make layout)
make logic      # runs the sequencer bench and the reset test in Icarus
make flow       # takes the sequencer through the OpenROAD flow at 32 MHz
```

`make signoff` runs the whole sign-off of the six configurations (about
32 minutes on 8 cores), and `.ci/run` does what CI does. `make sndr` converts a 128-point sine on the
transistor converter at three corners beside the model (about 30 minutes on
8 cores, not in CI). `make mismatch`, `make crossings` and
`make settling` run the recorded sweeps of doc/design_notes.rst (about 20,
5 and 12 minutes on 8 cores).

## 3. Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list. |
| ngspice 45 | Transistor simulation, with d_cosim and its `vlnggen` script for the sequencer |
| Verilator | Compiles the sequencer for d_cosim |
| Icarus Verilog 13 (`iverilog`, `vvp`) | Sequencer bench and reset test (`tb/`) |
| OpenROAD-flow-scripts with OpenROAD and Yosys (`$FLOW_HOME`) | The sequencer's flow on sky130hd (`flow/`) |
| Python with the klayout module (`$PYTHON_EXE`) | Draws the five analog blocks (`layout/*.py`), their pictures and the column floorplan |
| Magic, netgen | DRC, extraction and LVS of the drawn blocks, driven by `signoff` |
| sky130A PDK under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells (transistor level) |
| Python 3 with NumPy | The model, measurement code (`colsar/`) and their tests |
| matplotlib (from PyPI) | The datasheet figures, `make plots` only |

## 4. Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: cdac1, comp1, resamp, cdac2, comp2, the assembly colsar_ana with its switch drivers, and the generated wiring between the blocks (colsar_wires) |
| `layout/` | One layout script a drawn block, their shared drawing helpers (`draw.py`) and the column floorplan (`column.py`, which writes `spice/colsar_wires.sp`); `make layout` writes `build/layout/*.gds` |
| `rtl/` | Sequencer (`colsar_seq.sv`) and the d_cosim wrapper |
| `tb/` | Sequencer bench and reset test in Icarus, and their runner |
| `flow/` | OpenROAD flow of the sequencer on sky130hd (`make flow` writes `build/flow`) |
| `bench/` | ngspice testbenches, one a figure group |
| `colsar/` | The model (`model.py`), its bench (`modelbench.py`) and block runs, and the measurement code used by the benches |
| `signoff/` | Sign-off configurations (`colsar.toml` for the converter, and one for each drawn block: `cdac1.toml`, `comp1.toml`, `resamp.toml`, `cdac2.toml`, `comp2.toml`), the locked limits and the pending list |
| `sweeps/` | Configuration of the crossing corners, used by `make crossings` and `make settling` only |
| `tests/` | Tests of the measurement code, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review and design notes |
