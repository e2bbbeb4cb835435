# katlix_slice layout

# Magic works in internal units of 5 nm; every coordinate below is in um
proc on_grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Vias are painted after all wiring, since paint over a contact in Magic replaces it
set vias {}
set big_vias {}
proc via1 {x y} { global vias; lappend vias [list $x $y 0.19 metal1 0.19 metal2 0.13 via1] }
proc via2 {x y} { global vias; lappend vias [list $x $y 0.2 metal2 0.25 metal3 0.14 via2] }
proc via3 {x y} { global vias; lappend vias [list $x $y 0.25 metal3 0.25 metal4 0.16 via3] }

proc paint_vias {} {
    global vias
    foreach via $vias {
        lassign $via x y low_half low high_half high
        rect $low [expr {$x - $low_half}] [expr {$y - $low_half}] [expr {$x + $low_half}] [expr {$y + $low_half}]
        rect $high [expr {$x - $high_half}] [expr {$y - $high_half}] [expr {$x + $high_half}] [expr {$y + $high_half}]
    }
    foreach via $vias {
        lassign $via x y low_half low high_half high cut_half cut
        rect $cut [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]
    }
}

proc label_on {name layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
}

# Place a kit device centred on (x, y), flipped upside down on request
proc place {name device x y flip args} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set half_x [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.0025}]
    set half_y [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.0025}]
    move to [on_grid [expr {$x - $half_x}]]um [on_grid [expr {$y - $half_y}]]um
    if {$flip} { upsidedown }
    select clear
}

load katlix_slice
box 0um 0um 0um 0um

# Floorplan
set pitch 80.0
set column 20.0
set global_nets {vss vdd vddc vbus az azb ref refb cmp cmpb lat latb}
set rail_width 0.4
set track_pitch 0.8

# Channels between device rows, tracks listed from the bottom up
set channels {
    ch0 {vss tap ref refb cmpb cmp}
    ch1 {bp vss vdd vbus}
    ch2 {tp}
    ch3 {az azb vddc vss o1 vdd o2}
    ch4 {vddc vss o3 vdd}
    ch5 {lat latb l1 fb q}
    ch6 {vdd vss}
}

# Device rows: name, device, w, l, column position, left, right, gate nets with their side
set rows {
    row1 ch0 ch1 1 {
        Mtapn nfet_01v8_lvt 1 0.15 4 {tap dn} {bp up} {ref dn} vss
        Mtapp pfet_01v8_lvt 2 0.35 8 {bp up} {tap dn} {refb dn} vdd
        Mbusp pfet_01v8_lvt 2 0.35 12 {vbus up} {bp up} {cmpb dn} vdd
        Mbusn nfet_01v8_lvt 1 0.15 16 {bp up} {vbus up} {cmp dn} vss
    }
    row2 ch2 ch3 1 {
        Mazn nfet_01v8_lvt 0.42 0.15 4 {o1 up} {tp dn} {az up} vss
        Mp1 pfet_01v8_lvt 0.84 0.35 8 {vddc up} {o1 up} {tp dn} vddc
        Mn1 nfet_01v8_lvt 0.84 0.35 12 {o1 up} {vss up} {tp dn} vss
        Mazp pfet_01v8_lvt 0.42 0.35 16 {tp dn} {o1 up} {azb up} vdd
    }
    row3 ch3 ch4 1 {
        Mp2 pfet_01v8_lvt 0.84 0.35 4 {vddc up} {o2 dn} {o1 dn} vddc
        Mn2 nfet_01v8_lvt 0.84 0.35 8 {o2 dn} {vss up} {o1 dn} vss
        Mp3 pfet_01v8_lvt 0.84 0.35 12 {vddc up} {o3 up} {o2 dn} vddc
        Mn3 nfet_01v8_lvt 0.84 0.35 16 {o3 up} {vss up} {o2 dn} vss
    }
    row4 ch4 ch5 0 {
        Mlin nfet_01v8 0.42 0.15 4 {o3 dn} {l1 up} {lat up} vss
        Mlip pfet_01v8 0.42 0.15 8 {l1 up} {o3 dn} {latb up} vdd
        Mkn nfet_01v8 0.42 0.15 12 {fb up} {l1 up} {latb up} vss
        Mkp pfet_01v8 0.42 0.15 16 {l1 up} {fb up} {lat up} vdd
    }
    row5 ch5 ch6 1 {
        Mqp pfet_01v8 0.84 0.15 4 {vdd up} {q dn} {l1 dn} vdd
        Mqn nfet_01v8 0.42 0.15 8 {q dn} {vss up} {l1 dn} vss
        Mfp pfet_01v8 0.42 0.15 12 {vdd up} {fb dn} {q dn} vdd
        Mfn nfet_01v8 0.42 0.15 16 {fb dn} {vss up} {q dn} vss
    }
}

# Every tp terminal of row 2 faces down into a channel of its own, away from az and azb. The
# auto-zero switches turn their gates up as well, so their bodies are tapped off-centre on the ring
# beside the gate stub rather than through the ring's metal1 strip.
set side_tapped {Mazn Mazp}

# Stack the ladder, channels, rows and capacitor band from the bottom up
set ladder_y 8.1
set y 12.2
proc lay_channel {name} {
    global y channels track_y track_pitch
    set nets [dict get $channels $name]
    set i 0
    foreach net $nets {
        dict set track_y $name $net [expr {$y + 0.6 + $i * $track_pitch}]
        incr i
    }
    set y [expr {$y + 1.2 + ($i - 1) * $track_pitch}]
}

proc row_half {devices} {
    set half 0
    foreach {name device w l u left right gate body} $devices {
        set extra [expr {[string match pfet* $device] ? 1.095 : 1.05}]
        set half [expr {max($half, $w / 2.0 + $extra)}]
    }
    return $half
}

set track_y [dict create]
set row_y [dict create]
lay_channel ch0
foreach {row below above flip devices} $rows {
    if {$row eq "row2"} {
        # Capacitor band between the switch row and the first stage
        set cap_y [expr {$y + 0.9 + 3.2}]
        set y [expr {$cap_y + 3.2 + 0.9}]
        lay_channel ch2
    }
    set half [row_half $devices]
    dict set row_y $row [expr {$y + 0.3 + $half}]
    set y [expr {$y + 0.6 + 2 * $half}]
    lay_channel $above
}
# Supply band extents, with VDDC on metal5 from above the tp track, 38.5 um wide
set vddc_bottom [expr {[dict get $track_y ch2 tp] + 1.0}]
set height [on_grid [expr {max($y + 0.3, $vddc_bottom + 39.1)}]]
set floor -1.4
puts "katlix_slice: rows $row_y"
puts "katlix_slice: tracks $track_y"

# Terminal offsets of a one-finger device with its guard ring
proc gate_offset {device w} { return [expr {$w / 2.0 + ([string match pfet* $device] ? 0.32 : 0.275)}] }
proc body_offset {device w} { return [expr {$w / 2.0 + ([string match pfet* $device] ? 0.83 : 0.785)}] }

# Stub from a terminal at (x, y0) to its track, remembered for the track pass
proc stub {x y0 channel net} {
    global track_y stubs
    set ty [dict get $track_y $channel $net]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $ty
    dict lappend stubs [list $channel $net] $x
}

# Comparators
for {set k 1} {$k <= 4} {incr k} {
    set x0 [expr {($k - 1) * $column}]
    set stubs [dict create]
    set spans [dict create]
    foreach {row below above flip devices} $rows {
        set yc [dict get $row_y $row]
        foreach {name device w l u left right gate body} $devices {
            set x [expr {$x0 + $u}]
            set strip [expr {$name in $side_tapped ? 0 : 100}]
            place xcomp${k}_$name sky130_fd_pr__$device $x $yc $flip \
                w $w l $l nf 1 topc 1 botc 1 viagb $strip viagt 0 viagl 0 viagr 0

            # Source and drain leave sideways over the guard ring, then turn to their channel
            set sd [expr {$l / 2.0 + 0.145}]
            foreach side {-1 1} terminal [list $left $right] {
                lassign $terminal net way
                set xs [expr {$x + $side * 1.2}]
                rect metal1 [expr {$x + $side * $sd}] [expr {$yc - 0.13}] [expr {$xs + $side * 0.13}] [expr {$yc + 0.13}]
                stub $xs $yc [expr {$way eq "up" ? $above : $below}] $net
            }

            # Gate from the pad on the side of its channel
            lassign $gate net way
            set sign [expr {$way eq "up" ? 1 : -1}]
            stub $x [expr {$yc + $sign * [gate_offset $device $w]}] [expr {$way eq "up" ? $above : $below}] $net

            # Widen the unused gate pad, which alone is under the metal1 minimum area
            set spare [expr {$yc - $sign * [gate_offset $device $w]}]
            rect metal1 [expr {$x - 0.26}] [expr {$spare - 0.115}] [expr {$x + 0.26}] [expr {$spare + 0.115}]

            # Body from the guard ring, whose strip sits below an upright device
            set sign [expr {$flip ? 1 : -1}]
            set ring_y [expr {$yc + $sign * [body_offset $device $w]}]
            if {$strip} {
                stub [expr {$x + 0.5}] $ring_y [expr {$flip ? $above : $below}] $body
            } else {
                rect viali [expr {$x - 0.685}] [expr {$ring_y - 0.085}] [expr {$x - 0.515}] [expr {$ring_y + 0.085}]
                rect metal1 [expr {$x - 0.745}] [expr {$ring_y - 0.115}] [expr {$x - 0.455}] [expr {$ring_y + 0.115}]
                stub [expr {$x - 0.6}] $ring_y [expr {$flip ? $above : $below}] $body
            }
        }
    }

    # Coupling capacitor, its top plate centred on the column
    set cap_x [expr {$x0 + 10.73}]
    place xcomp${k}_Cc sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y 0 w 6 l 6
    set plate_x [expr {$x0 + 10.0}]

    # Bottom plate from its metal4 contact down to bp, the track next to the switches, so the
    # switch stubs stay short
    set bp_y [dict get $track_y ch1 bp]
    set contact_x [expr {$cap_x + 3.67}]
    rect metal4 [expr {$contact_x - 0.24}] [expr {$bp_y - 0.25}] [expr {$contact_x + 0.24}] [expr {$cap_y - 3.0}]
    via3 $contact_x $bp_y
    rect metal3 [expr {$contact_x - 1.05}] [expr {$bp_y - 0.25}] [expr {$contact_x + 0.25}] [expr {$bp_y + 0.25}]
    via2 [expr {$contact_x - 0.6}] $bp_y
    dict lappend spans {ch1 bp} [expr {$contact_x - 0.6}]

    # Top plate up to tp on metal4, clear of the bus
    set tp_y [dict get $track_y ch2 tp]
    rect metal4 [expr {$plate_x - 0.5}] [expr {$cap_y + 2.5}] [expr {$plate_x + 0.5}] [expr {$tp_y + 0.25}]
    via3 $plate_x $tp_y
    rect metal3 [expr {$plate_x - 0.25}] [expr {$tp_y - 0.25}] [expr {$plate_x + 1.05}] [expr {$tp_y + 0.25}]
    via2 [expr {$plate_x + 0.8}] $tp_y
    dict lappend spans {ch2 tp} [expr {$plate_x + 0.8}]

    # Tap from the ladder
    set tap_x [lindex {10.0 40.0 50.0 72.0} [expr {$k - 1}]]
    dict lappend stubs {ch0 tap} $tap_x

    # Output up to the top edge
    set q_x [expr {$x0 + 19.0}]
    dict lappend stubs {ch5 q} $q_x
    rect metal1 [expr {$q_x - 0.13}] [dict get $track_y ch5 q] [expr {$q_x + 0.13}] $height
    label_on q$k metal1 [expr {$q_x - 0.13}] [expr {$height - 0.26}] [expr {$q_x + 0.13}] $height

    # Tracks: a via at every stub, and a via up to the global line for shared nets
    dict for {key xs} $stubs {
        lassign $key channel net
        set ty [dict get $track_y $channel $net]
        set reach $xs
        if {[dict exists $spans $key]} { lappend reach {*}[dict get $spans $key] }
        set reach [lsort -real $reach]
        set low [lindex $reach 0]
        set high [lindex $reach end]
        if {$net in $global_nets} {
            set low [expr {$low - 0.6}]
            via2 $low $ty
        }
        rect metal2 [expr {$low - 0.15}] [expr {$ty - 0.15}] [expr {$high + 0.15}] [expr {$ty + 0.15}]
        foreach xv $xs { via1 $xv $ty }
    }

    # Rail straps on metal4 at the column's right edge
    foreach net {vss vdd vddc} offset {16.9 17.9 18.9} {
        set xs [expr {$x0 + $offset}]
        set ys {}
        dict for {channel nets} $channels {
            if {$net in $nets} { lappend ys [dict get $track_y $channel $net] }
        }
        set ys [lsort -real $ys]
        rect metal4 [expr {$xs - 0.3}] [expr {[lindex $ys 0] - 0.25}] [expr {$xs + 0.3}] [expr {[lindex $ys end] + 0.25}]
        foreach ty $ys { via3 $xs $ty }
    }
}

# Global lines through the tile
dict for {channel nets} $channels {
    foreach net $nets {
        if {$net ni $global_nets} { continue }
        set ty [dict get $track_y $channel $net]
        rect metal3 0 [expr {$ty - $rail_width / 2}] $pitch [expr {$ty + $rail_width / 2}]
        label_on $net metal3 0 [expr {$ty - $rail_width / 2}] 0.4 [expr {$ty + $rail_width / 2}]
    }
}

# Ladder: eight units between two dummies, one segment per pair
for {set i 0} {$i < 10} {incr i} {
    place xladder_R$i sky130_fd_pr__res_high_po_5p73 [expr {4.0 + 8.0 * $i}] $ladder_y 0 l 2.25
}
set pad_low [expr {$ladder_y - 3.145}]
set pad_high [expr {$ladder_y + 3.145}]

# Joints on metal1 and metal2: t1 and t3 join upper heads, t2 joins lower heads
foreach {from to y1 y2} [list 12.0 36.0 [expr {$ladder_y + 1.1}] $pad_high 28.0 52.0 $pad_low [expr {$ladder_y - 1.1}] \
        44.0 68.0 [expr {$ladder_y + 1.1}] $pad_high] {
    set x1 [expr {$from - 2.845}]
    set x2 [expr {$to + 2.845}]
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    for {set xv [expr {$x1 + 0.5}]} {$xv < $x2 - 0.4} {set xv [expr {$xv + 0.8}]} {
        foreach yv [list [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]] { via1 $xv $yv }
    }
}
label_on t1 metal1 20 [expr {$ladder_y + 1.1}] 21 $pad_high
label_on t2 metal1 44 $pad_low 45 [expr {$ladder_y - 1.1}]
label_on t3 metal1 60 [expr {$ladder_y + 1.1}] 61 $pad_high

# Tile joints on metal1 to metal3 under the dummies, so bot of one tile meets top of the next
foreach {from to units} {0.0 22.845 {12.0 20.0} 57.155 80.0 {60.0 68.0}} {
    rect metal1 $from 0.5 $to 3.5
    rect metal2 $from 0.5 $to 3.5
    rect metal3 $from 0.5 $to 3.5
    for {set xv [expr {$from + 0.5}]} {$xv < $to - 0.4} {set xv [expr {$xv + 0.8}]} {
        foreach yv {1.0 2.0 3.0} { via1 $xv $yv }
    }
    for {set xv [expr {$from + 0.9}]} {$xv < $to - 0.6} {set xv [expr {$xv + 1.6}]} {
        foreach yv {1.5 2.5} { via2 $xv $yv }
    }
    foreach xu $units { rect metal1 [expr {$xu - 2.5}] 3.5 [expr {$xu + 2.5}] [expr {$ladder_y - 1.1}] }
}
label_on bot metal1 0 0.5 0.4 3.5
label_on top metal1 79.6 0.5 80 3.5

# Taps up to the comparators
set tap_track [dict get $track_y ch0 tap]
rect metal1 9.7 $pad_high 10.3 $tap_track
rect metal1 39.7 [expr {$ladder_y - 1.1}] 40.3 $tap_track
rect metal1 49.7 $pad_high 50.3 $tap_track
rect metal1 71.7 3.5 72.3 $tap_track

# Dummies shorted end to end and tied to vss
set vss_track [dict get $track_y ch0 vss]
foreach xv {4.0 76.0} {
    rect metal1 [expr {$xv - 0.3}] $pad_low [expr {$xv + 0.3}] $vss_track
    via1 $xv $vss_track
    rect metal2 [expr {$xv - 0.6}] [expr {$vss_track - 0.15}] [expr {$xv + 0.6}] [expr {$vss_track + 0.15}]
    via2 [expr {$xv - 0.6}] $vss_track
}

# Supply bands: VSS on metal4 and metal5 below the capacitors, VDDC on metal5 above them
set vss_top4 [expr {[dict get $track_y ch1 bp] - 0.25 - 0.5}]
set vss_top5 [expr {[dict get $track_y ch1 bp] - 1.0}]
rect metal4 0 $floor $pitch $vss_top4
rect metal5 0 $floor $pitch $vss_top5
rect metal5 0 $vddc_bottom $pitch [expr {$height - 0.6}]
for {set xv 1.5} {$xv < $pitch - 1.0} {set xv [expr {$xv + 3.0}]} {
    for {set yv [expr {$floor + 1.0}]} {$yv < $vss_top5 - 0.8} {set yv [expr {$yv + 3.0}]} { lappend big_vias [list $xv $yv] }
    if {abs(fmod($xv, $column) - 16.9) > 1.0} { via3 $xv [dict get $track_y ch0 vss] }
}
for {set k 0} {$k < 4} {incr k} {
    foreach u {1.0 9.0} {
        foreach channel {ch3 ch4} {
            set xv [expr {$k * $column + $u}]
            set yv [dict get $track_y $channel vddc]
            via3 $xv $yv
            rect metal4 [expr {$xv - 0.25}] [expr {$yv - 0.7}] [expr {$xv + 2.2}] [expr {$yv + 0.7}]
            lappend big_vias [list [expr {$xv + 1.5}] $yv]
        }
    }
}
puts "katlix_slice: vss metal4 $floor to $vss_top4, metal5 $floor to $vss_top5; vddc metal5 $vddc_bottom to [expr {$height - 0.6}]"
label_on vss metal5 0 $floor 0.4 [expr {$floor + 0.4}]
label_on vddc metal5 0 [expr {$height - 1.0}] 0.4 [expr {$height - 0.6}]

paint_vias
foreach via $big_vias {
    lassign $via xv yv
    rect metal5 [expr {$xv - 0.71}] [expr {$yv - 0.71}] [expr {$xv + 0.71}] [expr {$yv + 0.71}]
    rect via4 [expr {$xv - 0.59}] [expr {$yv - 0.59}] [expr {$xv + 0.59}] [expr {$yv + 0.59}]
}

# Write the tile
select top cell
file mkdir build/layout
gds write build/layout/katlix_slice.gds
puts "katlix_slice: [expr {$pitch}] x [expr {$height - $floor}] um"
quit -noprompt
