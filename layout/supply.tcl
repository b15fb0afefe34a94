# Supply path table

# Kit limits: SG13G2 Process Specification, section 2.15 (11 years at 105 C),
# sections 2.13 and 2.14 for the worst sheet and via resistance.
# Sheet resistance follows R(T) = R(T0) (1 + TC1 (T - T0)) with T0 = 300 K, and
# TC1 is 3400 ppm/K on Metal1 and 3500 ppm/K on Metal2 to Metal5 (section 2.13).
# The kit gives no coefficient for vias and contacts, so their maximum is used as is.
namespace eval supply {
    variable share 0.5
    variable drop_limit_mv 5.0
    variable temperature 85.0
    variable sheet_max {metal1 0.135 metal2 0.103 metal3 0.103 metal4 0.103 metal5 0.103}
    variable sheet_tc1 {metal1 3400e-6 metal2 3500e-6 metal3 3500e-6 metal4 3500e-6 metal5 3500e-6}
    variable cut_limit_ma {contact 0.3 via1 0.4 via2 0.4 via3 0.4 via4 0.4}
    variable cut_ohm {contact 22.0 via1 20.0 via2 20.0 via3 20.0 via4 20.0}
    variable rows {}
}

# Worst sheet resistance in ohm per square at the hot end of the range
proc supply::sheet {layer} {
    variable sheet_max
    variable sheet_tc1
    variable temperature
    set delta [expr {$temperature - 26.85}]
    return [expr {[dict get $sheet_max $layer] * (1.0 + [dict get $sheet_tc1 $layer] * $delta)}]
}

# Kit limit of a line in mA
proc supply::line_limit {layer width} {
    if {$layer eq "metal1"} {
        return [expr {$width <= 0.36 ? 0.36 : 1.0 * $width}]
    }
    return [expr {$width <= 0.3 ? 0.6 : 2.0 * $width}]
}

proc supply::add {path segment layer size count current limit drop} {
    variable rows
    variable share
    set density [expr {100.0 * $current / ($share * $limit)}]
    lappend rows [list $path $segment $layer $size $count $current $density [expr {1000.0 * $drop}]]
    return $drop
}

# Line carrying its whole current over its whole length
proc supply::wire {path segment layer width length current} {
    set squares [expr {$length / $width}]
    set drop [expr {[sheet $layer] * $squares * $current * 1e-3}]
    add $path $segment $layer [format %.2f $width] [format "%.1f sq" $squares] $current [line_limit $layer $width] $drop
}

# Line fed at one end with taps of equal current at a fixed pitch;
# first is the length from the feed to the first tap
proc supply::ladder {path segment layer width first pitch taps tap_current} {
    set length [expr {$first + $pitch * ($taps - 1)}]
    set carried [expr {$first * $taps}]
    for {set k 1} {$k < $taps} {incr k} {
        set carried [expr {$carried + $pitch * ($taps - $k)}]
    }
    set drop [expr {[sheet $layer] / $width * $carried * $tap_current * 1e-3}]
    set current [expr {$taps * $tap_current}]
    add $path $segment $layer [format %.2f $width] [format "%.1f sq" [expr {$length / $width}]] \
        $current [line_limit $layer $width] $drop
}

# Via array or contacts; count only the cuts that share the current
proc supply::cuts {path segment level count current} {
    variable cut_limit_ma
    variable cut_ohm
    set drop [expr {[dict get $cut_ohm $level] / $count * $current * 1e-3}]
    add $path $segment $level - [expr {$count == 1 ? "1 cut" : "$count cuts"}] $current [expr {$count * [dict get $cut_limit_ma $level]}] $drop
}

# Print the table and return the number of broken limits
proc supply::report {prefix} {
    variable rows
    variable drop_limit_mv
    variable share
    variable temperature
    set failures 0
    puts [format "%s supply paths, current against %.0f %% of the kit's limit, drop at %.0f C worst sheet" \
        $prefix [expr {100 * $share}] $temperature]
    puts [format "%s %-10s %-13s %-8s %8s %10s %10s %8s %8s" $prefix path segment layer "width um" squares "mA" "% limit" "mV"]
    set totals [dict create]
    foreach row $rows {
        lassign $row path segment layer size count current density drop
        set flag ""
        if {$density > 100.0} {
            set flag " over"
            incr failures
        }
        puts [format "%s %-10s %-13s %-8s %8s %10s %10.4f %8.1f %8.3f%s" \
            $prefix $path $segment $layer $size $count $current $density $drop $flag]
        if {![dict exists $totals $path]} {dict set totals $path 0.0}
        dict set totals $path [expr {[dict get $totals $path] + $drop}]
    }
    dict for {path drop} $totals {
        set verdict pass
        if {$drop > $drop_limit_mv} {
            set verdict fail
            incr failures
        }
        puts [format "%s %-10s drop %.3f mV from the pin to the farthest device, limit %.1f mV: %s" \
            $prefix $path $drop $drop_limit_mv $verdict]
    }
    return $failures
}
