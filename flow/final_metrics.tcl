# jewdac_ctrl: figures added to the flow's final metrics (POST_FINAL_REPORT_TCL of ORFS).
#
# Runs at the end of the final report, on the routed database with the parasitics that OpenRCX
# extracted and both corners loaded. The stock report gives only the worst slack over both
# corners; this adds each corner's, and the count of signal nets left unrouted. The metrics land
# in the stage's own metrics file (6_report.json, prefix finish__) and in the log.

# Worst setup and hold slack of each corner, ns. "Hold" is every min-delay check: register hold,
# removal of the asynchronous resets, and output hold.
foreach corner $::env(CORNERS) {
  set setup [worst_slack -max -corner $corner]
  set hold [worst_slack -min -corner $corner]
  puts [format "jewdac: corner %s worst setup slack %.4f ns, worst hold slack %.4f ns" \
    $corner $setup $hold]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
}

# A signal net with two or more pins (instance pins and ports) that has no routed wire.
# Power and ground are special nets of the grid and are not counted; a net with one pin has
# nothing to route.
set unrouted 0
set routed 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" || [$net getWire] eq "" } {
    incr unrouted
    puts "jewdac: unrouted net [$net getName] ($pins pins)"
  } else {
    incr routed
  }
}
puts "jewdac: $routed signal nets routed, $unrouted unrouted"
utl::metric_integer "route__net__routed" $routed
utl::metric_integer "route__net__unrouted" $unrouted
