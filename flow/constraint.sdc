proc engine_ports {names} {
  set found {}
  foreach name $names {
    set port [get_ports -quiet $name]
    if {![llength $port]} { error "constraint.sdc: no port $name on the engine" }
    lappend found {*}$port
  }
  return $found
}

# CLOCK
create_clock -name clk -period 25.0 [engine_ports clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set calibration_lines [engine_ports {cal_in[*] cal_dac[*] cal_flash cal_force cal_fd[*] cal_level[*] cal_shift[*]}]
set register_outputs [engine_ports {reg_rdata[*] cal_busy dout[*]}]
set_load 0.02 $calibration_lines
set_load 0.01 $register_outputs

# STAGE DECISIONS
# Odd stages (bits 0, 2, 4, 6) move after the falling edge and are taken at the
# rising one. Even stages and the flash move after the rising edge and are
# taken at the falling one.
set after_fall [engine_ports {d_h[0] d_h[2] d_h[4] d_h[6] d_l[0] d_l[2] d_l[4] d_l[6]}]
set after_rise [engine_ports {d_h[1] d_h[3] d_h[5] d_l[1] d_l[3] d_l[5] f[*]}]
set_input_delay -clock clk -clock_fall -max 2.0 $after_fall
set_input_delay -clock clk -clock_fall -min 0.5 $after_fall
set_input_delay -clock clk -max 2.0 $after_rise
set_input_delay -clock clk -min 0.5 $after_rise

# REGISTER PORT AND START
set register_inputs [engine_ports {reg_we reg_addr[*] reg_wdata[*] cal_start}]
set_input_delay -clock clk -max 5.0 $register_inputs
set_input_delay -clock clk -min 0.5 $register_inputs
set_output_delay -clock clk -max 5.0 $register_outputs
set_output_delay -clock clk -min 0.0 $register_outputs

# RESET AND CONFIGURATION
# rst_n is asynchronous and cfg_* are static, so only their setup bound is
# kept. A hold check on them would only add delay buffers.
set static_inputs [engine_ports {rst_n cfg_dither cfg_fine}]
set_input_delay -clock clk 0.0 $static_inputs
set_false_path -hold -from $static_inputs

# CALIBRATION LINES
# A line may change at either edge and must settle 3 ns after it. Each line is
# timed against the opposite edge (12.5 - 9.5 = 3 ns), so that the edge which
# launched the change sets the budget. The checks against the same edge are
# 15.5 ns and never bind.
set_output_delay -clock clk -max 9.5 $calibration_lines
set_output_delay -clock clk -clock_fall -max 9.5 -add_delay $calibration_lines
set_output_delay -clock clk -min 0.0 -add_delay $calibration_lines
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $calibration_lines
