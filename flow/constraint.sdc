# ==============================================================================
# constraint.sdc            phase logic timing constraints
# ==============================================================================
current_design kazbo_phase

set period 1000.0

# ------------------------------------------------------------------------------
# Converter clock, 1 MHz
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]

# ------------------------------------------------------------------------------
# Set events
# ------------------------------------------------------------------------------
# lxhi clocks the armed flop, and settled, pos and expired clock the done flop
# (the trip is the falling edge of pos). Each comes at most once a period, so
# each is a clock of the converter's period, with its edge at the earliest
# time that it can follow the falling clk edge. STA then checks that each reset
# is released before the event that it must let through.
#
# LX rises about 1 ns after the low side turns off, and the low side turns off
# after clk falls, so lxhi is taken 1 ns after the falling edge. settled, the
# trip and the backstop all follow hs_on by the blanking delay (about 5 ns) or
# more, and are taken 3 ns after lxhi.
#
# The removal checks of these two resets are the design's only min-delay
# checks. Each is against an event a period away, so the hold slack comes out
# close to a period.
create_clock -name lxhi    -period $period -waveform {501 600} [get_ports lxhi]
create_clock -name settled -period $period -waveform {504 600} [get_ports settled]
create_clock -name pos     -period $period -waveform {501 504} [get_ports pos]
create_clock -name expired -period $period -waveform {504 600} [get_ports expired]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# stop comes from a free-running comparator and rst_n from the power-on reset.
# A change close to a rising edge can only move the burst decision by one
# period, and the held copy and the burst register then disagree only by
# keeping the low side off, so these inputs have no timing relation to clk.
set_false_path -from [get_ports {stop rst_n}]

# vok changes over microseconds and only holds the gate reset.
set_false_path -from [get_ports vok]

# ------------------------------------------------------------------------------
# Output budgets
# ------------------------------------------------------------------------------
# The detector's offset makes up for the detector, gate and driver delay, so a
# slower trip path turns the high side off late.
set_max_delay 2.0 -from [get_clocks {settled pos expired}] -to [get_ports hs_on]

# Until hs_on rises the body diode carries the inductor current, which costs
# energy and lifts LX above VOUT.
set_max_delay 2.0 -from [get_clocks lxhi] -to [get_ports hs_on]

# The low side's on-time is the clock's high phase (500 ns). A delay common to
# both edges only moves it, and 5 ns on one edge alone changes the energy of a
# cycle by 2 %.
set_max_delay 5.0 -from [get_clocks clk] -to [get_ports ls_on]
set_max_delay 5.0 -from [get_ports hs_off] -to [get_ports ls_on]

# ------------------------------------------------------------------------------
# Window paths
# ------------------------------------------------------------------------------
# The window opens only at the falling clk edge, when burst is steady. A path
# from the rising edge through burst into the window is masked by clk itself,
# so it is not checked against lxhi.
set_false_path -rise_from [get_clocks clk] -to [get_clocks lxhi]

# hs_on rises only after lxhi has armed the gate. Its fall at the rising clk
# edge needs no budget, because the low side waits for hs_off from the switch
# replica.
set_false_path -from [get_clocks clk] -to [get_ports hs_on]

# ------------------------------------------------------------------------------
# Derate and boundary
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
