# GDS of one cell from its Magic layout, for drawings only

proc fail {message} {
    puts stderr "mag2gds: $message"
    exit 1
}

# Arguments after the script
# Magic hands Tcl its whole command line, so this script's own arguments are
# the words that follow its name.
set here [lsearch -exact $argv [info script]]
set arguments [lrange $argv [expr {$here + 1}] end]
if {$here < 0 || [llength $arguments] != 3} {
    fail "usage: magic ... scripts/mag2gds.tcl CELL MAG_FOLDER OUTPUT.gds"
}
lassign $arguments cell folder output
if {[file extension $output] ne ".gds"} {
    fail "the output $output must end in .gds"
}

# Load the layout
set source [file join $folder $cell.mag]
if {![file readable $source]} {
    fail "no layout $source"
}
addpath $folder
if {[catch {load $cell -dereference} problem]} {
    fail "can't load $source: $problem"
}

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
