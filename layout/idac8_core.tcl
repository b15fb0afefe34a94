# idac8 core layout

source [file join [file dirname [file normalize [info script]]] placement.tcl]
source [file join [file dirname [file normalize [info script]]] supply.tcl]
source [file join [file dirname [file normalize [info script]]] draw.tcl]
puts "idac8_core: choosing the array square"
lassign [placement::choose] square_a square_b square_symbol
set cell_net [placement::table $square_a $square_b $square_symbol]
lassign [placement::worst_inl $cell_net] worst_inl worst_gradient
puts [format "idac8_core: square (%d, %d) symbol %d, worst INL %.4f LSB (%s)" \
    $square_a $square_b $square_symbol $worst_inl $worst_gradient]

# Unit pitch and row plan of the array
set unit_width 5.2
set row_pitch 15.2
set pitch 0.6

# Supply plan: vdd pin bar and straps on metal5 over the array, and the
# periphery rails fed from metal5 at their west ends (widths and lengths in um)
set rail_low 6.9
set rail_high 7.5
set tie_x0 0.23
set tie_x1 0.49
set tie_y0 5.2
set vdd_pin_width 8.0
set strap_width 2.0
set strap_offset 2.6
set strap_cuts 4
set supply_x 0.8
set feeder_width 1.6
set feeder_cuts 3
set vss_pin_width 4.0

# Largest DC currents in mA: trim 63 at ff_cold, code 255, from an operating point of
# the extracted core (858 uA in 255 units, 18 uA of vdd and 28 uA of vss besides)
set unit_current 0.0034
set array_current [expr {256 * $unit_current}]
set periphery_vdd_current 0.020
set periphery_vss_current 0.030

# Unit cell: M1 4.6u/2.3u source beside M2 6u/0.4u cascode
# M1 has its gate contact below, M2 above, so the vg and vcas straps run under and over the row.
set m1x 1.7
set m2x 4.23
set source_cell [device pmos 4.6 2.3 1]
set cascode_cell [device pmos 6 0.4 0]
foreach kind {unit dummy} {
    load $kind
    place $source_cell $m1x 2.905
    place $cascode_cell $m2x 3.095

    # Tie the source to the vdd rail and tap the n-well
    rect metal1 $tie_x0 $tie_y0 $tie_x1 [expr {$rail_low + 0.05}]
    rect metal1 0 $rail_low $unit_width $rail_high
    rect nsd 0.3 7.0 [expr {$unit_width - 0.3}] 7.4
    rect nsc 0.45 7.08 [expr {$unit_width - 0.45}] 7.32
    rect nwell -0.3 -0.5 [expr {$unit_width + 0.3}] 7.9

    # Join M1 drain and M2 source
    rect metal1 2.91 2.6 3.97 3.4

    if {$kind eq "unit"} {
        rect metal1 [expr {$m1x - 0.25}] 0.10 [expr {$m1x + 0.25}] 0.56
        via 1 $m1x 0.25
        rect metal1 [expr {$m2x - 0.25}] 6.14 [expr {$m2x + 0.25}] 6.60
        via 1 $m2x 6.40
    } else {
        # Tie every terminal to vdd so that LVS drops both devices as shorted dummies
        rect metal1 0.23 0.10 [expr {$m1x + 0.25}] 0.56
        rect metal1 0.23 0.10 0.49 0.80
        rect metal1 3.71 5.90 4.75 6.95
    }
}

load idac8_core
box values 0 0 0 0

# Net lists of the periphery: name kind w l drain gate source
set periphery {
    P {
        XM1 pmos 0.5 0.13 enb en vdd
        XM3 pmos 2 0.5 vg en vdd
        XM5 pmos 2 2 pcore pcore vdd
        XM6 pmos 1 2 ga pcore vdd
        XM20 pmos 1 2 gb pcore vdd
        XM12 pmos 1 2 kick pcore vdd
        XM15 pmos 0.5 0.13 kickb kick vdd
        XM17 pmos 2 0.5 pull kickb vg
        XUD.M1 pmos 4.6 2.3 ud_s vdd vdd
        XUD.M2 pmos 6 0.4 ri vdd ud_s
        XOTA.XM1 pmos 0.5 0.13 o_enb en vdd
        XOTA.XM8 pmos 4 2 o_f1 o_pb vdd
        XOTA.XM9 pmos 4 2 o_f2 o_pb vdd
        XOTA.XM10 pmos 4 0.5 o_mir o_pc o_f1
        XOTA.XM11 pmos 4 0.5 vgo o_pc o_f2
        XOTA.XM17 pmos 4 2 o_pb o_pb vdd
        XOTA.XM19 pmos 1 5 o_pc o_pc vdd
        XOTA.XM20 pmos 2 2 o_nc o_pb vdd
        XOTA.XM22 pmos 0.5 0.13 o_pb en vdd
        XOTA.XM23 pmos 0.5 0.13 o_pc en vdd
        XOTA.XM24 pmos 0.5 0.13 vgo en vdd
    }
    N1 {
        XM2 nmos 0.5 0.13 enb en vss
        XM4 nmos 2 2 pcore ibias vss
        XM7 nmos 2 4 ga sa vss
        XM21 nmos 2 4 gb sb vss
        XM8 nmos 4 12 sa iref vss
        XM9 nmos 8 2 iref ga sa
        XM10 nmos 4 12 sb iref vss
        XM11 nmos 8 2 dr gb sb
        XM13 nmos 0.5 4 kick c7 vss
        XM14 nmos 0.5 0.13 kick enb vss
        XM16 nmos 0.5 0.13 kickb kick vss
        XM18 nmos 8 2 pull ibias vss
        XM19 nmos 4 2 ri vss ri
    }
    N2 {
        XOTA.XM2 nmos 0.5 0.13 o_enb en vss
        XOTA.XM3 nmos 4 2 ibias ibias vss
        XOTA.XM4 nmos 0.5 0.13 ibias o_enb vss
        XOTA.XM5 nmos 4 2 o_tail ibias vss
        XOTA.XM6 nmos 8 1 o_f1 dr o_tail
        XOTA.XM7 nmos 8 1 o_f2 ri o_tail
        XOTA.XM12 nmos 4 1 o_mir o_nc o_n1
        XOTA.XM13 nmos 4 1 vgo o_nc o_n2
        XOTA.XM14 nmos 4 2 o_n1 o_mir vss
        XOTA.XM15 nmos 4 2 o_n2 o_mir vss
        XOTA.XM16 nmos 4 2 o_pb ibias vss
        XOTA.XM18 nmos 2 2 o_pc ibias vss
        XOTA.XM21 nmos 0.5 2 o_nc o_nc vss
    }
    R1 {
        XR1 rppd 0.5 48 dr - c7
    }
    R2 {
        XR2 rppd 0.5 48 ri - c7
    }
}
set segment_loads {A {} B1 {} B2 {}}
for {set k 0} {$k < 19} {incr k} {
    dict lappend segment_loads A XMA$k nmos 8 1 vdd c$k vdd
    if {$k != 7} {
        dict lappend segment_loads [expr {$k < 9 ? "B1" : "B2"}] XMB$k nmos 0.5 4 vss c$k vss
    }
}
dict for {row devices} $segment_loads {
    dict set periphery $row $devices
}

# Sense resistor and its copy: eight straight rppd segments in series,
# as long in all as the schematic's bent 48 um with seven bends
set segment_length 49.03
set segment_pitch 1.4
load rppd_segment
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w 0.5 l $segment_length nx 1 bar 0 guard 0 vias 0]]
load rs
set head [expr {$segment_length / 2.0 + 0.28}]
for {set k 0} {$k < 8} {incr k} {
    place rppd_segment 0 [expr {$k * $segment_pitch}] 90
    if {$k == 7} break
    set xj [expr {$k % 2 == 0 ? $head : -$head}]
    rect metal1 [expr {$xj - 0.145}] [expr {$k * $segment_pitch}] [expr {$xj + 0.145}] [expr {($k + 1) * $segment_pitch}]
}
rect metal1 [expr {-$head - 1.2}] -0.15 [expr {-$head}] 0.15
via 1 [expr {-$head - 1.0}] 0
via 1 [expr {-$head}] [expr {7 * $segment_pitch}]
load idac8_core

# Periphery rows from the bottom up, each with its own track channel above it.
# Every terminal climbs on a metal2 riser to its net's metal3 track, and the tracks
# run east to the bus. A source on the row's supply drops to the rail instead.
set row_order {B1 B2 A R1 R2 N2 N1 P}
set row_start 4.0
set periphery_rail 0.6
set device_base 1.2
set source_tie_width 0.26
set supply_rows {P N1 N2}
set supply_rails [dict create]
foreach row $row_order {
    foreach {name kind w l d g s} [dict get $periphery $row] {
        if {$kind ne "rppd"} {device $kind $w $l}
    }
}
load idac8_core

# Bus columns: every net that leaves its row, the array nets and the ports
set ports {vdd vss en vg vgo vcas iref ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18}
set row_nets [dict create]
foreach row $row_order {
    foreach {name kind w l d g s} [dict get $periphery $row] {
        foreach net [list $d $g $s] {
            if {$net ne "-"} {dict set row_nets $net $row 1}
        }
    }
}
# Keep dr, ri and the OTA's nodes away from the segment lines, which swing with every code.
# The segment lines come last, after ibias, so no high-impedance column lies beside them.
set segment_lines [lrange $ports 7 end]
set bus_nets [list vdd vss dr en vg vgo vcas iref]
dict for {net used} $row_nets {
    if {[dict size $used] > 1 && [lsearch $bus_nets $net] < 0 && [lsearch $segment_lines $net] < 0} {
        lappend bus_nets $net
    }
}
set bus_nets [concat $bus_nets $segment_lines]

set y 0.0
set risers [dict create]
set row_base [dict create]
set max_x 0
foreach row $row_order {
    set rail [expr {$row eq "P" ? "vdd" : "vss"}]
    set yb $y
    set x $row_start
    set row_top [expr {$yb + 2.0}]
    set row_risers {}

    foreach {name kind w l d g s} [dict get $periphery $row] {
        if {$kind eq "rppd"} {
            set xc [expr {$x + $head + 2.0}]
            set yc [expr {$yb + 2.0}]
            place rs $xc $yc
            lappend row_risers $d [expr {$xc - $head - 1.0}] [expr {$yc - 0.2}]
            lappend row_risers $s [expr {$xc - $head}] [expr {$yc + 7 * $segment_pitch - 0.1}]
            set x [expr {$xc + $head + 1.0}]
            set row_top [expr {max($row_top, $yc + 7 * $segment_pitch + 0.7)}]
            continue
        }

        set x0 [expr {$x + 0.8 + $l / 2.0 + 0.34}]
        set db [expr {$yb + $device_base}]
        set dt [expr {$db + $w}]
        place [device $kind $w $l] $x0 [expr {$db + $w / 2.0 + 0.095}]
        set xd [expr {$x0 - $l / 2.0 - 0.19}]
        set xs [expr {$x0 + $l / 2.0 + 0.19}]
        set pad_bottom [expr {$dt + 0.14}]
        set pad_top [expr {$dt + 0.30}]
        set yv [expr {$pad_top + 0.35}]

        # Drain and source: down to the rail, or a via for the riser
        foreach net [list $d $s] xt [list $xd $xs] {
            if {$net eq $rail} {
                set half [expr {$source_tie_width / 2.0}]
                rect metal1 [expr {$xt - $half}] [expr {$yb + 0.3}] [expr {$xt + $half}] [expr {$db + 0.2}]
            } else {
                rect metal1 [expr {$xt - 0.13}] [expr {$dt - 0.4}] [expr {$xt + 0.13}] [expr {$dt - 0.07}]
                rect via1 [expr {$xt - 0.1}] [expr {$dt - 0.32}] [expr {$xt + 0.1}] [expr {$dt - 0.12}]
                rect metal2 [expr {$xt - 0.13}] [expr {$dt - 0.37}] [expr {$xt + 0.13}] [expr {$dt - 0.07}]
                lappend row_risers $net $xt [expr {$dt - 0.37}]
            }
        }

        # Gate: short gates jog past the source so the risers keep their spacing
        if {$l < 1.0} {
            set xg [expr {$xs + 0.7}]
            rect metal1 [expr {$x0 - 0.13}] $pad_bottom [expr {$x0 + 0.13}] [expr {$yv + 0.15}]
            rect metal1 [expr {$x0 - 0.13}] [expr {$yv - 0.15}] [expr {$xg + 0.15}] [expr {$yv + 0.15}]
            set x [expr {$xg + 0.3}]
        } else {
            set xg $x0
            rect metal1 [expr {$x0 - 0.2}] $pad_bottom [expr {$x0 + 0.2}] [expr {$yv + 0.15}]
            set x [expr {$x0 + $l / 2.0 + 0.34}]
        }
        rect via1 [expr {$xg - 0.1}] [expr {$yv - 0.1}] [expr {$xg + 0.1}] [expr {$yv + 0.1}]
        rect metal2 [expr {$xg - 0.13}] [expr {$yv - 0.15}] [expr {$xg + 0.13}] [expr {$yv + 0.15}]
        lappend row_risers $g $xg [expr {$yv - 0.15}]
        set x [expr {$x + 0.8}]
        set row_top [expr {max($row_top, $yv + 0.4)}]
    }
    set row_end [expr {$x + 0.5}]
    set max_x [expr {max($max_x, $row_end)}]

    # Rail with its taps, and a riser from the rail to the supply track
    rect metal1 [expr {$row_start - 1.5}] $yb $row_end [expr {$yb + $periphery_rail}]

    # Rows that draw current take it from a metal5 feeder at the west end of the rail
    if {[lsearch $supply_rows $row] >= 0} {
        set xf [expr {$supply_x + $feeder_width / 2.0}]
        set yf [expr {$yb + $periphery_rail / 2.0}]
        set half [expr {[array_span $feeder_cuts] / 2.0 + 0.1}]
        rect metal1 $supply_x $yb [expr {$row_start - 1.5}] [expr {$yb + $periphery_rail}]
        rect metal1 [expr {$xf - $half}] [expr {$yf - $half}] [expr {$xf + $half}] [expr {$yf + $half}]
        via_stack 1 5 $xf $yf $feeder_cuts $feeder_cuts
        dict set supply_rails $row [list $yf $row_end]
    }
    if {$rail eq "vdd"} {
        rect nsd [expr {$row_start - 1.4}] [expr {$yb + 0.1}] [expr {$row_end - 0.1}] [expr {$yb + 0.5}]
        rect nsc [expr {$row_start - 1.25}] [expr {$yb + 0.18}] [expr {$row_end - 0.25}] [expr {$yb + 0.42}]
        rect nwell [expr {$row_start - 1.9}] [expr {$yb - 0.5}] [expr {$row_end + 0.4}] [expr {$row_top + 0.2}]
    } else {
        rect psd [expr {$row_start - 1.4}] [expr {$yb + 0.1}] [expr {$row_end - 0.1}] [expr {$yb + 0.5}]
        rect psc [expr {$row_start - 1.25}] [expr {$yb + 0.18}] [expr {$row_end - 0.25}] [expr {$yb + 0.42}]
    }
    set xr [expr {$row_start - 0.9}]
    via 1 $xr [expr {$yb + 0.3}]
    lappend row_risers $rail $xr [expr {$yb + 0.3}]

    dict set risers $row $row_risers
    dict set row_base $row [list $yb $row_top]

    # Channel tracks, one per net of the row
    set nets {}
    foreach {net xt yt} $row_risers {
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set channel_base [expr {$row_top + 0.6}]
    set track_y [dict create]
    set t 0
    foreach net $nets {
        dict set track_y $net [expr {$channel_base + $t * $pitch + 0.15}]
        incr t
    }
    dict set row_base $row [list $yb $row_top $track_y]
    set y [expr {$channel_base + $t * $pitch + 1.0}]
}
set periphery_top $y

# Array origin above the periphery
set array_x 6.0
set array_y [expr {$periphery_top + 2.0}]
set columns 18
set array_right [expr {$array_x + $columns * $unit_width}]

# Row bases: dummy row, 16 unit rows each with its track band below, dummy row
set row_y [list $array_y]
set yb [expr {$array_y + $row_pitch}]
for {set r 0} {$r < 16} {incr r} {
    lappend row_y $yb
    set yb [expr {$yb + $row_pitch}]
}
lappend row_y [expr {[lindex $row_y 16] + 8.0}]
set array_top [expr {[lindex $row_y 17] + 7.5}]

# Bus columns east of everything
set bus_x0 [expr {max($max_x, $array_right + 2.0) + 4.0}]
set bus [dict create]
set k 0
foreach net $bus_nets {
    dict set bus $net [expr {$bus_x0 + $k * $pitch}]
    incr k
}
set bus_end [expr {$bus_x0 + $k * $pitch}]
set bus_low [dict create]
set bus_high [dict create]
proc bus_reach {net y} {
    global bus_low bus_high
    if {![dict exists $bus_low $net] || $y < [dict get $bus_low $net]} {dict set bus_low $net $y}
    if {![dict exists $bus_high $net] || $y > [dict get $bus_high $net]} {dict set bus_high $net $y}
}

# Risers and tracks of the periphery
foreach row $row_order {
    lassign [dict get $row_base $row] yb row_top track_y
    set west [dict create]
    set east [dict create]
    foreach {net xt yt} [dict get $risers $row] {
        set yt_track [dict get $track_y $net]
        rect metal2 [expr {$xt - 0.13}] $yt [expr {$xt + 0.13}] [expr {$yt_track + 0.15}]
        via 2 $xt $yt_track 0 0
        if {![dict exists $west $net] || $xt < [dict get $west $net]} {dict set west $net $xt}
        if {![dict exists $east $net] || $xt > [dict get $east $net]} {dict set east $net $xt}
    }
    dict for {net yt_track} $track_y {
        set x1 [expr {[dict get $west $net] - 0.2}]
        if {[dict exists $bus $net]} {
            set xb [dict get $bus $net]
            rect metal3 $x1 [expr {$yt_track - 0.15}] [expr {$xb + 0.2}] [expr {$yt_track + 0.15}]
            via 3 $xb $yt_track
            bus_reach $net $yt_track
        } else {
            rect metal3 $x1 [expr {$yt_track - 0.15}] [expr {[dict get $east $net] + 0.2}] [expr {$yt_track + 0.15}]
        }
    }
}

# Array cells and the strap of every unit row
for {set i 0} {$i < 18} {incr i} {
    set yb [lindex $row_y $i]
    for {set j 0} {$j < $columns} {incr j} {
        set xc [expr {$array_x + $j * $unit_width}]
        set real [expr {$i > 0 && $i < 17 && $j > 0 && $j < 17}]
        place [expr {$real ? "unit" : "dummy"}] $xc $yb
    }

    # vdd rail across the row, fed only by the metal5 straps
    rect metal1 [expr {$array_x - 1.0}] [expr {$yb + $rail_low}] [expr {$array_right + 0.3}] [expr {$yb + $rail_high}]
    if {$i == 0 || $i == 17} continue
    set r [expr {$i - 1}]

    # Tie the shields to the rail of their own row only, so no metal1 runs parallel to the straps
    rect metal1 [expr {$array_x - 1.0}] [expr {$yb - 0.6}] [expr {$array_x - 0.4}] [expr {$yb + $rail_high}]

    # vg and vcas straps, from the west spines to the bus
    foreach net {vg vcas} ys [list 0.25 6.40] xw [list [expr {$array_x - 2.6}] [expr {$array_x - 2.0}]] {
        set xb [dict get $bus $net]
        rect metal2 [expr {$xw - 0.2}] [expr {$yb + $ys - 0.15}] [expr {$xb + 0.2}] [expr {$yb + $ys + 0.15}]
        via 2 $xw [expr {$yb + $ys}] 0 0
        via 2 $xb [expr {$yb + $ys}] 0 0
        bus_reach $net [expr {$yb + $ys}]
    }

    # vdd shields on metal2 between the vg and vcas straps and the segment lines
    foreach y0 {-0.45 0.70 5.70} {
        rect metal2 [expr {$array_x - 0.9}] [expr {$yb + $y0}] [expr {$array_right + 0.5}] [expr {$yb + $y0 + 0.25}]
        via 1 [expr {$array_x - 0.7}] [expr {$yb + $y0 + 0.125}] 0.4 0
    }

    # One metal2 track per unit: symbols 0 to 6 run over the units and take a via
    # straight from the drain strip, 7 to 15 run below the row with a metal1 drop.
    # The spacing (0.36 and 0.5 um) keeps the coupling between segment lines down.
    for {set c 0} {$c < 16} {incr c} {
        set symbol [expr {($square_a * $r + $square_b * $c) % 16}]
        set net [dict get $cell_net $r,$c]
        set xd [expr {$array_x + ($c + 1) * $unit_width + 4.62}]
        set xb [dict get $bus $net]
        if {$symbol < 7} {
            set yt [expr {$yb + 1.35 + $symbol * 0.658}]
            rect metal1 [expr {$xd - 0.13}] [expr {$yt - 0.15}] [expr {$xd + 0.13}] [expr {$yt + 0.15}]
        } else {
            set yt [expr {$yb - 0.85 - ($symbol - 7) * 0.8}]
            rect metal1 [expr {$xd - 0.13}] [expr {$yt - 0.15}] [expr {$xd + 0.13}] [expr {$yb + 0.1}]
        }
        rect via1 [expr {$xd - 0.1}] [expr {$yt - 0.1}] [expr {$xd + 0.1}] [expr {$yt + 0.1}]
        rect metal2 [expr {$xd - 0.15}] [expr {$yt - 0.15}] [expr {$xb + 0.2}] [expr {$yt + 0.15}]
        via 2 $xb $yt 0 0
        bus_reach $net $yt
    }
}

# West spines of vg and vcas on metal3
foreach xw [list [expr {$array_x - 2.6}] [expr {$array_x - 2.0}]] {
    rect metal3 [expr {$xw - 0.15}] [expr {[lindex $row_y 1] + 0.1}] [expr {$xw + 0.15}] [expr {[lindex $row_y 16] + 6.7}]
}

# vdd pin bar on metal5 over the lower dummy row, a strap over every column,
# and a via array from each strap down to the rail of every row
set rail_y [expr {($rail_low + $rail_high) / 2.0}]
set pin_top [expr {$array_y + $rail_high}]
set pin_bottom [expr {$pin_top - $vdd_pin_width}]
set pin_east [expr {$array_right + 0.3}]
rect metal5 $supply_x $pin_bottom $pin_east $pin_top
set strap_top [expr {[lindex $row_y 17] + $rail_high}]
for {set j 0} {$j < $columns} {incr j} {
    set xs [expr {$array_x + $j * $unit_width + $strap_offset}]
    foreach yb $row_y {
        via_stack 1 5 $xs [expr {$yb + $rail_y}] $strap_cuts 1
    }
    rect metal5 [expr {$xs - $strap_width / 2.0}] $pin_bottom [expr {$xs + $strap_width / 2.0}] $strap_top
}

# Feeders of the periphery rails: vdd down from the pin bar, vss up from its own pin bar
set vss_pin_top -1.0
set vss_pin_bottom [expr {$vss_pin_top - $vss_pin_width}]
rect metal5 $supply_x $vss_pin_bottom $pin_east $vss_pin_top
set feeder_reach [expr {[array_span $feeder_cuts] / 2.0 + 0.1}]
set p_rail [lindex [dict get $supply_rails P] 0]
rect metal5 $supply_x [expr {$p_rail - $feeder_reach}] [expr {$supply_x + $feeder_width}] $pin_bottom
set n_top [expr {max([lindex [dict get $supply_rails N1] 0], [lindex [dict get $supply_rails N2] 0])}]
rect metal5 $supply_x $vss_pin_bottom [expr {$supply_x + $feeder_width}] [expr {$n_top + $feeder_reach}]

# Shared n-well of the array
rect nwell [expr {$array_x - 1.3}] [expr {$array_y - 0.6}] [expr {$array_right + 0.3}] [expr {$array_top + 0.5}]

# Ports: c0 to c18, vg and vgo in one row at the top of the bus, vdd and vss
# on their metal5 bars, the rest at the foot of the bus
set north {vg vgo c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18}
set pin_bars [dict create vdd [list $pin_bottom $pin_top] vss [list $vss_pin_bottom $vss_pin_top]]
foreach net $north {bus_reach $net [expr {$array_top + 1.0}]}
foreach net $ports {
    if {[lsearch $north $net] < 0 && ![dict exists $pin_bars $net]} {bus_reach $net -2.0}
}

# Bus lines: metal3 beside the array for its own nets, metal4 below and for the rest
set array_nets {vg vcas dr c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18}
set array_foot [expr {$array_y + 6.2}]
dict for {net xb} $bus {
    if {![dict exists $bus_low $net]} continue
    set low [dict get $bus_low $net]
    set high [dict get $bus_high $net]
    if {[lsearch $array_nets $net] < 0} {
        rect metal4 [expr {$xb - 0.15}] [expr {$low - 0.2}] [expr {$xb + 0.15}] [expr {$high + 0.2}]
        continue
    }
    rect metal3 [expr {$xb - 0.15}] [expr {$array_foot - 0.2}] [expr {$xb + 0.15}] [expr {$high + 0.2}]
    if {$low < $array_foot} {
        via 3 $xb $array_foot 0 0
        rect metal4 [expr {$xb - 0.15}] [expr {$low - 0.2}] [expr {$xb + 0.15}] [expr {$array_foot + 0.2}]
    }
}

set index 1
foreach net $ports {
    if {[dict exists $pin_bars $net]} {
        lassign [dict get $pin_bars $net] low high
        box values [um $supply_x] [um $low] [um $pin_east] [um $high]
        label $net c metal5
        port make $index
        incr index
        continue
    }
    set xb [dict get $bus $net]
    set yl [expr {[lsearch $north $net] < 0 ? [dict get $bus_low $net] : [dict get $bus_high $net]}]
    box values [um [expr {$xb - 0.15}]] [um [expr {$yl - 0.1}]] [um [expr {$xb + 0.15}]] [um [expr {$yl + 0.1}]]
    label $net c [expr {[lsearch $north $net] >= 0 && [lsearch $array_nets $net] >= 0 ? "metal3" : "metal4"}]
    port make $index
    incr index
}

# Supply table from the drawn dimensions
set row_1_rail [expr {[lindex $row_y 1] + $rail_y}]
set pin_length [expr {$pin_east - $supply_x}]
set feeder_x [expr {$supply_x + $feeder_width / 2.0}]
set rail_width [expr {$rail_high - $rail_low}]
set tie_width [expr {$tie_x1 - $tie_x0}]
set tie_length [expr {$rail_low - $tie_y0}]
set strap_reach [expr {$unit_width - $strap_offset + ($tie_x0 + $tie_x1) / 2.0}]
set periphery_tie [expr {$device_base + 0.2 - $periphery_rail}]

# Each path is worked alone with the whole current that it feeds, which bounds the drop
# of the meshed network. A strap takes two units a row, one from each side.
set path "vdd array"
supply::wire $path "pin bar" metal5 $vdd_pin_width $pin_length [expr {$array_current + $periphery_vdd_current}]
supply::ladder $path "strap" metal5 $strap_width [expr {$row_1_rail - $pin_top}] $row_pitch 16 [expr {2 * $unit_current}]
foreach level {via4 via3 via2 via1} {
    supply::cuts $path "strap array" $level $strap_cuts [expr {2 * $unit_current}]
}
supply::wire $path "row rail" metal1 $rail_width $strap_reach [expr {2 * $unit_current}]
supply::wire $path "source tie" metal1 $tie_width $tie_length $unit_current
supply::cuts $path "source" contact 1 $unit_current

foreach row $supply_rows {
    lassign [dict get $supply_rails $row] rail_center row_end
    if {$row eq "P"} {
        set path "vdd P row"
        set current $periphery_vdd_current
        supply::wire $path "pin bar" metal5 $vdd_pin_width $pin_length [expr {$array_current + $current}]
        supply::wire $path "feeder" metal5 $feeder_width [expr {$pin_bottom - $rail_center}] $current
    } else {
        set path "vss $row row"
        set current $periphery_vss_current
        supply::wire $path "pin bar" metal5 $vss_pin_width $pin_length $current
        supply::wire $path "feeder" metal5 $feeder_width [expr {$rail_center - $vss_pin_top}] $current
    }
    foreach level {via4 via3 via2 via1} {
        supply::cuts $path "feeder array" $level [expr {$feeder_cuts * $feeder_cuts}] $current
    }
    supply::wire $path "row rail" metal1 $periphery_rail [expr {$row_end - $feeder_x}] $current
    supply::wire $path "source tie" metal1 $source_tie_width $periphery_tie $current
    supply::cuts $path "source" contact 1 $current
}
set broken [supply::report "idac8_core:"]
if {$broken > 0} {
    puts "idac8_core: $broken supply limits broken, no stream file written"
    exit 1
}

# Write the cells and the stream file
select clear
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "."}]
load idac8_core
puts [format "idac8_core: %.1f x %.1f um" $bus_end [expr {$array_top + 1.2 - $vss_pin_bottom}]]
gds write [file join $out idac8_core.gds]
puts "idac8_core: wrote [file join $out idac8_core.gds]"
quit -noprompt
