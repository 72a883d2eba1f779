# GDS of one cell from its Magic layout, for drawings only

set tool mag2gds
source [file join [file dirname [info script]] magic_cell.tcl]
lassign [cell_arguments [info script] .gds] cell folder output
load_cell $cell $folder

# Write the stream
file delete -force $output
file mkdir [file dirname $output]
if {[catch {gds write $output} problem]} {
    fail "gds write failed: $problem"
}
if {![file exists $output] || [file size $output] == 0} {
    fail "$output was not written"
}
quit -noprompt
