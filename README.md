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
`signoff run signoff/colsar.toml` on commit a92887c at tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C,
res and cap low). Every transistor figure comes from the schematic with
estimated wire loads, and nothing is extracted yet. Rows that are not met or
not built yet are listed in `signoff/pending`, which CI prints.

| Row | Bench | Limit | Worst figure (corner) | Source |
|---|---|---|---|---|
| DC linearity, 8 inputs | conv8 | 1.5 LSB | 0.52 LSB (ff_hot) | schematic |
| Residue error, 250 mV steps | rastep | 1.9 mV | 0.60 mV (tt) | schematic; the row asks for the extracted core, not drawn yet |
| Comparator 1 offset, 40 seeds | c1off | 10 mV | 3.83 mV (ss_cold) | schematic |
| Conversion 2 us after pd release | wake | 1.5 LSB | 0.48 LSB (tt) | schematic |
| Power-down current at 85 C | pdcur | 5 uA | 0.0065 uA (ff_hot) | schematic |
| Analog power at 500 kS/s | conv8 | 0.8 mW | 0.105 mW (tt) | schematic |
| Main function, stage-1 levels | dec8 | 1.5 LSB | 0.30 LSB (tt) | schematic |
| Amplifier loop phase margin | raloop | 60 deg | 75.2 deg (ff_hot) | schematic |
| Bias wake-up | biaswake | 2 us | 0.30 us (ss_cold) | schematic |
| Last code before power-down delivered | wake | 0 lost | 0 (all) | schematic |
| vin pin disturbance during conversion | vingate | 0.5 mV | 0.11 mV (ss_cold) | schematic |
| 1 MS/s, 32 MHz clock (stretch) | fast8 | 1.5 LSB | 0.34 LSB (tt) | schematic |
| SNDR, DNL, model agreement | model | 56 dB, 0.7 LSB, 1 LSB | not built | model |
| Sequencer bench, reset test, flow | logic, flow | 0 | not built | RTL |

The datasheet (doc/datasheet.rst) has the pins, the frame timing and the
figures, doc/design_review.rst the review findings and doc/design_notes.rst
the failures met during design.

## 2. Quick start

On a fresh machine with the tools of section 3, from the repository root:

```
make conv8      # builds the sequencer and converts the 8 inputs at typical, printing the codes
make test       # builds the sequencer and runs the measurement tests
```

`make signoff` runs the whole sign-off (about 9 minutes on 8 cores), and
`.ci/run` does what CI does.

## 3. Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list. |
| ngspice 45 | Transistor simulation, with d_cosim and its `vlnggen` script for the sequencer |
| Verilator | Compiles the sequencer for d_cosim |
| Python with the klayout module (`$PYTHON_EXE`) | Draws the residue amplifier core (`layout/resamp.py`) and its picture |
| Magic, netgen | DRC, extraction and LVS of the drawn core, driven by `signoff` |
| sky130A PDK under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells (transistor level) |
| Python 3 | Measurement code (`colsar/`) and its tests |
| matplotlib (from PyPI) | The datasheet figures, `make plots` only |

## 4. Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: cdac1, comp1, resamp, cdac2, comp2, and the assembly colsar_ana with its switch drivers |
| `layout/` | Layout script of the residue amplifier core (`make layout` writes `build/layout/resamp.gds`) |
| `rtl/` | Sequencer (`colsar_seq.sv`) and the d_cosim wrapper |
| `bench/` | ngspice testbenches, one a figure group |
| `colsar/` | Measurement code used by the benches |
| `signoff/` | Sign-off configurations (`colsar.toml` for the converter, `resamp.toml` for the drawn core), the locked limits and the pending list |
| `sweeps/` | Configuration of the crossing corners, used by `make crossings` only |
| `tests/` | Tests of the measurement code, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review and design notes |
