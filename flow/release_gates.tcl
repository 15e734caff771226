# -----------------------------------------------------------------------------
# release_gates.tcl  --  frees the strobe gating cells for the clock tree
# -----------------------------------------------------------------------------

# The tree builder reconnects the clock pins of the gates (ODB-0370 on a
# dont_touch instance), so they are released here and held again after it.
unset_dont_touch [get_cells {gate1.cell gate2.cell}]
