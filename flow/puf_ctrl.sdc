# puf_ctrl timing constraints

# Clocks
create_clock -name clk -period 5.0 [get_ports clk]

# The osc registers take the falling edges of osc. 4.7 ns is a bound below the
# shortest loop period, two passes of 3.14 ns of the nominal core at ff_hot.
create_clock -name osc -period 4.7 [get_ports osc]

# Port drivers and loads
# Every port meets a kit buffer on the core side (sg13g2_buf_2 on the outputs).
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Inputs
set clk_inputs [get_ports {rst_n start challenge[*] n_min[*] n_max[*]}]
set_input_delay -clock clk -max 1.0 $clk_inputs
set_input_delay -clock clk -min 0.2 $clk_inputs

# q1 and q2 leave the arbiter just after a rising arrival at outa, and the osc
# registers read them at the following falling edge.
set_input_delay -clock osc -max 1.0 [get_ports {q1 q2}]
set_input_delay -clock osc -min 0.1 [get_ports {q1 q2}]

# Outputs
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# launch rises with run (clk) and falls with stop (osc). The fall must reach the
# loop gate before the next rising pass, so it is also timed against osc.
set_output_delay -clock osc -max 0.5 -add_delay [get_ports launch]
set_output_delay -clock osc -min 0.0 -add_delay [get_ports launch]

# Each edge of launch is timed against its own clock only
set_false_path -from [get_clocks clk] -through [get_ports launch] -to [get_clocks osc]
set_false_path -from [get_clocks osc] -through [get_ports launch] -to [get_clocks clk]

# Registers
# A pattern that matches nothing would turn an exception into a blanket one, so
# every register group must be found.
proc registers {patterns} {
  set cells {}
  foreach pattern $patterns {
    set found [get_cells -quiet $pattern]
    if {[llength $found] == 0} {
      error "puf_ctrl.sdc: no register matches $pattern"
    }
    lappend cells {*}$found
  }
  return $cells
}

set stop_reg [registers {stop$*}]
set stop_first [registers {stop_sync[0]$*}]
set run_reg [registers {run$*}]
set held_regs [registers {held_*}]
set window_regs [registers {window_*}]
set result_regs [registers {response$* unreliable$* count[*]$*}]
set osc_regs [registers {stop$* oscillation[*]$* held_*}]

# Stop synchroniser, the one asynchronous crossing
set_false_path -from $stop_reg -to $stop_first

# The held result is stable from stop on and is copied two clk edges after the
# synchroniser sees stop, so its paths into the clk domain get one clk period.
set_max_delay 5.0 -ignore_clock_latency -from $held_regs -to $result_regs
set_false_path -hold -from $held_regs -to $result_regs

# The window is written at start, a clock before run rises, and stays still
# until done. The osc registers read it from the first falling edge of osc,
# which follows run, so its paths into the osc domain get one clk period.
set_max_delay 5.0 -ignore_clock_latency -from $window_regs -to $osc_regs
set_false_path -hold -from $window_regs -to $osc_regs

# run is the asynchronous reset of the osc registers. osc idles until launch has
# risen with run and one pass has gone round, so the release only has to arrive
# within the fastest pass.
set_max_delay 2.0 -ignore_clock_latency -from $run_reg -to $osc_regs
set_false_path -hold -from $run_reg -to $osc_regs

# On-chip variation at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
