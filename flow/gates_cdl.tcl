# Sequencer gate netlist as CDL of sg13g2_stdcell, for the supply bench
# Run from anywhere with: openroad -exit flow/gates_cdl.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set netlist $root/build/rtl/amux_sequencer_gates.v
set cdl $root/build/rtl/amux_sequencer_gates.cdl

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_verilog $netlist
link_design amux_sequencer_gates

# Supply ports
# The Verilog has no supplies, so VDD and VSS become ports here and every cell's own pins join them.
set block [ord::get_db_block]
foreach {name type} {VDD POWER VSS GROUND} {
  set net [odb::dbNet_create $block $name]
  $net setSpecial
  $net setSigType $type
  set port [odb::dbBTerm_create $net $name]
  $port setIoType INOUT
  $port setSigType $type
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Open inputs
set cells {}
foreach inst [$block getInsts] {
  lappend cells [[$inst getMaster] getName]
  foreach pin [$inst getITerms] {
    if { [$pin getNet] eq "NULL" && [[$pin getMTerm] getIoType] ne "OUTPUT" } {
      error "[$inst getName]/[[$pin getMTerm] getName] is not connected"
    }
  }
}

write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl $cdl.tmp

# Header
set input [open $cdl.tmp]
set text [read $input]
close $input
file delete $cdl.tmp
set output [open $cdl w]
puts $output "* amux_sequencer_gates: written by flow/gates_cdl.tcl (OpenROAD write_cdl) from build/rtl/amux_sequencer_gates.v"
puts $output "* kit cells: [lsort -unique $cells]"
puts -nonewline $output $text
close $output
