# Draw one block alone, BLOCK=name; exit 1 on any Tcl error or Magic DRC error

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
set cell $::env(BLOCK)
source $here/$cell.tcl

# draw with DRC off, then count once
drc off
if {[catch {draw_$cell} message]} {
    puts "error: draw_$cell: $message"
    puts $::errorInfo
    exit 1
}
drc on
set count [drc_count $cell]
load $cell
gds write $cell.gds
puts "wrote $cell.gds"
if {$count > 0} {
    puts "$cell: $count DRC errors"
    exit 1
}
quit -noprompt
