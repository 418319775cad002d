# Antenna and unrouted-net checks on the final database
read_db $::env(ODB)

puts "== antennas"
check_antennas

puts "== routing"
puts "design_is_routed [design_is_routed -verbose]"

puts "== end"
