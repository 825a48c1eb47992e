# Sirdop loop controller: timing constraints for the stock OpenROAD flow (sky130hd).
# Times in ns, loads in pF. Read once at synthesis and carried through every stage.
current_design sirdop_ctrl

# ---- Clock: 32 MHz master clock ----------------------------------------------------------------
create_clock -name clk -period 31.25 [get_ports clk]

# ---- On-chip variation: 5 % on every cell and net delay, clock and data paths alike -----------
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Drivers -----------------------------------------------------------------------------------
# The clock and the host's levels come from the chip's own buffers (taken as buf_4); cmp_q comes
# from the AFE, through its line buffer (buf_1).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n acquire pd_req}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp_q]

# ---- Outputs: every line drives one AFE line buffer ------------------------------------------
# Load: a sky130_fd_sc_hd__buf_1 input (2.06-2.16 fF in the kit's ss, tt and ff Liberty) and about
# 200 um of wire at 0.1 fF/um (the AFE top's estimate): 22 fF. All outputs, so that lines added to
# the RTL are constrained alike.
set_load 0.022 [all_outputs]
# Outputs and the comparator loop share the period. The AFE has no clock of its own: every line
# comes from the one output register, so a later edge shifts all phases alike (tx_trig too), and
# the only relation that must close within a clock is the comparator loop below: comp_clk out,
# the decision, cmp_q back into the decision registers. Split: 20 % of the period to the way out
# (every line valid at the macro's edge 6.25 ns after the clock edge at clk), the rest to the
# comparator and the logic behind cmp_q. No earlier bound: an edge cannot leave before its clock.
set_output_delay -clock clk -max [expr {31.25 * 0.8}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ---- cmp_q: the comparator's decision, sampled at the edge that ends j = 7 ---------------------
# comp_clk is a bit of the output register; it rises at the start of j = 7 and cmp_q is captured
# one clock later. Latest arrival after the launching edge, slow Liberty:
#   6.25 ns comp_clk at the macro's edge (the output budget above)
#   0.55    AFE line buffer on comp_clk (buf_1, 22 fF, ss 100 C 1.60 V)
#   5.0     StrongARM decision from its clock edge (architecture, comparator budget)
#   0.55    latch output back through the AFE's line buffer (buf_1, 22 fF, ss)
#   0.4     wire RC of the two 200 um lines
#   = 12.75 ns, which leaves 18.5 ns for the logic behind cmp_q.
# Earliest change: comp_clk no earlier than the edge, two buffers of 0.15 ns at ff and a decision
# of no less than 0.2 ns at large overdrive: 0.5 ns. cmp_q changes only after comp_clk rises (the
# SR latch holds through the StrongARM's reset), so this is a bound, not a typical value.
set_input_delay -clock clk -max 12.75 [get_ports cmp_q]
set_input_delay -clock clk -min 0.5 [get_ports cmp_q]

# ---- Asynchronous inputs into two-flop synchronisers -----------------------------------------
# rst_n (asynchronous assert, release through rst_sync), acquire and pd_req (user levels into
# in_sync) bear no relation to clk: the first flop of each synchroniser may go metastable and the
# second resolves it over a whole period, which the reg-to-reg check between them times. A bound
# instead of a false path: each edge reaches its first flop within 10 ns (a third of a period;
# counted from the pin, whatever the clock tree's latency), so the latencies the controller
# documents hold from the pin within one clock. The input delay of 0 only makes the pins
# startpoints of the bound (an unclocked pin starts no path into a D input). rst_n's assertion
# through the synchroniser's clear arc is not timed (the timer's default for preset and clear
# arcs): it needs no clock. No hold or removal check: there is no edge to hold against.
set_input_delay -clock clk 0.0 [get_ports {rst_n acquire pd_req}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n acquire pd_req}]
set_false_path -hold -from [get_ports {rst_n acquire pd_req}]
