# Delay cells opened for the power grid's global connection, which skips dont_touch instances
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "sg13g2_dlygate4sd3_1" && [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    lappend ::seq_delay_cells $inst
  }
}
if { ![info exists ::seq_delay_cells] || [llength $::seq_delay_cells] != 8 } {
  error "expected 8 dont_touch delay cells before the power grid"
}
