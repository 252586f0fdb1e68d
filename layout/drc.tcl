# The cell's name comes in $cell, and its GDS lies in the working folder.
gds read $cell.gds
load $cell
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "drc_errors = $count"
if {$count > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "drc: $rule ([llength $boxes] places)"
    }
    exit 1
}
quit -noprompt
