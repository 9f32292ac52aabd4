# Whole buffer layout

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
foreach block {bias inpairs summing classab} {source $here/$block.tcl}
source $here/core.tcl
source $here/top.tcl

# draw every cell with DRC off, leaves first; Magic itself exits 0 after a Tcl error, so stop here
drc off
foreach cell {bias inpairs summing classab core rropamp tolrailbuffer} {
    if {[catch {draw_$cell} message]} {
        puts "error: draw_$cell: $message"
        puts $::errorInfo
        exit 1
    }
}

# count Magic's DRC errors of every cell, write each cell's GDS, and fail on any error
drc on
set errors 0
foreach cell {bias inpairs summing classab core rropamp tolrailbuffer} {
    incr errors [drc_count $cell]
    load $cell
    gds write $cell.gds
    puts "layout: wrote $cell.gds"
}
if {$errors > 0} {
    puts "layout: $errors DRC errors"
    exit 1
}

# write the whole buffer's abstract for placement
load tolrailbuffer
lef write tolrailbuffer.lef -hide -toplayer
puts "layout: wrote tolrailbuffer.lef"
quit -noprompt
