# Drawing procedures shared by the layout scripts
# Load the kit's magicrc first: device uses its generators.

# All in um on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via of level n at x y, with square pads on the metals below and above
# A pad of 0 leaves the enclosure to the wire already drawn there.
proc via {n x y {low 0.4} {high 0.4}} {
    foreach layer [list metal$n metal[expr {$n + 1}]] pad [list $low $high] {
        if {$pad > 0} {
            set half [expr {$pad / 2.0}]
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via arrays of cols x rows cuts from metal from up to metal to, centred at x y
# Each cut is its own 0.2 um square at 0.42 um pitch, so the count is exact.
set cut_pitch 0.42
proc array_span {count} {
    global cut_pitch
    return [expr {0.2 + ($count - 1) * $cut_pitch}]
}

proc via_stack {from to x y cols rows} {
    global cut_pitch
    set x0 [expr {$x - [array_span $cols] / 2.0 + 0.1}]
    set y0 [expr {$y - [array_span $rows] / 2.0 + 0.1}]
    for {set n $from} {$n < $to} {incr n} {
        for {set i 0} {$i < $cols} {incr i} {
            for {set j 0} {$j < $rows} {incr j} {
                set xc [expr {$x0 + $i * $cut_pitch}]
                set yc [expr {$y0 + $j * $cut_pitch}]
                rect via$n [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
            }
        }
    }
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        set half_x [expr {[array_span $cols] / 2.0 + 0.1}]
        set half_y [expr {max([array_span $rows] / 2.0 + 0.1, 0.25)}]
        rect metal$n [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

proc place {cell x y {orient ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Create a device cell from the kit's generator once per size
# Gate contact on top only (or bottom with bottom = 1), metal1 only.
set device_cells {}
proc device {kind w l {bottom 0}} {
    set name [string map {. p} "${kind}_${w}_${l}_$bottom"]
    global device_cells
    if {[lsearch $device_cells $name] < 0} {
        lappend device_cells $name
        load $name
        box values 0 0 0 0
        set params [list w $w l $l nf 1 m 1 topc [expr {1 - $bottom}] botc $bottom \
            viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
        sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] $params]
    }
    return $name
}
