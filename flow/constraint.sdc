# -----------------------------------------------------------------------------
# constraint.sdc  --  colsar sequencer timing at 32 MHz
# -----------------------------------------------------------------------------

# ---------------------------------------------------------------- clock

set period 31.25
set half   [expr {$period / 2.0}]

create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads

# The analog part drives clk through a clkbuf_2 and the other inputs through
# buf_1 cells. Every output goes to the inputs of kit drivers. The common load
# covers the heaviest pair (buf_4 and inv_4 on smp1, 11.4 fF) with its wire,
# and dp1[4] drives an inv_8 (17.7 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1    [get_ports {rst_n pd c1 c2}]

set_load 0.015 [all_outputs]
set_load 0.022 [get_ports {dp1[4]}]

# ---------------------------------------------------------------- budgets

# Registers on both clock edges drive the outputs. Each output must settle
# within its budget of the edge that launches it, which an output delay of
# half a period less the budget, against both edges, enforces. The switch
# controls and the code take a third of the half period. The strobes get less,
# because their delay adds to the comparator's decision time.
set output_budget [expr {$half / 3.0}]
set strobe_budget 2.0

# Comparator 1 decides within 11.4 ns of its strobe at the slowest corner
# (comp_check at ss_cold_rc_low) and comparator 2 within 7.4 ns. Both inputs
# take the larger figure. Each decision then holds in its NAND latch until the
# next strobe, so the earliest change is at the falling edge.
set decision 11.4

set strobes  [get_ports {c1clk c2clk}]
set controls [get_ports {smp1 tsw1 hsw1 dp1[*] dn1[*] rst_amp pd_ana
                         smp2 tsw2 fix2 dp2[*] dn2[*]
                         dout[*] dvalid ready d1[*] d2[*]}]

# ---------------------------------------------------------------- comparator decisions

set_input_delay -clock clk -clock_fall -max [expr {$strobe_budget + $decision}] [get_ports {c1 c2}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {c1 c2}]

# ---------------------------------------------------------------- outputs

foreach {ports budget} [list $controls $output_budget $strobes $strobe_budget] {
  set_output_delay -clock clk -max [expr {$half - $budget}] $ports
  set_output_delay -clock clk -max [expr {$half - $budget}] -clock_fall -add_delay $ports
  set_output_delay -clock clk -min 0.0 -add_delay $ports
  set_output_delay -clock clk -min 0.0 -clock_fall -add_delay $ports
}

# ---------------------------------------------------------------- asynchronous inputs

# rst_n and pd enter through two-flop synchronisers, so neither has a hold
# check. A one-period bound keeps them from going untimed.
set async [get_ports {rst_n pd}]
set_input_delay -clock clk 0.0 $async
set_max_delay $period -ignore_clock_latency -from $async
set_false_path -hold -from $async
