# Strobe and p buffers with matched loads, sourced before the clock tree

# sample1 has 2 capture registers, sample2 has 7 and p has 2 against 8 on sample0, so we hang a
# dummy sg13g2_inv_1 (about one clock or D pin) on the lighter nets for each register they lack.
# Each dummy sits beside one of sample0's registers, those farthest from the net's own registers
# first, so that the nets also spread alike and carry about the same wire. One buffer at each
# port then drives its net's loads. p takes the same load as the strobes, so that its delay to
# the capture registers follows their insertion over the corners. Its buffer is one size smaller
# because p also falls, and the fall of sg13g2_buf_4 came out about 30 ps ahead of the strobes'
# rise at the slow corner.
#
# Two counts differ from the match. p takes one dummy more, which delays it by about 9 ps at the
# slow corner, because it came out about 15 ps ahead of sample0's insertion. Two more put its
# fall past the strobes' earliest rise by 26 ps. sample1 takes three fewer (about 10 ps),
# because its port wire is routed longer than its neighbours' past p's buffer and put its
# insertion about 12 ps behind sample0's.
set strobes {sample0 sample1 sample2 p}
set dummy_cell sg13g2_inv_1
set dummy_offsets {sample0 0 sample1 -3 sample2 0 p 1}
set buffer_cells {sample0 sg13g2_buf_4 sample1 sg13g2_buf_4 sample2 sg13g2_buf_4 p sg13g2_buf_2}
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $dummy_cell]

proc register_locations {strobe} {
  set locations {}
  foreach pin [get_pins -of_objects [get_nets $strobe] -filter "direction == input"] {
    lappend locations [[[sta::sta_to_db_pin $pin] getInst] getLocation]
  }
  return $locations
}

proc distance {a b} {
  return [expr {abs([lindex $a 0] - [lindex $b 0]) + abs([lindex $a 1] - [lindex $b 1])}]
}

set reference [lindex $strobes 0]
foreach strobe $strobes {
  if {[llength [register_locations $strobe]] > [llength [register_locations $reference]]} {
    set reference $strobe
  }
}
set reference_locations [register_locations $reference]

# p is kept bare from the floorplan on, and a dont_touch net takes neither a dummy nor a buffer.
unset_dont_touch [get_nets p]

set dummies {}
foreach strobe $strobes {
  set own [register_locations $strobe]
  set missing [expr {[llength $reference_locations] - [llength $own]
                     + [dict get $dummy_offsets $strobe]}]
  if {$missing <= 0} continue
  if {$missing > [llength $reference_locations]} {
    error "$strobe needs $missing dummies, more than its reference has registers"
  }

  # Reference registers by their distance from this strobe's nearest own register
  set ranked {}
  foreach location $reference_locations {
    set nearest [tcl::mathfunc::min {*}[lmap mine $own {distance $location $mine}]]
    lappend ranked [list $nearest $location]
  }
  set ranked [lsort -integer -decreasing -index 0 $ranked]

  for {set index 0} {$index < $missing} {incr index} {
    set name "strobe_load_${strobe}_$index"
    set instance [odb::dbInst_create $block $master $name]
    $instance setLocation {*}[lindex $ranked $index 1]
    $instance setPlacementStatus PLACED
    [$instance findITerm A] connect [$block findNet $strobe]
    lappend dummies $name
  }
}

# Buffers beside the ports
set core [$block getCoreArea]
set buffers {}
foreach strobe $strobes {
  set port [[$block findBTerm $strobe] getBBox]
  set x [expr {min(max(([$port xMin] + [$port xMax]) / 2, [$core xMin]), [$core xMax])}]
  set y [expr {min(max(([$port yMin] + [$port yMax]) / 2, [$core yMin]), [$core yMax])}]
  insert_buffer -buffer_cell [dict get $buffer_cells $strobe] -net $strobe \
    -buffer_name strobe_buffer_${strobe}_ \
    -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]
  set loads [get_pins -of_objects [get_nets $strobe] -filter "direction == input"]
  if {[llength $loads] != 1} {
    error "$strobe has [llength $loads] loads after its buffer"
  }
  lappend buffers [get_full_name [[lindex $loads 0] instance]]
}

set p_buffer [get_cells [lindex $buffers end]]
set p_capture [get_nets -of_objects [get_pins -of_objects $p_buffer -filter "direction == output"]]
set_dont_touch [concat [get_nets p] $p_capture]
set_dont_touch [get_cells [concat $dummies $buffers]]
puts "strobe and p buffers: $buffers"
puts "dummy loads: $dummies"
