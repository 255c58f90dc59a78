read_db $::env(FINAL_ODB)

set antenna_nets [check_antennas -report_file $::env(REPORT).antenna]

# signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}

set stream [open $::env(REPORT) w]
puts $stream "antenna_nets = $antenna_nets"
puts $stream "unrouted_nets = $unrouted"
close $stream
