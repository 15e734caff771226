# -----------------------------------------------------------------------------
# hold_gates.tcl  --  keeps the comparator strobe gating cells
# -----------------------------------------------------------------------------

set gates [get_cells {gate1.cell gate2.cell}]
if {[llength $gates] != 2} {
  error "expected the two strobe gating cells, found [llength $gates]"
}
set_dont_touch $gates
