read_db $::env(RESULTS)/6_final.odb

# ANTENNAS
check_antennas -verbose

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    puts "no wire on [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
puts "design routed [design_is_routed -verbose]"
