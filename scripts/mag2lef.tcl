# LEF abstract of one cell from its Magic layout

proc fail {message} {
    puts stderr "mag2lef: $message"
    exit 1
}

# Arguments after the script
# Magic hands Tcl its whole command line, so this script's own arguments are
# the words that follow its name.
set here [lsearch -exact $argv [info script]]
set arguments [lrange $argv [expr {$here + 1}] end]
if {$here < 0 || [llength $arguments] != 3} {
    fail "usage: magic ... scripts/mag2lef.tcl CELL MAG_FOLDER OUTPUT.lef"
}
lassign $arguments cell folder output
if {[file extension $output] ne ".lef"} {
    fail "the output $output must end in .lef"
}

# Load the layout
# Magic reports a garbled file only as a message and loads what it could, so
# a file cut short is refused here before it is read.
set source [file join $folder $cell.mag]
if {![file readable $source]} {
    fail "no layout $source"
}
set handle [open $source]
set text [read $handle]
close $handle
if {![string match "magic\n*" $text] || ![string match "*<< end >>\n" $text]} {
    fail "$source is not a whole Magic layout"
}
addpath $folder
if {[catch {load $cell -dereference} problem]} {
    fail "can't load $source: $problem"
}
select top cell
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
