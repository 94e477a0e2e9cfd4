read_lef $::env(KIT)/lef/sg13g2_tech.lef
read_lef $::env(KIT)/lef/sg13g2_stdcell.lef
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sar

# SUPPLIES
# The netlist has no supply ports, so they are made here and every cell's VDD and VSS pin is tied to them.
set block [ord::get_db_block]
foreach supply {VDD VSS} type {POWER GROUND} {
  set net [odb::dbNet_create $block $supply]
  $net setSpecial
  $net setSigType $type
  set port [odb::dbBTerm_create $net $supply]
  $port setIoType INOUT
  $port setSigType $type
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# NETLIST
# The cells' pin order is taken from the kit's SPICE subcircuits.
set output $::env(OUTPUT)
write_cdl -masters $::env(KIT)/spice/sg13g2_stdcell.spice $output.cells

# WIRE LOADS
set source [open $output.cells]
set lines [split [string map {"\n+" " "} [read $source]] "\n"]
close $source
set nets {}
foreach line $lines {
  if {[string match X* $line]} {
    foreach node [lrange $line 1 end-1] {
      if {$node ni {VDD VSS}} { dict set nets $node 1 }
    }
  }
}
if {[dict size $nets] == 0} {
  error "no cell in $output.cells"
}
set netlist [open $output w]
foreach line $lines {
  if {[string match -nocase .ENDS* $line]} {
    set index 0
    foreach node [lsort [dict keys $nets]] {
      puts $netlist "Cw$index $node VSS $::env(WIRE_LOAD)"
      incr index
    }
  }
  puts $netlist $line
}
close $netlist
file delete $output.cells
