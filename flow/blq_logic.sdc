# Clocks
# PCLK is constrained at 100 MHz, twice the logic bench's APB clock. FB is the TSPC's output, 100 MHz in lock, and
# gets 250 MHz so that a ring far above its bands during the search is still counted. RCK, the ring divided by 32
# for the ratio check, is 75 to 100 MHz in lock and gets the same.
create_clock -name REF_CLK -period 10.0 [get_ports REF_CLK]
create_clock -name PCLK -period 10.0 [get_ports PCLK]
create_clock -name FB -period 4.0 [get_ports FB]
create_clock -name RCK -period 4.0 [get_ports RCK]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
source [file join [file dirname $::env(BLQ_SDC)] derate.tcl]

# Drivers and loads
set apb_inputs [get_ports {PRESETN PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs [get_ports {PRDATA[*] LOCK}]
set analog_controls [get_ports {N0 N1 N2 B0 B1 B2 CP_EN PRE PREB PRE_LOW PRE_HIGH PD}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB port budgets
source /opt/signoff/sdc.tcl
set apb [at_mean_arrival PCLK]
set_input_delay {*}$apb -max 2.0 $apb_inputs
set_input_delay {*}$apb -min 0.1 $apb_inputs
set_output_delay {*}$apb -max 2.0 $apb_outputs
set_output_delay {*}$apb -min 0.0 $apb_outputs

# Crossings
# The four clocks are unrelated. Every crossing goes through a two-flop synchroniser, a toggle handshake or a
# counter read after it has stopped, so each pair keeps a bound of the shorter period and loses its hold check.
# The bound keeps the bits of a word, such as n_sel or the count, within one cycle of each other.
foreach {from to bound} {PCLK REF_CLK 10.0 REF_CLK PCLK 10.0 REF_CLK FB 4.0 FB REF_CLK 4.0
                         REF_CLK RCK 4.0 RCK REF_CLK 4.0} {
  set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# The band, divider, pump and preset controls drive analog inputs that settle over many reference cycles, so
# they are bounded to one reference period and have no hold check. Their output delay only marks them as
# constrained, since the bound replaces its check.
set_output_delay -clock REF_CLK 0.0 $analog_controls
set_max_delay 10.0 -to $analog_controls
set_false_path -hold -to $analog_controls
