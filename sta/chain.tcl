# the run folder's script sets these variables and then sources this file
foreach name {liberty verilog spef design input output rise_slew fall_slew calculators analyses} {
  if {![info exists $name]} {
    error "chain.tcl: variable $name is not set"
  }
}

read_liberty $liberty
read_verilog $verilog
link_design $design
read_spef $spef

# reports are read in these units
set_cmd_units -time ns -capacitance fF -resistance ohm
puts "== units"
report_units

# slews are the table slews that ngspice shows at the input port, one a transition of the port
set_input_transition -rise $rise_slew [get_ports $input]
set_input_transition -fall $fall_slew [get_ports $input]

foreach calculator $calculators {
  set_delay_calculator $calculator
  foreach analysis $analyses {
    foreach edge {rise fall} {
      puts "== $calculator $analysis $edge"
      report_checks -unconstrained -path_delay $analysis -${edge}_from [get_ports $input] \
        -to [get_ports $output] -format full -fields {slew input_pins} -digits 6
    }
  }
}
puts "== end"
