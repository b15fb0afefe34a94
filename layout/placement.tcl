# idac8 core placement

namespace eval placement {
    variable order 16
    variable limit 0.05
}

# Gradient set, each 1 % at the array corners
proc placement::gradients {} {
    set set {}
    for {set k 0} {$k < 8} {incr k} {
        set angle [expr {$k * acos(-1) / 8.0}]
        lappend set [list "linear [expr {$k * 22.5}] deg" [expr {0.01 * cos($angle)}] [expr {0.01 * sin($angle)}] 0 0]
    }
    lappend set [list bowl 0 0 0.005 0]
    lappend set [list saddle 0 0 0 0.01]
    return $set
}

# Net of every array cell for L(r, c) = (a r + b c) mod 16
# The sixteenth symbol holds the binary groups in point-symmetric pairs,
# the pair nearest the centre taking c18 and the replica drain dr.
proc placement::table {a b symbol} {
    variable order
    if {$a % 2 == 0 || $b % 2 == 0} {
        error "a and b must be odd for a Latin square"
    }
    if {(2 * $symbol + $a + $b) % $order != 0} {
        error "symbol $symbol is not point-symmetric in the square ($a, $b)"
    }
    set others {}
    for {set k 0} {$k < $order} {incr k} {
        if {$k != $symbol} {lappend others $k}
    }
    set table [dict create]
    set pairs {}
    set half [expr {($order - 1) / 2.0}]
    for {set r 0} {$r < $order} {incr r} {
        for {set c 0} {$c < $order} {incr c} {
            set k [expr {($a * $r + $b * $c) % $order}]
            if {$k != $symbol} {
                dict set table $r,$c c[lsearch $others $k]
            } elseif {$r * $order + $c < ($order - 1 - $r) * $order + ($order - 1 - $c)} {
                set distance [expr {($r - $half) ** 2 + ($c - $half) ** 2}]
                lappend pairs [list $distance $r $c]
            }
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]
    set groups {{c18 dr} {c17 c17} {c16 c16} {c16 c16} {c15 c15} {c15 c15} {c15 c15} {c15 c15}}
    foreach pair $pairs group $groups {
        lassign $pair distance r c
        dict set table $r,$c [lindex $group 0]
        dict set table [expr {$order - 1 - $r}],[expr {$order - 1 - $c}] [lindex $group 1]
    }
    return $table
}

# Worst endpoint INL in LSB of one table over the gradient set
proc placement::worst_inl {table} {
    variable order
    set half [expr {($order - 1) / 2.0}]
    set worst 0.0
    set worst_name ""
    foreach gradient [gradients] {
        lassign $gradient name gx gy bowl saddle
        set current [dict create]
        dict for {cell net} $table {
            lassign [split $cell ,] r c
            set x [expr {($c - $half) / $half}]
            set y [expr {($r - $half) / $half}]
            if {![dict exists $current $net]} {dict set current $net 0.0}
            dict set current $net [expr {[dict get $current $net] + 1.0 + $gx * $x + $gy * $y \
                + $bowl * ($x * $x + $y * $y) + $saddle * $x * $y}]
        }
        set outputs {}
        for {set code 0} {$code < 256} {incr code} {
            set sum 0.0
            for {set k 0} {$k < $code / 16} {incr k} {
                set sum [expr {$sum + [dict get $current c$k]}]
            }
            foreach bit {8 4 2 1} net {c15 c16 c17 c18} {
                if {$code & $bit} {set sum [expr {$sum + [dict get $current $net]}]}
            }
            lappend outputs $sum
        }
        set first [lindex $outputs 0]
        set lsb [expr {([lindex $outputs end] - $first) / 255.0}]
        set code 0
        foreach output $outputs {
            set inl [expr {abs(($output - $first) / $lsb - $code)}]
            if {$inl > $worst} {
                set worst $inl
                set worst_name $name
            }
            incr code
        }
    }
    return [list $worst $worst_name]
}

# Square with the smallest worst INL
proc placement::choose {} {
    variable order
    set best {}
    for {set a 1} {$a < $order} {incr a 2} {
        for {set b 1} {$b < $order} {incr b 2} {
            set base [expr {(-($a + $b) / 2) % ($order / 2)}]
            foreach symbol [list $base [expr {$base + $order / 2}]] {
                set worst [lindex [worst_inl [table $a $b $symbol]] 0]
                if {$best eq "" || $worst < [lindex $best 0] - 1e-9} {
                    set best [list $worst $a $b $symbol]
                }
            }
        }
    }
    return [lrange $best 1 3]
}

# Run as a check: tclsh placement.tcl [a b symbol]
if {[info exists argv0] && [file tail $argv0] eq "placement.tcl"} {
    if {[llength $argv] == 3} {
        lassign $argv a b symbol
    } else {
        puts "placement: searching odd a, b and point-symmetric symbols"
        lassign [placement::choose] a b symbol
    }
    if {[catch {placement::table $a $b $symbol} table]} {
        puts "placement: FAIL, $table"
        exit 1
    }
    lassign [placement::worst_inl $table] worst name
    puts [format "placement: square (%d, %d) symbol %d worst INL %.4f LSB (%s)" $a $b $symbol $worst $name]
    if {$worst >= $placement::limit} {
        puts [format "placement: FAIL, %.4f LSB is not under %.2f LSB" $worst $placement::limit]
        exit 1
    }
    puts "placement: pass"
}
