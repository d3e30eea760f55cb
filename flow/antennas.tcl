# antenna check on the routed database: run by openroad with FLOW_ODB set
if {[catch {read_db $::env(FLOW_ODB)} message]} {
    puts stderr "antennas: $message"
    exit 1
}
puts "antenna_nets = [check_antennas]"
