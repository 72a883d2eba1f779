# LEF abstract of one cell from its Magic layout

set tool mag2lef
source [file join [file dirname [info script]] magic_cell.tcl]
lassign [cell_arguments [info script] .lef] cell folder output
load_cell $cell $folder
if {[llength [property FIXED_BBOX]] != 4} {
    fail "$cell has no FIXED_BBOX property"
}

# Write the abstract
# Size, class, site and symmetry come from the FIXED_BBOX, LEFclass, LEFsite
# and LEFsymmetry properties. lef write adds .lef to the name it is given.
file delete -force $output
file mkdir [file dirname $output]
if {[catch {lef write [file rootname $output]} problem]} {
    fail "lef write failed: $problem"
}
if {![file exists $output] || [file size $output] == 0} {
    fail "$output was not written"
}
quit -noprompt
