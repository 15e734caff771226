=====================
colsar design notes
=====================

Each note records a failure met during design, its cause and the fix. Figures
name the run that gave them and whether they come from the schematic, an
extracted layout or the model.

1. Simulation set-up
====================

1.1 Sequencer outputs wider than 31 bits
----------------------------------------

ngspice's Verilator shim for d_cosim tests each output bit with ``1 << i`` on
an int and lists the ports of the wrapper by storage size, so one output
vector of 59 bits would map its upper bits wrongly. The wrapper
(rtl/colsar_cosim.v) splits the outputs into two vectors of 30 and 29 bits,
which share one storage class and keep their declared order, and the
Makefile compares the generated ``outputs.h`` and ``inputs.h`` with that
order on every build.

1.2 A second transient in one deck
----------------------------------

A deck with a ``.control`` section that called ``run`` made ngspice run the
transient twice in batch mode. The Verilator model inside d_cosim keeps its
state between the two, so the second pass started with the sequencer in
mid-frame and measured codes of other frames (code 63 for a 31 LSB input in a
run on behavioural stand-ins). The converter decks now hold only ``.tran``,
``.meas`` and ``.save`` cards.

1.3 Nodes with no DC path
-------------------------

The middle node of each series half-unit and the floating top plates have
only capacitors on them, so the operating point failed and fell back to a
transient one. ``rshunt=1e12`` in the configuration's ngspice options puts
1 TOhm on every node. Its 1 pA/V is below the junction leakage of the
switches on those nodes.
