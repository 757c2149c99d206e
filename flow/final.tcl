foreach name {RESULTS NETLIST} {
  if { ![info exists ::env($name)] } {
    puts "Error: $name is not set"
    exit 1
  }
}

read_db $::env(RESULTS)/6_final.odb

# ANTENNAS
puts "antenna_violations = [check_antennas -verbose]"

# NETLIST WITH SUPPLIES
# Every placed cell is written, fill and tap cells too, so that the SPICE netlist can account for them.
write_verilog -include_pwr_gnd $::env(NETLIST)
