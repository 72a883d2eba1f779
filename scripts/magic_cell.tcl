# Steps that the Magic scripts share: their arguments and the loading of one cell

proc fail {message} {
    global tool
    puts stderr "$tool: $message"
    exit 1
}

# Arguments CELL MAG_FOLDER OUTPUT
# Magic hands Tcl its whole command line, so a script's own arguments are
# the words that follow its name.
proc cell_arguments {script extension} {
    global argv tool
    set here [lsearch -exact $argv $script]
    set arguments [lrange $argv [expr {$here + 1}] end]
    if {$here < 0 || [llength $arguments] != 3} {
        fail "usage: magic ... scripts/$tool.tcl CELL MAG_FOLDER OUTPUT$extension"
    }
    if {[file extension [lindex $arguments 2]] ne $extension} {
        fail "the output [lindex $arguments 2] must end in $extension"
    }
    return $arguments
}

# Load the layout
# Magic reports a garbled file only as a message and loads what it could, so
# a file cut short is refused here before it is read.
proc load_cell {cell folder} {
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
}
