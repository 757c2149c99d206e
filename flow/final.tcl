foreach name {RESULTS NETLIST CDL MASTERS} {
  if { ![info exists ::env($name)] } {
    puts "Error: $name is not set"
    exit 1
  }
}

read_db $::env(RESULTS)/6_final.odb

# ANTENNAS
puts "antenna_violations = [check_antennas -verbose]"

# NETLISTS
write_verilog -include_pwr_gnd $::env(NETLIST)
write_cdl -masters $::env(MASTERS) $::env(CDL)
