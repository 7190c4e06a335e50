# Delay cells marked dont_touch again once connected
foreach inst $::seq_delay_cells {
  if { [[$inst findITerm VDD] getNet] == "NULL" || [[$inst findITerm VSS] getNet] == "NULL" } {
    error "[$inst getName] has no supply connection"
  }
  $inst setDoNotTouch 1
}
