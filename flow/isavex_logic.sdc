current_design isavex_logic

# port bits of the co-simulation vectors
set clk_port [get_ports {din[0]}]
set reset_ports [get_ports {din[1] din[7]}]
set one_decisions [get_ports {din[2] din[3] din[4]}]
set two_decisions [get_ports {din[5] din[6]}]
set ph1_enables [get_ports {dout[0] dout[1] dout[2]}]
set ph2_enables [get_ports {dout[3] dout[4] dout[5] dout[6]}]
set code_ports [get_ports {dout[7] dout[8] dout[9] dout[10] dout[11] dout[12] dout[13] dout[14] dout[15] dout[16] dout[17]}]

# 5 MHz, both edges used
set clk_period 200.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] $clk_port

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary buffers of the analog top
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [concat $ph1_enables $ph2_enables]
set_load 0.02 $code_ports

# Every enable must settle inside the shortest non-overlap gap, 3.69 ns at fast_hot in the phases
# block bench, less the kit cells between the port and the gate that its phase opens. Those are
# the analog top's buf_1 (0.22 ns), an inv_1 (0.17 ns) and an and2_1 or or2_1 (0.25 or 0.28 ns),
# and for sh_hold (dout[0]) a nor2b_1 (0.36 ns) in place of the and2 or or2, from the platform's
# slow Liberty at 0.1 ns input slew and 23 fF.
set gap 3.69
set gating 0.67
set gating_hold 0.75

# an output delay of one period less the budget, counted from the launching edge
set_output_delay -clock clk -max [expr {$clk_period - $gap + $gating_hold}] [get_ports {dout[0]}]
set_output_delay -clock clk -max [expr {$clk_period - $gap + $gating}] [get_ports {dout[1] dout[2]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $gap + $gating}] $ph2_enables
set_output_delay -clock clk -min 0 $ph1_enables
set_output_delay -clock clk -clock_fall -min 0 $ph2_enables

# comparator decisions are stable from half a cycle before the edge that takes them
set_input_delay -clock clk -max 0 $one_decisions
set_input_delay -clock clk -min 0 $one_decisions
set_input_delay -clock clk -clock_fall -max 0 $two_decisions
set_input_delay -clock clk -clock_fall -min 0 $two_decisions

# Reset and the exchange bit must change at least 20 ns away from either clock edge, because
# registers on both edges take them.
set_input_delay -clock clk -max 80 $reset_ports
set_input_delay -clock clk -min 20 $reset_ports

# code and valid go to a register of the soc on the next rising edge, which keeps half the cycle
set_output_delay -clock clk -max [expr {$clk_period / 2}] $code_ports
set_output_delay -clock clk -min 0 $code_ports
