# homingtimer_logic constraints, times in ns

current_design homingtimer_logic

# Clocks
# pclk is p behind the counter's clock buffer, and the counter takes its falling edge.
create_clock -name pclk -period 1.0 [get_ports pclk]
create_clock -name rclk -period 4.0 [get_ports rclk]

# Each strobe rises once per conversion. We time the capture registers as if it ran at the
# counter's rate, the fastest that their data can change.
create_clock -name sample0 -period 1.0 [get_ports sample0]
create_clock -name sample1 -period 1.0 [get_ports sample1]
create_clock -name sample2 -period 1.0 [get_ports sample2]

# rst_n clocks the chop register, once per conversion of 16 ns plus the readout.
create_clock -name rst_n -period 40.0 [get_ports rst_n]

# The readout and the arming clock are asynchronous to every other clock, and the strobes to
# each other.
set_clock_groups -asynchronous -name readout \
  -group rclk -group {pclk sample0 sample1 sample2 rst_n}
set_clock_groups -asynchronous -name arming -group rst_n -group {pclk sample0 sample1 sample2}
set_clock_groups -asynchronous -name strobes -group sample0 -group sample1 -group sample2

# Capture paths
# The counter and p reach the capture registers at any phase of the strobes, which the double
# sampling covers. We bound each path's own delay instead, with the clock latencies left out
# (OpenSTA's form of -datapath_only), so that it stays one short wire or, for p, one buffer like
# the strobes'. The minimum lets the data come up to 100 ps before the capture edge, hold time
# included, to keep hold repair off these nets.
set capture_registers [all_registers -clock {sample0 sample1 sample2}]
set_max_delay 0.60 -ignore_clock_latency -from [all_registers -clock pclk] -to $capture_registers
set_min_delay -0.10 -ignore_clock_latency -from [all_registers -clock pclk] -to $capture_registers
set_max_delay 0.60 -ignore_clock_latency -from [get_ports p] -to $capture_registers
set_min_delay -0.10 -ignore_clock_latency -from [get_ports p] -to $capture_registers

# rst_n also clears the conversion state through clear_n. Its rise is far from any edge that
# those registers see, so we stop the clock at that gate. clear_n still gets a buffer tree of its
# own for the fanout limit.
set_sense -type clock -stop_propagation -clocks [get_clocks rst_n] \
  [get_pins -of_objects [get_nets clear_n] -filter "direction == output"]

# por_n is released once after power-up, long before the first conversion is armed.
set_false_path -from [get_ports por_n]

# Ports
# Every input comes through a kit buffer of the top level, sg13g2_buf_2 for pclk and p and
# sg13g2_buf_1 for the rest. The outputs drive kit buffers there through about 10 fF of wire
# and gate.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {pclk p}]
set_load 0.010 [all_outputs]

# pclk and p are buffered from the same prescaler node by like cells, so p changes at pclk's
# edge.
set_input_delay -clock pclk 0.0 [get_ports p]
set_input_delay -clock pclk -clock_fall -add_delay 0.0 [get_ports p]

# The comparators latch fine at the stop and hold it until rst_n falls, several rclk cycles.
set_input_delay -clock rclk -max 1.0 [get_ports fine*]
set_input_delay -clock rclk -min 0.5 [get_ports fine*]

# code loads on the rclk edge after finish[2], three rclk cycles or more after the strobes, and
# fine is static from well before the strobes. We give the fine decode two cycles to settle.
set_multicycle_path -setup 2 -from [get_ports fine*]
set_multicycle_path -hold 1 -from [get_ports fine*]

set_output_delay -clock rclk -max 1.0 [get_ports {code* valid over}]
set_output_delay -clock rclk -min 0.0 [get_ports {code* valid over}]
set_output_delay -clock rst_n -max 5.0 [get_ports chop]
set_output_delay -clock rst_n -min 0.0 [get_ports chop]

# range_end and done stop the ring, which takes them at any time. We only ask that they get
# there within one counter period of their edge.
set_output_delay -clock pclk -clock_fall -max 0.0 [get_ports range_end]
set_output_delay -clock pclk -clock_fall -min 0.0 [get_ports range_end]
set_output_delay -clock sample1 -max 0.0 [get_ports done]
set_output_delay -clock sample1 -min 0.0 [get_ports done]
set_output_delay -clock sample2 -add_delay -max 0.0 [get_ports done]
set_output_delay -clock sample2 -add_delay -min 0.0 [get_ports done]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
