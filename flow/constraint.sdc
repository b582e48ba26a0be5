# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of lulvox_seq
# ----------------------------------------------------------------------------

current_design lulvox_seq

# ---------------------------------------------------------------- clock
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition  0.5 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- asynchronous inputs
# EN and RESET_B reach the registers only as the asynchronous clear, which
# they assert at any time. Release is taken up by the two-stage EN
# synchroniser, and the counter and RUN registers hold their cleared state
# until its second stage rises, so no release has a timed capture.
set_false_path -from [get_ports {EN RESET_B}]

# HOLD1 and HOLD0 are straps that are changed only while EN is low.
set_false_path -from [get_ports {HOLD1 HOLD0}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {EN RESET_B HOLD1 HOLD0}]

# ---------------------------------------------------------------- output
# RUN drives one sg13g2_buf_1 input next to the macro. It gates the
# non-overlap latch as a level, so a quarter period is ample.
set_output_delay [expr {0.25 * $clock_period}] -clock clk [get_ports RUN]
set_load 0.005 [get_ports RUN]
