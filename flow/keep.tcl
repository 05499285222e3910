# ----------------------------------------------------------------------------
# keep.tcl   dont_touch on the delay chains and line drivers
# ----------------------------------------------------------------------------

# Delay cells, line drivers and the merge gate ahead of each driver
set delay_cells [get_cells -filter "ref_name == sg13g2_dlygate4sd3_1" *]
set drivers     [get_cells -filter "ref_name == sg13g2_inv_8" *]
set merges      {}
foreach driver $drivers {
  set line_n [get_nets -of_objects [get_pins -of_objects $driver -filter "direction == input"]]
  lappend merges [get_cells -of_objects [get_pins -of_objects $line_n -filter "direction == output"]]
}
set kept [concat $delay_cells $drivers $merges]

# Every net on a kept cell is kept as well. The resizer stops with RSZ-3006
# when it buffers a net in front of a dont_touch load, and a buffer on a line
# would stand between its driver and the switch gates.
set nets {}
foreach cell $kept {
  foreach net [get_nets -of_objects [get_pins -of_objects $cell]] {
    lappend nets $net
  }
}

set_dont_touch $kept
set_dont_touch $nets

puts "dont_touch: [llength $delay_cells] delay cells, [llength $drivers] line drivers,\
 [llength $merges] merge gates, [llength [lsort -unique $nets]] nets"
