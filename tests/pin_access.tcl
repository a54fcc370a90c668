# Place the instances listed in PLACEMENT and print the access points of every signal pin.
set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
foreach lef $::env(CELL_LEFS) { read_lef $lef }
read_verilog $::env(NETLIST)
link_design top
initialize_floorplan -die_area $::env(DIE) -core_area $::env(DIE) -site unithd

set file [open $::env(PLACEMENT)]
foreach line [split [read $file] "\n"] {
  if {[llength $line] != 4} continue
  lassign $line name x y orient
  place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}
close $file

source $platform/make_tracks.tcl
set_routing_layers -signal met1-met5
pin_access -verbose 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] ne "SIGNAL"} continue
    puts "ACCESS [$inst getName] [$mterm getName] [llength [$iterm getPrefAccessPoints]]"
  }
}
exit
