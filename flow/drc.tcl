# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/drc.tcl
set gds $::env(DRC_GDS)
if { ![file exists $gds] } {
  puts stderr "error: no GDS at $gds"
  exit 1
}
gds read $gds
if { [lsearch [cellname list top] sar_ctrl] < 0 || [llength [cellname list children sar_ctrl]] == 0 } {
  puts stderr "error: $gds holds no placed sar_ctrl"
  exit 1
}

# Flat, so that each error is counted once and none stays inside a child cell
load sar_ctrl
flatten sar_ctrl_flat
load sar_ctrl_flat
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup

set errors 0
foreach {rule boxes} [drc listall why] {
  puts "$rule: [llength $boxes]"
  incr errors [llength $boxes]
}
puts "drc_errors = $errors"
quit -noprompt
