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

The table below gives each row of the specification with the latest figure
and the run that produced it. Every transistor figure comes from the
schematic with estimated wire loads; nothing here is extracted yet. Rows that
are not met or not built yet are listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## 2. Quick start

On a fresh machine with the tools of section 3, from the repository root:

```
make conv8      # builds the sequencer and converts the 8 inputs at typical, printing the codes
make test       # builds the sequencer and runs the measurement tests
```

`make signoff` runs the whole sign-off (about FULL_RUN_MINUTES minutes on 8 cores), and
`.ci/run` does what CI does.

## 3. Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It runs every bench at every corner and mismatch sample and holds each figure to the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list. |
| ngspice 45 | Transistor simulation, with d_cosim and its `vlnggen` script for the sequencer |
| Verilator | Compiles the sequencer for d_cosim |
| sky130A PDK under `$PDK_ROOT` | sky130_fd_pr devices and sky130_fd_sc_hd cells (transistor level) |
| Python 3 | Measurement code (`colsar/`) and its tests |

## 4. Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block: cdac1, comp1, resamp, cdac2, comp2, and the assembly colsar_ana with its switch drivers |
| `rtl/` | Sequencer (`colsar_seq.sv`) and the d_cosim wrapper |
| `bench/` | ngspice testbenches, one a figure group |
| `colsar/` | Measurement code used by the benches |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests of the measurement code, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | Datasheet, design review and design notes |
