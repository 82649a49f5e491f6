# decml trim FSM: constraints for the stock flow and for the slack report (one corner a session).
# Port delays count from the clock edge at the macro's clk pin: the host's registers and the
# replica sit on the same search-clock tree, balanced to that pin, so the FSM's own tree latency
# is a real cost on input setup and output hold.

set clk_period 2.5                            ;# search clock: the datasheet's cycle (400 Msearch/s)
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]   ;# search-clock jitter and the host tree's skew
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate on every cell and net delay, clock and data, early and late (the specification's)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Control port drivers and loads: a buf_4 of the host (drive 8 at most) and 10 fF of wire and pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]   ;# last stage of the search-clock tree
set_load 0.010 [all_outputs]                  ;# pF: ref4's decoder, the replica's swap pair, host flops

# start, rst_n: from a host register on the search clock (rst_n released synchronously there);
# 40% of the cycle for its clock-to-Q and the wire to the macro, at least a fast clock-to-Q
set_input_delay -clock clk -max 1.00 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.10 [get_ports {start rst_n}]

# decide: the FSM reads it two cycles after a step's second SLE rise (READ = 2); the replica decides
# up to 3.2 ns after that rise at ss_cold (trim bench, rep_decide_ns), 0.7 ns after the edge one cycle
# on, from which this delay counts; 1.25 ns (half the cycle) taken. DECIDE then holds for the next
# step's 4 settling cycles; 0.2 ns taken as its earliest change
set_input_delay -clock clk -max 1.25 [get_ports decide]
set_input_delay -clock clk -min 0.20 [get_ports decide]

# code, swap: ref4's decoder and the replica's swap pair get 4 settling cycles, so take them as a
# register's input: 40% of the cycle for the wire and the decoder, no hold requirement (static);
# done, flag: to host registers, 40% for the wire and the host's setup, its hold at 0
set_output_delay -clock clk -max 1.00 [all_outputs]
set_output_delay -clock clk -min 0.00 [all_outputs]
