# Counter clock on one buffer and one inverter, sourced after the clock tree

# The counter takes pclk's falling edge through an inverter, which the flow clones next to each
# register. We merge the clones back into one inverter beside the counter, so that launch and
# capture share their whole clock path. A buffer like the strobes' then drives it from beside
# the port, so that the counter's clock insertion follows the strobes' over the corners.
set inverter_cell sg13g2_inv_4
set buffer_cell sg13g2_buf_4
set block [ord::get_db_block]

set inverters {}
foreach pin [get_pins -of_objects [get_nets pclk] -filter "direction == input"] {
  set instance [sta::sta_to_db_inst [$pin instance]]
  if {![string match sg13g2_inv_* [[$instance getMaster] getName]]} {
    error "pclk reaches [$instance getName] ([[$instance getMaster] getName]), not an inverter"
  }
  lappend inverters $instance
}
if {[llength $inverters] == 0} {
  error "no inverter on pclk"
}

# Registers behind the inverters
set clock_pins {}
foreach inverter $inverters {
  foreach iterm [[[$inverter findITerm Y] getNet] getITerms] {
    if {[$iterm isInputSignal]} {
      lappend clock_pins $iterm
    }
  }
}

set kept [lindex $inverters 0]
set clock_net [[$kept findITerm Y] getNet]
foreach inverter [lrange $inverters 1 end] {
  set net [[$inverter findITerm Y] getNet]
  odb::dbInst_destroy $inverter
  odb::dbNet_destroy $net
}
foreach iterm $clock_pins {
  if {[$iterm getNet] eq "NULL"} {
    $iterm connect $clock_net
  }
}
$kept swapMaster [[ord::get_db] findMaster $inverter_cell]

# Beside the registers it clocks
set x 0
set y 0
foreach iterm $clock_pins {
  set location [[$iterm getInst] getLocation]
  incr x [lindex $location 0]
  incr y [lindex $location 1]
}
$kept setLocation [expr {$x / [llength $clock_pins]}] [expr {$y / [llength $clock_pins]}]
$kept setPlacementStatus PLACED

# Buffer beside the port
set core [$block getCoreArea]
set port [[$block findBTerm pclk] getBBox]
set x [expr {min(max(([$port xMin] + [$port xMax]) / 2, [$core xMin]), [$core xMax])}]
set y [expr {min(max(([$port yMin] + [$port yMax]) / 2, [$core yMin]), [$core yMax])}]
insert_buffer -buffer_cell $buffer_cell -net pclk -buffer_name counter_clock_buffer_ \
  -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]
set loads [get_pins -of_objects [get_nets pclk] -filter "direction == input"]
if {[llength $loads] != 1} {
  error "pclk has [llength $loads] loads after its buffer"
}
set buffer [get_full_name [[lindex $loads 0] instance]]

set_dont_touch [get_cells [list [$kept getName] $buffer]]
detailed_placement

puts "counter clock: $buffer ($buffer_cell) and [$kept getName] ($inverter_cell) drive\
  [llength $clock_pins] registers"
