# Capture nets kept bare, sourced after the floorplan

# The nets from the counter's outputs and from p into the capture registers carry the double
# sampling's data. We mark them dont_touch, so that no repair step buffers them and each stays
# one short wire like its neighbours.
set capture_pins [all_registers -clock {sample0 sample1 sample2} -data_pins]
set counter_outputs [all_registers -clock pclk -output_pins]

set capture_nets [get_nets p]
foreach pin $counter_outputs {
  set net [get_nets -of_objects $pin]
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    if {[lsearch -exact $capture_pins $load] >= 0} {
      lappend capture_nets $net
      break
    }
  }
}

if {[llength $capture_nets] < 2} {
  error "found [llength $capture_nets] capture nets, expected p and the counter's outputs"
}
set_dont_touch $capture_nets
puts "capture nets kept bare: [lmap net $capture_nets {get_full_name $net}]"
