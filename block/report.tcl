# Usage: openroad -no_init -exit block/report.tcl with BLOCK_ODB set to the routed database

read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

proc um {value} {
    return [format %.2f [expr {double($value) / $::dbu}]]
}

# size and utilisation
set die [$block getDieArea]
set core [$block getCoreArea]
puts "die [um [$die dx]] x [um [$die dy]] um"
puts "core [um [$core dx]] x [um [$core dy]] um, [llength [$block getRows]] rows"

set counts [dict create]
set areas [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    dict incr counts $name
    dict set areas $name [expr {double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set logic_area 0.0
set placed_area 0.0
foreach name [lsort [dict keys $counts]] {
    set count [dict get $counts $name]
    set area [expr {$count * [dict get $areas $name]}]
    puts [format "master %-10s %4d  %8.2f um2" $name $count $area]
    set placed_area [expr {$placed_area + $area}]
    if {![string match ov_fill_* $name]} {
        set logic_area [expr {$logic_area + $area}]
    }
}
puts [format "core area %.2f um2, cells without fill %.2f um2 (%.1f%%), with fill %.1f%%" \
    $core_area $logic_area [expr {100.0 * $logic_area / $core_area}] [expr {100.0 * $placed_area / $core_area}]]

# taps in each row
source [file join [file dirname [info script]] taps.tcl]
foreach row [tap_spacing $block ov_tap_1] {
    lassign $row name y count gap ends
    if {$count == 0} {
        puts "row $name y [um $y]: no tap"
    } else {
        puts "row $name y [um $y]: $count taps, largest gap [um $gap], row end to tap [um $ends]"
    }
}
