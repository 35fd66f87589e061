# Tap columns of each row as placed: one list a row of
#   {name y count largest_gap row_end_to_tap}
# in database units, gaps and distances between tap centres. A row with no
# tap has a count of 0 and empty distances.
proc tap_spacing {block master} {
    set taps [dict create]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] ne $master} {
            continue
        }
        set box [$inst getBBox]
        dict lappend taps [$box yMin] [expr {([$box xMin] + [$box xMax]) / 2}]
    }

    set rows {}
    foreach row [$block getRows] {
        set box [$row getBBox]
        set y [$box yMin]
        set centres {}
        if {[dict exists $taps $y]} {
            set centres [lsort -integer [dict get $taps $y]]
        }
        if {[llength $centres] == 0} {
            lappend rows [list [$row getName] $y 0 {} {}]
            continue
        }
        set gap 0
        for {set index 1} {$index < [llength $centres]} {incr index} {
            set gap [expr {max($gap, [lindex $centres $index] - [lindex $centres [expr {$index - 1}]])}]
        }
        set ends [expr {max([lindex $centres 0] - [$box xMin], [$box xMax] - [lindex $centres end])}]
        lappend rows [list [$row getName] $y [llength $centres] $gap $ends]
    }
    return $rows
}
