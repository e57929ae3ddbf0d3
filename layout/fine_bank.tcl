# SIZES
# Transistors of each leaf cell as {name model w l left gate right}, in um as the schematics give
# them. The left and right nets go to the two diffusion strips of a one-finger device.
# starved_pair is drawn as two tiers: the devices on the first node, then the starving devices and
# the output's base load. The first node then stays inside one short tier.
set leaf(starved_mid) {
    {{MN1 nfet_01v8 3 0.15 net2 IN MID} {MCN1 nfet_01v8 0.42 0.15 VSS MID VSS} {MN2 nfet_01v8 3 0.15 OUT MID net4}}
    {{MP1 pfet_01v8 4 0.15 net1 IN MID} {MCP1 pfet_01v8 0.42 0.15 VDD MID VDD} {MP2 pfet_01v8 4 0.15 OUT MID net3}}
}
set leaf(starved_bias) {
    {{MNS1 nfet_01v8 8 0.5 net2 VBN VSS} {MCN2 nfet_01v8 0.42 0.15 VSS OUT VSS} {MNS2 nfet_01v8 8 0.5 VSS VBN net4}}
    {{MPS1 pfet_01v8_lvt 26 0.5 net1 VBP VDD} {MCP2 pfet_01v8 0.42 0.15 VDD OUT VDD} {MPS2 pfet_01v8_lvt 26 0.5 VDD VBP net3}}
}
set leaf(ck_driver) {
    {{MN1 nfet_01v8 2 0.5 VSS IN mid} {MN2 nfet_01v8 1.26 0.15 OUT mid VSS}}
    {{MP1 pfet_01v8 2 0.5 VDD IN mid} {MP2 pfet_01v8 2.52 0.15 OUT mid VDD}}
}
set leaf(fold_driver) {
    {{M1 nfet_01v8 1.5 0.15 VSS A x} {M3 nfet_01v8 6 0.15 Y x VSS}}
    {{M2 pfet_01v8 3 0.15 VDD A x} {M4 pfet_01v8 12 0.15 Y x VDD}}
}
set leaf(arbiter_input) {
    {{MN2 nfet_01v8 0.42 0.15 di_p INP net1} {MD2 nfet_01v8 0.42 0.15 CK INP CK} {MN1 nfet_01v8 0.42 0.15 net1 CK VSS}
     {MD3 nfet_01v8 0.42 0.15 CK INN CK} {MN3 nfet_01v8 0.42 0.15 net1 INN di_n} {MNI nfet_01v8 0.84 0.15 VSS CK ck_b}
     {MR1 nfet_01v8 0.42 0.15 out_p di_p VSS}}
    {{MP2 pfet_01v8 0.42 0.15 VDD CK di_p} {MP3 pfet_01v8 0.42 0.15 di_n CK VDD} {MPI pfet_01v8 1.26 0.15 VDD CK ck_b}
     {MP1 pfet_01v8 2 0.15 VDD ck_b net2} {MP4 pfet_01v8 0.84 0.15 out_p out_n net2} {MP5 pfet_01v8 0.84 0.15 net2 out_p out_n}}
}
set leaf(arbiter_latch) {
    {{MR2 nfet_01v8 0.42 0.15 out_n di_n VSS} {MN4 nfet_01v8 0.42 0.15 out_p out_n VSS} {MN5 nfet_01v8 0.42 0.15 VSS out_p out_n}
     {MN12 nfet_01v8 0.42 0.15 q_b out_p VSS} {MN13 nfet_01v8 0.42 0.15 VSS Q q_b} {MN11 nfet_01v8 0.42 0.15 Q q_b VSS}
     {MN10 nfet_01v8 0.42 0.15 VSS out_n Q}}
    {{MP12 pfet_01v8 1.68 0.15 VDD out_p net4} {MP13 pfet_01v8 1.68 0.15 net4 Q q_b} {MP11 pfet_01v8 1.68 0.15 Q q_b net3}
     {MP10 pfet_01v8 1.68 0.15 net3 out_n VDD}}
}

# The arbiter's input gates get no channel track. Their contacts face the VSS rail, away from
# the legs of the devices' CK diffusion, and the two gates on INP, and the two on INN, are joined
# on m2 between the n row and the rail. The row stands off the rail far enough for the fold
# rails to pass between (see FOLD RAILS), so the rails meet no leg or track in the channel.
set rail_gates {INP INN}
set jumper_level 800
set fold_level(FOLD_N) 100
set fold_level(VSS) $jumper_level
set fold_level(FOLD_P) 1500
set rail_gate_row 1950

# Decoupling: the schematic's 80 n and 160 p capacitors of 10/4 um, drawn as tiers of wider
# devices of the same length. The layout check merges parallel devices, so only the totals
# have to agree.
set decap_tiers 4
set decap_columns 16
set decap_n_width 12.5
set decap_p_width 25
set decap_length 4

# Unit loads: element i holds 2i half devices, the coarse element its own count.
set unit_w 0.42
set unit_l 0.15
set elements 32
set coarse_halves 36

# HELPERS
# Coordinates are integer nm. Magic's internal grid is 5 nm.
proc nm {um} { return [expr {int(round($um * 1000))}] }
proc um {nm} { return [format %.3fum [expr {$nm / 1000.0}]] }
proc rect {layer x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {$value % 5} { error "off the 5 nm grid: $layer $x0 $y0 $x1 $y1" }
    }
    box [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}
proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
proc via1 {x y} { centred via1 $x $y 260 260 }
proc via2 {x y} { centred via2 $x $y 280 280 ; centred m2 $x $y 380 280 ; centred m3 $x $y 340 380 }
proc via3 {x y} { centred via3 $x $y 320 320 ; centred m3 $x $y 340 400 ; centred m4 $x $y 340 340 }
proc via2_flat {x y} { centred via2 $x $y 280 280 ; centred m2 $x $y 280 380 ; centred m3 $x $y 340 340 }
proc via3_flat {x y} { centred via3 $x $y 320 320 ; centred m3 $x $y 380 320 ; centred m4 $x $y 340 340 }
proc via23 {x y} { centred via2 $x $y 280 280 ; centred m2 $x $y 380 380 ; centred m3 $x $y 500 500 ; centred via3 $x $y 320 320 ; centred m4 $x $y 340 340 }
proc via4 {x y} { centred via4 $x $y 1180 1180 ; centred m4 $x $y 1180 1180 ; centred m5 $x $y 1600 1600 }
proc place {cell x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
}
proc bbox_of {layer} {
    box -100um -100um 100um 100um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found { expr {int(round([string trimright $value um] * 1000))} }]
}

# Power nets go to the rails, every other net to its own channel track.
proc supply {net} { return [expr {$net in {VDD VSS}}] }

# DEVICES
proc draw_mos {type w l side} {
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params topc [expr {$side eq "top"}]
    dict set params botc [expr {$side eq "bottom"}]
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $params
}

# One cell for each transistor size, drawn by the kit's generator with its gate contact on the
# side that faces the channel. Returns the cell name; its diffusion and contact boxes are kept.
proc device {type w l side} {
    global shape
    set name ${type}_w[nm $w]_l[nm $l]_$side
    if {[info exists shape($name)]} { return $name }
    load $name
    draw_mos $type $w $l $side
    units microns
    set diff [bbox_of [expr {[string match n* $type] ? "ndiff" : "pdiff"}]]
    set contact [bbox_of polycont]
    units default
    set shape($name) [list $diff $contact]
    return $name
}

# TIERS
# A tier is a row of n devices over its VSS rail, a channel of m2 tracks, and a row of p devices
# under its VDD rail. Diffusion strips that carry a signal jog out past the gate contact, so
# every terminal reaches the channel on its own m1 leg.
set rail 480
set tap_space 335
set track_step 460

proc pad_half {l} { return [expr {max(145, $l / 2 - 20)}] }
proc device_half {l} { return [expr {max([pad_half $l] + 400, $l / 2 + 425)}] }

# Order the tracks so that no n leg meets a p leg of another net: a net that an n leg reaches
# lies below every net that a p leg above it reaches.
proc track_order {nets below} {
    set order {}
    while {[llength $nets]} {
        set next ""
        foreach net $nets {
            set blocked 0
            foreach pair $below {
                lassign $pair low high
                if {$high eq $net && $low in $nets} { set blocked 1 ; break }
            }
            if {!$blocked} { set next $net ; break }
        }
        if {$next eq ""} { error "no track order without crossing legs among $nets, below: [lsort -unique $below]" }
        lappend order $next
        set nets [lsearch -all -inline -not -exact $nets $next]
    }
    return $order
}

proc gate_side {kind gate} {
    global rail_gates
    return [expr {$kind eq "p" || $gate in $rail_gates ? "bottom" : "top"}]
}

proc tier {name nrow prow} {
    global shape rail tap_space track_step tracks size rail_gates jumpers jumper_level rail_gate_row
    set legs {}

    # device columns
    set places {}
    foreach row [list $nrow $prow] kind {n p} {
        set cursor 300
        foreach entry $row {
            lassign $entry label type w l left gate right
            set half [device_half [nm $l]]
            set x [expr {$cursor + $half}]
            set cursor [expr {$x + $half + 140}]
            lappend places [list $kind $x $type $w $l $left $gate $right]
        }
        set width($kind) $cursor
    }
    set cell_width [expr {max($width(n), $width(p)) + 160}]

    # n row above the VSS rail, gate contacts on top but for rail gates
    set n_bottom [expr {$rail - 95 + $tap_space}]
    foreach item $places {
        lassign $item kind x type w l left gate
        if {$kind eq "n" && $gate in $rail_gates} { set n_bottom $rail_gate_row }
    }
    set n_top $n_bottom
    foreach item $places {
        lassign $item kind x type w l
        if {$kind eq "n"} { set n_top [expr {max($n_top, $n_bottom + [nm $w] + 390)}] }
    }
    foreach item $places {
        lassign $item kind x type w l left gate
        device $type $w $l [gate_side $kind $gate]
    }
    set p_pad 0
    foreach item $places {
        lassign $item kind x type w l
        if {$kind eq "p"} {
            lassign $shape([device $type $w $l bottom]) diff contact
            set p_pad [expr {max($p_pad, [lindex $diff 1] - [lindex $contact 1] + 30)}]
        }
    }

    # the legs and the nets that need a track
    set nets {}
    set below {}
    foreach item $places {
        lassign $item kind x type w l left gate right
        set half [pad_half [nm $l]]
        foreach net [list $left $gate $right] at [list [expr {$x - $half - 270}] $x [expr {$x + $half + 270}]] {
            if {[supply $net] || $net in $rail_gates} { continue }
            if {$net ni $nets} { lappend nets $net }
            lappend legs [list $kind $net $at]
        }
    }
    foreach low $legs {
        foreach high $legs {
            lassign $low kind_low net_low x_low
            lassign $high kind_high net_high x_high
            if {$kind_low eq "n" && $kind_high eq "p" && $net_low ne $net_high && abs($x_low - $x_high) < 400} {
                lappend below [list $net_low $net_high]
            }
        }
    }
    set order [track_order $nets $below]

    # channel and p row
    set first_track [expr {$n_top + 290}]
    set y 0
    foreach net $order {
        set track($net) [expr {$first_track + $y * $track_step}]
        incr y
    }
    set channel_top [expr {$first_track + ([llength $order] - 1) * $track_step + 150}]
    set well_tap [expr {$channel_top + 140}]
    set p_bottom [expr {$well_tap + 490 + $p_pad}]
    set p_top $p_bottom
    foreach item $places {
        lassign $item kind x type w l
        if {$kind eq "p"} { set p_top [expr {max($p_top, $p_bottom + [nm $w])}] }
    }
    set height [expr {$p_top + $tap_space - 95 + $rail}]

    load $name
    foreach item $places {
        lassign $item kind x type w l left gate right
        set side [gate_side $kind $gate]
        set cell [device $type $w $l $side]
        lassign $shape($cell) diff contact
        set half [pad_half [nm $l]]
        set strip [expr {[nm $l] / 2 + 145}]
        set wide [nm $w]
        if {$kind eq "n"} {
            set y0 $n_bottom
            place $cell $x [expr {$y0 - [lindex $diff 1]}]
            if {$side eq "top"} {
                set pad_y [expr {$y0 + [lindex $contact 1] - [lindex $diff 1] - 30}]
            } else {
                set pad_y [expr {$y0 + [lindex $contact 3] - [lindex $diff 1] + 30}]
            }
        } else {
            set y0 $p_bottom
            place $cell $x [expr {$y0 - [lindex $diff 1]}]
            set pad_y [expr {$y0 + [lindex $contact 3] - [lindex $diff 1] + 30}]
        }
        set y1 [expr {$y0 + $wide}]

        # gate leg, or the pad of a rail gate
        if {$gate in $rail_gates} {
            set via_y $jumper_level
            rect m1 [expr {$x - 130}] [expr {$via_y - 160}] [expr {$x + 130}] $pad_y
            via1 $x $via_y
            lappend pads($gate) [list $x $via_y]
        } elseif {![supply $gate]} {
            set end [expr {$kind eq "n" ? $track($gate) + 160 : $track($gate) - 160}]
            rect m1 [expr {$x - 130}] $pad_y [expr {$x + 130}] $end
            via1 $x $track($gate)
            lappend reach($gate) $x
        }

        # diffusion strips
        foreach net [list $left $right] sign {-1 1} {
            set centre [expr {$x + $sign * $strip}]
            if {[supply $net]} {
                if {$kind eq "n"} {
                    rect m1 [expr {$centre - 115}] $rail [expr {$centre + 115}] $y0
                } else {
                    rect m1 [expr {$centre - 115}] $y1 [expr {$centre + 115}] [expr {$height - $rail}]
                }
                continue
            }
            set leg [expr {$x + $sign * ($half + 270)}]
            if {$kind eq "n"} {
                rect m1 [expr {$leg - $sign * 130}] [expr {$y1 - 240}] [expr {$centre + $sign * 115}] [expr {$y1 + 20}]
                rect m1 [expr {$leg - 130}] [expr {$y1 - 240}] [expr {$leg + 130}] [expr {$track($net) + 160}]
            } else {
                rect m1 [expr {$leg - $sign * 130}] [expr {$y0 - 20}] [expr {$centre + $sign * 115}] [expr {$y0 + 240}]
                rect m1 [expr {$leg - 130}] [expr {$y0 + 240}] [expr {$leg + 130}] [expr {$track($net) - 160}]
            }
            via1 $leg $track($net)
            lappend reach($net) $leg
        }
    }

    # rail gate jumpers
    foreach gate [array names pads] {
        set xs [lmap pad $pads($gate) { lindex $pad 0 }]
        set y [lindex $pads($gate) 0 1]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 190}] [expr {$y - 150}] [expr {[tcl::mathfunc::max {*}$xs] + 190}] [expr {$y + 150}]
        set jumpers($name,$gate) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
    }

    # tracks
    foreach net $order {
        set xs [expr {[info exists reach($net)] ? $reach($net) : [list [expr {$cell_width / 2}]]}]
        set x0 [expr {min([tcl::mathfunc::min {*}$xs] - 180, $cell_width - 500)}]
        set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 180, 500)}]
        rect m2 $x0 [expr {$track($net) - 150}] $x1 [expr {$track($net) + 150}]
        set tracks($name,$net) [list $track($net) $x0 $x1]
    }

    # rails and well; the slice draws the taps under the rails
    rect m1 0 0 $cell_width $rail
    rect m1 0 [expr {$height - $rail}] $cell_width $height
    # A second n tap under the p row keeps tall p devices within reach of a well tie. Its li
    # climbs the left edge of the tier to the li of the VDD rail's tap.
    rect nwell 0 [expr {$well_tap - 180}] $cell_width [expr {$height + 100}]
    rect nsd 200 $well_tap [expr {$cell_width - 200}] [expr {$well_tap + 290}]
    rect nsc 320 [expr {$well_tap + 60}] [expr {$cell_width - 320}] [expr {$well_tap + 230}]
    rect li 60 [expr {$well_tap + 60}] [expr {$cell_width - 240}] [expr {$well_tap + 230}]
    rect li 60 [expr {$well_tap + 60}] 230 [expr {$height - $rail / 2 + 85}]
    rect li 60 [expr {$height - $rail / 2 - 85}] 400 [expr {$height - $rail / 2 + 85}]
    set size($name) [list $cell_width $height [expr {$well_tap - 180}]]
}

# A supply rail on m1 over a tap strip, its contacts strapped through li.
proc rail_strip {tap x0 x1 y0} {
    global rail
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    rect m1 $x0 $y0 $x1 [expr {$y0 + $rail}]
    rect $tap [expr {$x0 + 200}] [expr {$y0 + 95}] [expr {$x1 - 200}] [expr {$y0 + $rail - 95}]
    rect $contact [expr {$x0 + 320}] [expr {$y0 + 155}] [expr {$x1 - 320}] [expr {$y0 + $rail - 155}]
    rect li [expr {$x0 + 240}] [expr {$y0 + 155}] [expr {$x1 - 240}] [expr {$y0 + $rail - 155}]
    rect mcon [expr {$x0 + 320}] [expr {$y0 + 155}] [expr {$x1 - 320}] [expr {$y0 + $rail - 155}]
}

proc pin {name layer x y} {
    box [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
    label $name c $layer
}

# SLICES
# A slice stacks tiers, every other one turned over so that neighbours share a rail. Nets that
# two tiers share, the slice's ports and its supplies run on m3 lanes.
set lane_pitch 700

proc stack {name parts stubs {least 0}} {
    global size tracks rail lane_pitch points slice_track layers kept
    load $name
    set layers($name) {}
    set y_top 0
    set width 0
    set flip 0
    set rails {}
    set wells {}
    foreach part $parts {
        lassign $part tier map
        lassign $size($tier) w h well
        set width [expr {max($width, $w)}]
        if {$flip} {
            set origin [expr {$y_top - $rail + $h}]
            place $tier 0 $origin v
            set y_top $origin
            lappend wells [expr {$origin - $h}] [expr {$origin - $well}]
        } else {
            set origin [expr {$y_top == 0 ? 0 : $y_top - $rail}]
            place $tier 0 $origin
            lappend rails $origin
            set y_top [expr {$origin + $h}]
            lappend wells [expr {$origin + $well}] $y_top
        }
        lappend rails [expr {$y_top - $rail}]
        lappend layers($name) [list $tier $origin $flip $map]
        foreach key [array names tracks $tier,*] {
            set local [lindex [split $key ,] 1]
            if {![dict exists $map $local]} { continue }
            lassign $tracks($key) y x0 x1
            lappend found([dict get $map $local]) [list [expr {$flip ? $origin - $y : $origin + $y}] $x0 $x1]
        }
        set flip [expr {!$flip}]
    }
    set width [expr {(max($width, $least) + 99) / 100 * 100}]
    foreach {low high} $wells { rect nwell 0 $low $width $high }
    set rails [lsort -integer -unique $rails]
    foreach y $rails kind [lrange {psd nsd psd nsd psd nsd psd nsd psd nsd} 0 [llength $rails]-1] {
        rail_strip $kind 0 $width $y
        if {$kind eq "nsd"} { rect nwell 0 [expr {$y - 200}] $width [expr {$y + $rail + 200}] }
    }

    # lane items: {net low high {via y kind ...}}; a net may have several stub ends
    set items {}
    foreach {net target kind} $stubs {
        if {$target eq "here"} { set target [lindex $found($net) 0 0] }
        if {[string match top* $target]} { set target [expr {$y_top + [string range $target 3 end]}] }
        lappend ends($net) $target $kind
    }
    foreach net [array names ends] {
        set vias $ends($net)
        if {[info exists found($net)]} {
            foreach track $found($net) { lappend vias [lindex $track 0] track }
        }
        set ys [lmap {y kind} $vias { set y }]
        lappend items [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $vias]
        set done($net) 1
    }
    foreach net [array names found] {
        if {[info exists done($net)] || [llength $found($net)] < 2} { continue }
        set ys [lmap track $found($net) { lindex $track 0 }]
        set vias {}
        foreach y $ys { lappend vias $y track }
        lappend items [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $vias]
    }
    foreach supply {VSS VDD} start {0 1} {
        set vias {}
        for {set k $start} {$k < [llength $rails]} {incr k 2} { lappend vias [expr {[lindex $rails $k] + $rail / 2}] rail }
        lappend items [list $supply [expr {[lindex $rails 0] + $rail / 2}] [expr {[lindex $rails end] + $rail / 2}] $vias]
    }

    # first fit, longest first, around the lanes kept for drawing by hand
    set lanes [expr {[info exists kept($name)] ? $kept($name) : {}}]
    foreach item [lsort -decreasing -command {apply {{a b} {
            expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}}}} $items] {
        lassign $item net low high vias
        for {set lane 0} {1} {incr lane} {
            set free 1
            foreach taken [lsearch -all -inline -index 0 $lanes $lane] {
                if {$low < [lindex $taken 2] + 600 && $high > [lindex $taken 1] - 600} { set free 0 ; break }
            }
            if {$free} { break }
        }
        lappend lanes [list $lane $low $high]
        set x [expr {500 + $lane * $lane_pitch}]
        if {$x > $width - 400} { error "$name: no lane left for $net" }
        rect m3 [expr {$x - 170}] [expr {min($low - 170, ($low + $high) / 2 - 400)}] [expr {$x + 170}] [expr {max($high + 170, ($low + $high) / 2 + 400)}]
        foreach {y kind} $vias {
            switch $kind {
                track {
                    foreach track $found($net) {
                        lassign $track ty x0 x1
                        if {$ty == $y} { rect m2 [expr {min($x0, $x - 190)}] [expr {$y - 150}] [expr {max($x1, $x + 190)}] [expr {$y + 150}] }
                    }
                    via2 $x $y
                }
                rail { via1 $x $y ; centred m1 $x $y 260 360 ; centred m2 $x $y 380 260 ; via2 $x $y }
                bus { via3 $x $y }
                edge {}
            }
        }
        set points($name,$net) [list $x [lindex $vias 0]]
        if {[info exists found($net)]} { set slice_track($name,$net) [lindex $found($net) 0 0] }
    }
    set size($name) [list $width $y_top]
}

# UNIT ARRAY
# The half devices of one element side are fingers of a comb: horizontal gates at one pitch across
# two diffusion strips, joined by a vertical poly spine between the strips, with every source and
# drain strap run out on li to the VSS strap between columns. Each finger is one device of the
# unit's size with its own piece of spine, so every unit sees the same wire. An element owns two
# combs, each holding its i fingers (the left strip takes the odd one), placed point-symmetrically
# about the array centre. A comb's contact sits beyond one end of its spine.
set finger_pitch 440
set column_pitch 2070
set strip_inner 225
set strip_outer 645
set finger_reach 775
set strap_x 1035
set end_strip 290
set contact_reach 500
set centre_gap 900
set lane_offset 500

proc comb_rows {count} { return [expr {($count + 1) / 2}] }

# Body length of a comb of count fingers, from diffusion end to diffusion end.
proc comb_length {count} {
    global finger_pitch end_strip unit_l
    if {$count == 0} { return 0 }
    return [expr {([comb_rows $count] - 1) * $finger_pitch + [nm $unit_l] + 2 * $end_strip}]
}

# A comb body with its origin at the middle of its spine, fingers counted from the bottom.
proc comb {count} {
    global finger_pitch strip_inner strip_outer finger_reach strap_x end_strip unit_l
    set name comb_$count
    if {[cellname list exists $name] ne 0} { return $name }
    load $name
    set half [expr {[comb_length $count] / 2}]
    set gate [nm $unit_l]
    foreach side {-1 1} rows [list [comb_rows $count] [expr {$count / 2}]] {
        if {$rows == 0} { continue }
        set top [expr {-$half + ($rows - 1) * $finger_pitch + $gate + 2 * $end_strip}]
        rect ndiff [expr {$side * $strip_inner}] -$half [expr {$side * $strip_outer}] $top
        set contacts [list [expr {-$half + $end_strip - 55 - 85}] [expr {$top - $end_strip + 55 + 85}]]
        for {set j 1} {$j < $rows} {incr j} {
            lappend contacts [expr {-$half + $end_strip + $gate / 2 + ($j - 0.5) * $finger_pitch}]
        }
        set centre [expr {$side * ($strip_inner + $strip_outer) / 2}]
        foreach y $contacts {
            set y [expr {int(round($y / 5.0)) * 5}]
            centred ndc $centre $y 170 170
            rect li [expr {$centre - $side * 165}] [expr {$y - 85}] [expr {$side * ($strap_x + 85)}] [expr {$y + 85}]
        }
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {-$half + $end_strip + $gate / 2 + $j * $finger_pitch}]
            rect poly [expr {$side * $finger_reach}] [expr {$y - $gate / 2}] [expr {-$side * 75}] [expr {$y + $gate / 2}]
        }
    }
    set first [expr {-$half + $end_strip}]
    set last [expr {$first + ([comb_rows $count] - 1) * $finger_pitch + $gate}]
    rect poly -75 $first 75 $last
    return $name
}

# The spine's contact, drawn upward from the end of the body: spine stub, poly pad and a via
# stack to m2 at one side, where the element's lane comes down.
proc comb_contact {side} {
    global end_strip lane_offset
    set name comb_contact_$side
    if {[cellname list exists $name] ne 0} { return $name }
    load $name
    set y 275
    rect poly -75 [expr {-$end_strip - 5}] 75 $y
    centred poly 0 $y 270 330
    centred pc 0 $y 170 170
    centred li 0 $y 170 330
    centred mcon 0 $y 170 170
    set x [expr {$side * $lane_offset}]
    rect m1 [expr {min(0, $x) - 160}] [expr {$y - 160}] [expr {max(0, $x) + 160}] [expr {$y + 160}]
    via1 $x $y
    centred m2 $x $y 380 380
    return $name
}

# FLOORPLAN
# Bank elements 0 to 15 stand in the upper row and 16 to 31 in the lower row, left to right, each
# row turned towards the array between them. The coarse element stands in the middle of the lower
# row, so no first-node track reaches past the last bank slice.
set ground_bus 13000
set supply_bus 16500

proc mirror {row y} { return [expr {$row eq "upper" ? $y : -$y}] }
proc point {cell row x0 net} {
    global points row_base
    lassign $points($cell,$net) x y
    return [list [expr {$x0 + $x}] [mirror $row [expr {$row_base + $y}]]]
}

# Element e: its row and its place in the row; the coarse element is place 16 of the lower row.
proc element {e} {
    global elements
    if {$e == $elements} { return [list lower 16] }
    if {$e < 16} { return [list upper $e] }
    return [list lower [expr {$e - 16}]]
}
proc element_cell {e} {
    global elements
    return [expr {$e == $elements ? "coarse_slice" : "bank_slice"}]
}
proc fingers {e} {
    global elements coarse_halves
    return [expr {$e == $elements ? $coarse_halves / 2 : $e}]
}

# Left edge of a slice; the lower row leaves the middle for the coarse slice, with room between
# its wells and those of its neighbours.
set coarse_gap 1500
proc slice_x {row j} {
    global slice_width coarse_width coarse_gap
    if {$row eq "upper"} { return [expr {($j - 8) * $slice_width}] }
    if {$j == 16} { return [expr {-$coarse_width / 2}] }
    set x [expr {-$coarse_width / 2 - $coarse_gap + ($j - 8) * $slice_width}]
    return [expr {$j < 8 ? $x : $x + $coarse_width + 2 * $coarse_gap}]
}

# BUILD
set leaf(decap) [list \
    [lmap j [lsearch -all [lrepeat $decap_columns 0] 0] { list XDCN$j nfet_01v8 $decap_n_width $decap_length VSS VBN_B VSS }] \
    [lmap j [lsearch -all [lrepeat $decap_columns 0] 0] { list XDCP$j pfet_01v8 $decap_p_width $decap_length VDD VBP_B VDD }]]
foreach cell {starved_mid starved_bias ck_driver arbiter_input arbiter_latch fold_driver decap} { tier $cell {*}$leaf($cell) }

# Origin of each part of a stack, as stack places them.
proc origins {parts} {
    global size rail
    set y_top 0
    set flip 0
    set found {}
    foreach part $parts {
        lassign $size([lindex $part 0]) w h
        if {$flip} {
            set origin [expr {$y_top - $rail + $h}]
            set y_top $origin
        } else {
            set origin [expr {$y_top == 0 ? 0 : $y_top - $rail}]
            set y_top [expr {$origin + $h}]
        }
        lappend found $origin
        set flip [expr {!$flip}]
    }
    return $found
}

# FOLD RAILS
# FOLD_P and FOLD_N cross every bank slice on m4 in the room between the arbiter's input n row
# and its VSS rail: FOLD_N over the rail, a VSS line over the input jumpers, FOLD_P beside the
# n row. Each rail is reached from its jumper by an m2 riser of the same length, in the third
# lane slot or its mirror about the tail device. The lanes keep clear of the risers' via stacks.
set slice_parts {
    {starved_mid {IN IN OUT e MID MID net1 net1 net2 net2 net3 net3 net4 net4}}
    {starved_bias {OUT e VBN VBN_B VBP VBP_B net1 net1 net2 net2 net3 net3 net4 net4}}
    {ck_driver {IN e OUT k}}
    {arbiter_input {CK k INP FOLD_P INN FOLD_N di_n di_n out_p out_p out_n out_n}}
    {arbiter_latch {di_n di_n out_p out_p out_n out_n Q ARBF}}
}
set input_origin [lindex [origins $slice_parts] 3]
foreach net {FOLD_P VSS FOLD_N} { set fold_y($net) [expr {$input_origin - $fold_level($net)}] }
set fold_space [expr {$fold_level(FOLD_P) - $fold_level(VSS)}]
if {$fold_level(VSS) - $fold_level(FOLD_N) != $fold_space} { error "the fold rails are not evenly spaced" }
set jumper_y [expr {$input_origin - $jumper_level}]
set fold_x(FOLD_P) [expr {500 + 2 * $lane_pitch}]
set fold_x(FOLD_N) [expr {[lindex $jumpers(arbiter_input,INP) 1] + [lindex $jumpers(arbiter_input,INN) 0] - $fold_x(FOLD_P)}]
set kept(bank_slice) {}
foreach net {FOLD_P FOLD_N} {
    for {set lane 0} {$lane < 20} {incr lane} {
        if {abs(500 + $lane * $lane_pitch - $fold_x($net)) < 300} {
            lappend kept(bank_slice) [list $lane [expr {$fold_y($net) - 400}] [expr {$fold_y($net) + 400}]]
        }
    }
}
stack bank_slice $slice_parts {IN top+6000 edge MID -1000 edge VBN_B here bus VBP_B here bus ARBF top+5000 edge}

foreach net {FOLD_P FOLD_N} jumper {INP INN} {
    set x $fold_x($net)
    lassign $jumpers(arbiter_input,$jumper) x0 x1
    rect m2 [expr {min($x, $x0) - 190}] [expr {$jumper_y - 150}] [expr {max($x, $x1) + 190}] [expr {$jumper_y + 150}]
    rect m2 [expr {$x - 190}] [expr {min($jumper_y, $fold_y($net)) - 150}] [expr {$x + 190}] [expr {max($jumper_y, $fold_y($net)) + 150}]
    via2 $x $fold_y($net)
    via3 $x $fold_y($net)
    centred m3 $x $fold_y($net) 340 720
}
via3 [lindex $points(bank_slice,VSS) 0] $fold_y(VSS)

set bias_n [lindex $points(bank_slice,VBN_B) 1]
set bias_p [lindex $points(bank_slice,VBP_B) 1]
# The coarse slice is widened past its tiers to find lanes for the starving nets.
stack coarse_slice {
    {starved_mid {IN HIT OUT e MID MID net1 net1 net2 net2 net3 net3 net4 net4}}
    {starved_bias {OUT e VBN VBN_B VBP VBP_B net1 net1 net2 net2 net3 net3 net4 net4}}
    {fold_driver {A e Y CCK}}
} {HIT top+1500 edge MID -1000 edge VBN_B here bus VBP_B here bus CCK top+1500 edge} 7000
if {$points(coarse_slice,VBN_B) ne $points(bank_slice,VBN_B) || $points(coarse_slice,VBP_B) ne $points(bank_slice,VBP_B)} {
    error "the bias lanes of the coarse and bank slices do not line up"
}
set slice_width [lindex $size(bank_slice) 0]
set slice_height [lindex $size(bank_slice) 1]
set coarse_width [lindex $size(coarse_slice) 0]

for {set e 0} {$e <= $elements} {incr e} {
    lassign [element $e] row j
    set riser($e) [expr {[slice_x $row $j] + [lindex $points([element_cell $e],MID) 0]}]
}

# COLUMNS
# Column pair k, counted from the centre out, holds an upper element a and a lower element f, two
# elements 31 apart so that every pair holds 31 units; the coarse element stands alone. The near
# comb of a stands in the upper half at +x and its image in the lower half at -x; f's near comb
# stands in the lower half at +x and its image in the upper half at -x. Any order of the pairs
# is correct, since every net is brought to the same wire; a short search below picks the one
# whose heaviest net is lightest.
set pairs {}
for {set j 0} {$j < 16} {incr j} { lappend pairs [list $j [expr {31 - $j}]] }
lappend pairs [list "" $elements]
proc column_x {k} {
    global column_pitch
    return [expr {$column_pitch / 2 + $k * $column_pitch}]
}

# Vertical layout of a column half, from the centre out: gap, contact room, body, contact room.
set longest 0
for {set e 0} {$e <= $elements} {incr e} { set longest [expr {max($longest, [comb_length [fingers $e]])}] }
set body_start [expr {$centre_gap + $contact_reach}]
set array_edge [expr {$body_start + $longest + $contact_reach + 700}]
set dummy_k [llength $pairs]
set array_reach [expr {[column_x $dummy_k] + $column_pitch / 2}]

# Contacts: {axis edge direction side} of each comb's contact, and the lane point {x y} where the
# element's lane lands on it. Upper elements come down on the left of a column's axis, lower
# elements come up on the right.
proc deal {pairs} {
    global comb_of contacts lanes body_start lane_offset
    foreach pair $pairs k [lsearch -all $pairs *] {
        lassign $pair a f
        set x [column_x $k]
        if {$a ne ""} {
            set length [comb_length [fingers $a]]
            set comb_of($a) [list [list $x [expr {$body_start + $length / 2}] 0] [list -$x [expr {-$body_start - $length / 2}] 180]]
            set contacts($a) [list [list $x [expr {$body_start + $length}] 1 -1] [list -$x -$body_start 1 -1]]
        }
        set length [comb_length [fingers $f]]
        set comb_of($f) [list [list $x [expr {-$body_start - $length / 2}] 0] [list -$x [expr {$body_start + $length / 2}] 180]]
        set contacts($f) [list [list $x [expr {-$body_start - $length}] -1 1] [list -$x $body_start -1 1]]
    }
    foreach e [array names contacts] {
        set lanes($e) [lmap contact $contacts($e) {
            lassign $contact axis edge direction side
            list [expr {$axis + $side * $lane_offset}] [expr {$edge + $direction * 275}]
        }]
    }
}

# TRACKS
# Each row's tracks run on m2 over a band between the array and the row, one level an element,
# with a VSS shield line between levels.
set level_pitch 1800
set band_base [expr {$array_edge + 1500}]

# Wire of a net as capacitance a micron, in aF, of its riser (on m4, or on m3 under the lane
# grid), its track and its lanes. These are fitted to the extraction of this bank drawn with no
# padding, and must be fitted again after the band or the grid changes.
set weight(riser) 87
set weight(covered) 170
set weight(track) 135
set weight(lane) 181

# LANE GRID
# Above the array the upper lanes stand on a 2070 nm grid with an m4 VSS line midway between
# every two, and every lane slot that no lane fills is filled with VSS, so every lane sees the
# same neighbours over its whole length. The lower half is the same grid shifted by one lane
# offset. A riser that comes down over the grid runs on m3 under one of its VSS lines.
proc lane_slot {row m} {
    global column_pitch lane_offset
    set x [expr {$column_pitch / 2 + $m * $column_pitch}]
    return [expr {$row eq "upper" ? $x - $lane_offset : $x + $lane_offset}]
}
set slot_low [expr {-[llength $pairs] - 1}]
set slot_high [llength $pairs]
set grid_reach [expr {max(abs([lane_slot upper $slot_low]), abs([lane_slot lower $slot_low]), [lane_slot upper $slot_high], [lane_slot lower $slot_high]) + 1200}]
for {set e 0} {$e <= $elements} {incr e} {
    set row [lindex [element $e] 0]
    if {abs($riser($e)) > $grid_reach} {
        set foot($e) $riser($e)
        set under($e) 0
        continue
    }
    set best ""
    for {set m $slot_low} {$m < $slot_high} {incr m} {
        set x [expr {[lane_slot $row $m] + $column_pitch / 2}]
        if {$best eq "" || abs($x - $riser($e)) < abs($best - $riser($e))} { set best $x }
    }
    set foot($e) $best
    set under($e) 1
}
proc span {e} {
    global foot lanes
    set xs [list $foot($e)]
    foreach lane $lanes($e) { lappend xs [lindex $lane 0] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc wire {e y} {
    global riser foot under lanes row_base weight
    set top [mirror [lindex [element $e] 0] [expr {$row_base - 1000}]]
    set rise [expr {abs($top - $y) + abs($foot($e) - $riser($e))}]
    set drop 0
    foreach lane $lanes($e) { set drop [expr {$drop + abs($y - [lindex $lane 1])}] }
    lassign [span $e] low high
    set kind [expr {$under($e) ? "covered" : "riser"}]
    return [expr {$weight($kind) * $rise + $weight(track) * ($high - $low) + $weight(lane) * $drop}]
}
# Levels: in each row the net that is heaviest at a common level takes the level nearest the
# array. Returns the heaviest net's wire.
set rows(upper) {}
set rows(lower) {}
for {set e 0} {$e <= $elements} {incr e} { lappend rows([lindex [element $e] 0]) $e }
set level_count [expr {max([llength $rows(upper)], [llength $rows(lower)])}]
set band_top [expr {$band_base + ($level_count - 1) * $level_pitch}]
set row_base [expr {$band_top + $level_pitch / 2 + 2500}]
proc plan {} {
    global rows level load band_base band_top level_pitch elements
    foreach row {upper lower} {
        set order [lsort -decreasing -command [list apply {{row p q} {
            global band_top
            set y [mirror $row $band_top]
            expr {[wire $p $y] > [wire $q $y] ? 1 : -1}}} $row] $rows($row)]
        foreach e $order j [lsearch -all $order *] { set level($e) [expr {$band_base + $j * $level_pitch}] }
    }
    set heaviest 0
    for {set e 0} {$e <= $elements} {incr e} {
        set load($e) [wire $e [mirror [lindex [element $e] 0] $level($e)]]
        set heaviest [expr {max($heaviest, $load($e))}]
    }
    return $heaviest
}

# Search: swap two column pairs at a time, from the order that gives the farthest slices the
# innermost columns, and keep every swap that lightens the heaviest net.
set pairs [lsort -decreasing -command {apply {{p q} {
    global riser
    set far_p [tcl::mathfunc::max {*}[lmap e $p { expr {$e eq "" ? 0 : abs($riser($e))} }]]
    set far_q [tcl::mathfunc::max {*}[lmap e $q { expr {$e eq "" ? 0 : abs($riser($e))} }]]
    expr {$far_p > $far_q ? 1 : -1}}}} $pairs]
deal $pairs
set heaviest [plan]
expr {srand(1)}
for {set step 0} {$step < 600} {incr step} {
    set i [expr {int(rand() * [llength $pairs])}]
    set j [expr {int(rand() * [llength $pairs])}]
    if {$i == $j} { continue }
    set trial [lreplace [lreplace $pairs $i $i [lindex $pairs $j]] $j $j [lindex $pairs $i]]
    deal $trial
    set weight_trial [plan]
    if {$weight_trial < $heaviest} {
        set pairs $trial
        set heaviest $weight_trial
    }
}
deal $pairs
set heaviest [plan]

# The decoupling bank stands beside the rows, centred on the array, and its lanes meet both
# rows' bias buses.
set decap_height 0
for {set t 0} {$t < $decap_tiers} {incr t} {
    lappend decap_parts {decap {VBN_B VBN_B VBP_B VBP_B}}
    set decap_height [expr {$decap_height + [lindex $size(decap) 1] - $rail}]
}
set decap_height [expr {$decap_height + $rail}]
set decap_ends {}
foreach row {upper lower} {
    foreach net {VBN_B VBP_B} y [list $bias_n $bias_p] {
        lappend decap_ends $net [expr {[mirror $row [expr {$row_base + $y}]] + $decap_height / 2}] bus
    }
}
stack decap_bank $decap_parts $decap_ends

# ARRAY CELL
# Taps across the bottom, the centre and the top, li VSS straps between columns, and a dummy
# column at each side whose fingers are tied to VSS. Every comb cell is drawn before the array
# cell is opened, because drawing a cell makes it the one being edited.
for {set e 0} {$e <= $elements} {incr e} { if {[fingers $e] > 0} { comb [fingers $e] } }
set dummy [comb [expr {2 * [comb_rows $elements]}]]
foreach side {-1 1} { comb_contact $side }
load unit_array
foreach e [array names comb_of] {
    set count [fingers $e]
    if {$count == 0} { continue }
    foreach place $comb_of($e) {
        lassign $place x y orient
        place [comb $count] $x $y $orient
    }
}
foreach e [array names contacts] {
    foreach contact $contacts($e) {
        lassign $contact axis edge direction side
        place [comb_contact $side] $axis $edge [expr {$direction > 0 ? 0 : "v"}]
    }
}
set dummy_half [expr {[comb_length [expr {2 * [comb_rows $elements]}]] / 2}]
foreach x [list [column_x $dummy_k] [expr {-[column_x $dummy_k]}]] {
    foreach side {1 -1} {
        set edge [expr {$side * ($body_start + 2 * $dummy_half)}]
        place $dummy $x [expr {$side * ($body_start + $dummy_half)}]
        set tie [expr {$edge + $side * 275}]
        rect poly [expr {$x - 75}] [expr {$edge - $side * 295}] [expr {$x + 75}] $tie
        centred poly $x $tie 270 330
        centred pc $x $tie 170 170
        rect li [expr {$x - 165}] [expr {$tie - 165}] [expr {$x + $strap_x + 85}] [expr {$tie + 165}]
    }
}
for {set k 0} {$k <= $dummy_k + 1} {incr k} {
    foreach x [lsort -unique [list [expr {$k * $column_pitch}] [expr {-$k * $column_pitch}]]] {
        rect li [expr {$x - 85}] [expr {-$array_edge + 240}] [expr {$x + 85}] [expr {$array_edge - 240}]
    }
}
foreach y0 [list [expr {-$array_edge}] -240 [expr {$array_edge - 480}]] {
    rail_strip psd [expr {-$array_reach - 600}] [expr {$array_reach + 600}] $y0
}
for {set k 0} {$k <= $dummy_k + 1} {incr k} {
    foreach x [lsort -unique [list [expr {$k * $column_pitch}] [expr {-$k * $column_pitch}]]] { via1 $x 0 }
}

load fine_bank
place unit_array 0 0
for {set j 0} {$j < 16} {incr j} {
    place bank_slice [slice_x upper $j] $row_base
    place bank_slice [slice_x lower $j] [expr {-$row_base}] v
}
place coarse_slice [slice_x lower 16] [expr {-$row_base}] v

# FIRST NODES
# Every first node is a riser from its slice, a track over its band and two lanes down to its
# combs. Each track runs on past its far lane by the length that brings its net to the wire of
# the heaviest one.
set band_reach 0
set taken(upper) {}
set taken(lower) {}
for {set e 0} {$e <= $elements} {incr e} {
    set row [lindex [element $e] 0]
    set y [mirror $row $level($e)]
    set top [mirror $row [expr {$row_base - 1000}]]
    set x $foot($e)
    if {$under($e)} {
        rect m3 [expr {min($x, $riser($e)) - 170}] [expr {$top - 170}] [expr {max($x, $riser($e)) + 170}] [expr {$top + 170}]
        rect m3 [expr {$x - 150}] [expr {min($y, $top)}] [expr {$x + 150}] [expr {max($y, $top)}]
        lappend covered($row) [list $x [expr {min($y, $top)}] [expr {max($y, $top)}]]
        via2 $x $y
        centred m3 $x $y 500 500
    } else {
        rect m4 [expr {min($x, $riser($e)) - 150}] [expr {$top - 150}] [expr {max($x, $riser($e)) + 150}] [expr {$top + 150}]
        rect m4 [expr {$x - 150}] [expr {min($y, $top)}] [expr {$x + 150}] [expr {max($y, $top)}]
        via3 $riser($e) $top
        via23 $x $y
    }
    set xs [list $x]
    foreach lane $lanes($e) {
        lassign $lane lx ly
        lappend xs $lx
        rect m4 [expr {$lx - 150}] [expr {min($y, $ly)}] [expr {$lx + 150}] [expr {max($y, $ly)}]
        lappend taken($row) [list $lx [expr {min($y, $ly)}] [expr {max($y, $ly)}]]
        foreach yy [list $y $ly] { via23 $lx $yy }
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set pad [expr {($heaviest - $load($e)) / $weight(track) / 5 * 5}]
    if {$x > 0} { set low [expr {$low - $pad}] } else { set high [expr {$high + $pad}] }
    rect m2 [expr {$low - 190}] [expr {$y - 100}] [expr {$high + 190}] [expr {$y + 100}]
    puts "first node $e: covered $under($e) riser [expr {abs($top - $y) + abs($x - $riser($e))}] track [expr {$high - $low}] lanes [expr {abs($y - [lindex $lanes($e) 0 1]) + abs($y - [lindex $lanes($e) 1 1])}]"
    set band_reach [expr {max($band_reach, -$low + 190, $high + 190)}]
}

# Shields between levels, tied at both ends to VSS straps that meet the array's feed at the centre.
set shield_edge [expr {$band_reach + 700}]
foreach row {upper lower} {
    for {set j 0} {$j <= $level_count} {incr j} {
        set y [mirror $row [expr {$band_base + $j * $level_pitch - $level_pitch / 2}]]
        rect m2 -$shield_edge [expr {$y - 70}] $shield_edge [expr {$y + 70}]
    }
}
set shield_span [expr {$band_top + $level_pitch / 2 + 70}]
foreach side {-1 1} {
    rect m2 [expr {$side * $shield_edge - 150}] -$shield_span [expr {$side * $shield_edge + 150}] $shield_span
}
rect m2 -$array_reach -200 $shield_edge 200

# The grid: VSS lines midway between lane slots, and VSS in every stretch of a lane slot that no
# lane uses. Each piece is tied down wherever it crosses a band shield or the tap row, except
# under a riser's way.
proc cut {pieces y0 y1} {
    set kept {}
    foreach piece $pieces {
        lassign $piece p0 p1
        if {$y1 <= $p0 || $y0 >= $p1} { lappend kept $piece ; continue }
        if {$y0 > $p0} { lappend kept [list $p0 $y0] }
        if {$y1 < $p1} { lappend kept [list $y1 $p1] }
    }
    return $kept
}
set grid_foot 1800
set grid_head [expr {$band_top + $level_pitch / 2}]
foreach row {upper lower} {
    set ties [list [mirror $row [expr {$array_edge - 240}]]]
    for {set j 0} {$j <= $level_count} {incr j} { lappend ties [mirror $row [expr {$band_base + $j * $level_pitch - $level_pitch / 2}]] }
    if {![info exists covered($row)]} { set covered($row) {} }
    for {set m $slot_low} {$m <= $slot_high} {incr m} {
        foreach x [list [lane_slot $row $m] [expr {[lane_slot $row $m] + $column_pitch / 2}]] {
            if {$m == $slot_high && $x != [lane_slot $row $m]} { continue }
            set pieces [list [list $grid_foot $grid_head]]
            foreach lane $taken($row) {
                lassign $lane lx l0 l1
                if {$lx != $x} { continue }
                set ends [list [mirror $row $l0] [mirror $row $l1]]
                set pieces [cut $pieces [expr {[tcl::mathfunc::min {*}$ends] - 600}] [expr {[tcl::mathfunc::max {*}$ends] + 600}]]
            }
            foreach piece $pieces {
                lassign $piece p0 p1
                if {$p1 - $p0 < 700} { continue }
                set held {}
                foreach y $ties {
                    if {abs($y) < $p0 + 250 || abs($y) > $p1 - 250} { continue }
                    set clear 1
                    foreach way $covered($row) {
                        lassign $way rx r0 r1
                        if {abs($rx - $x) < 700 && $y > $r0 - 500 && $y < $r1 + 500} { set clear 0 }
                    }
                    if {$clear} { lappend held $y }
                }
                # A piece with no tie would float, and a floating node leaves the operating
                # point of the extracted netlist singular; it is left out.
                if {![llength $held]} { continue }
                rect m4 [expr {$x - 150}] [mirror $row $p0] [expr {$x + 150}] [mirror $row $p1]
                foreach y $held {
                    via23 $x $y
                    if {abs($y) == $array_edge - 240} { via1 $x $y }
                }
            }
        }
    }
}

# HIT_F TREE
# Binary tree over the 16 element inputs of each row, every branch level on its own m3 row out
# beyond the arbiters, where no first-node wire crosses it. The lower row's gap for the coarse
# slice lies between the two halves of the tree, which keeps both halves alike.
set row_reach [expr {max(-[slice_x upper 0], -[slice_x lower 0], [slice_x upper 15] + $slice_width, [slice_x lower 15] + $slice_width)}]
set split_x [expr {-max($row_reach, $shield_edge + 300) - 2000}]
set tree_leaf [expr {$row_base + $slice_height + 6000}]
foreach row {upper lower} {
    set nodes {}
    for {set j 0} {$j < 16} {incr j} { lappend nodes [lindex [point bank_slice $row [slice_x $row $j] IN] 0] }
    set below $tree_leaf
    for {set depth 1} {[llength $nodes] > 1} {incr depth} {
        set y [expr {$tree_leaf + $depth * 1000}]
        set next {}
        foreach {left right} $nodes {
            rect m3 [expr {$left - 200}] [mirror $row [expr {$y - 200}]] [expr {$right + 200}] [mirror $row [expr {$y + 200}]]
            foreach x [list $left $right] {
                rect m3 [expr {$x - 200}] [mirror $row $below] [expr {$x + 200}] [mirror $row $y]
            }
            lappend next [expr {($left + $right) / 2}]
        }
        set nodes $next
        set below $y
    }
    set root [lindex $nodes 0]
    set y [expr {$below + 1000}]
    rect m3 [expr {$root - 200}] [mirror $row $below] [expr {$root + 200}] [mirror $row $y]
    rect m3 [expr {$split_x - 200}] [mirror $row [expr {$y - 200}]] [expr {$root + 200}] [mirror $row [expr {$y + 200}]]
    rect m3 [expr {$split_x - 200}] 0 [expr {$split_x + 200}] [mirror $row $y]
}
pin HIT_F m3 $split_x 0

# FOLD PAIR
# The rails and their VSS line turn down the left side nested, each a wide pitch outside the
# line below it, to meet their images from the other row, with a VSS line inside and outside
# the pair. FOLD_N turns two pitches further out and two spaces higher, so FOLD_P runs on past
# the row's end by the length that FOLD_N spends in its turn.
set fold_pitch 3000
# FOLD_N lies over the VSS rail and its riser's via stack beside other lanes, which load it a
# little more. FOLD_P and the VSS line beside it run this much further to match, as extracted.
set fold_trim 9000
set fold_turn [expr {$split_x - 1500}]
set fold_lines [list [list VSS [expr {$fold_y(FOLD_P) - $fold_space}]] [list FOLD_P $fold_y(FOLD_P)] [list VSS $fold_y(VSS)] \
    [list FOLD_N $fold_y(FOLD_N)] [list VSS [expr {$fold_y(FOLD_N) + $fold_space}]]]
foreach row {upper lower} {
    set fold_right [expr {[slice_x $row 15] + $slice_width + 600}]
    foreach line $fold_lines j {0 1 2 3 4} {
        lassign $line net y
        set x [expr {$fold_turn - $j * $fold_pitch}]
        set y [mirror $row [expr {$row_base + $y}]]
        rect m4 [expr {$x - 150}] 0 [expr {$x + 150}] $y
        if {$net eq "VSS"} { via23 $x 0 }
        if {$j == 0 || $j == 4} { continue }
        set end [expr {$fold_right + ($net eq "FOLD_N" ? 0 : 2 * $fold_pitch + 2 * $fold_space + $fold_trim)}]
        rect m4 [expr {$x - 150}] [expr {$y - 150}] $end [expr {$y + 150}]
        if {$net ne "VSS"} { set fold_pin($net) $x }
    }
}
pin FOLD_P m4 $fold_pin(FOLD_P) 0
pin FOLD_N m4 $fold_pin(FOLD_N) 0

# BIAS
# VBN_B and VBP_B run along the starving tier of each row, past the coarse element, to the lanes
# of the decoupling bank.
set decap_x [expr {max($row_reach, $shield_edge) + 3000}]
place decap_bank $decap_x [expr {-$decap_height / 2}]
foreach net {VBN_B VBP_B} y [list $bias_n $bias_p] {
    lassign $points(bank_slice,$net) lane
    set x [expr {$decap_x + [lindex $points(decap_bank,$net) 0]}]
    foreach row {upper lower} {
        set yy [mirror $row [expr {$row_base + $y}]]
        rect m4 [expr {[slice_x $row 0] + $lane - 400}] [expr {$yy - 200}] [expr {$x + 200}] [expr {$yy + 200}]
    }
    pin $net m4 $x [mirror upper [expr {$row_base + $y}]]
}

# SUPPLIES
# Each slice's VSS and VDD lanes, and those of the decoupling bank, climb to m5 buses that run
# along the rows to two m4 spines on the left. The array's centre tap row, the shield straps and
# the VSS spine meet on one m2 line at the centre.
set vdd_x [expr {$fold_turn - 4 * $fold_pitch - 3000}]
set vss_x [expr {$vdd_x - 3000}]
set slices {}
for {set j 0} {$j < 16} {incr j} {
    foreach row {upper lower} { lappend slices [list bank_slice $row [slice_x $row $j]] }
}
lappend slices [list coarse_slice lower [slice_x lower 16]] [list decap_bank upper $decap_x] [list decap_bank lower $decap_x]
foreach item $slices {
    lassign $item cell row x0
    foreach net {VSS VDD} y [list $ground_bus $supply_bus] {
        set x [expr {$x0 + [lindex $points($cell,$net) 0]}]
        set y [mirror $row [expr {$row_base + $y}]]
        via3 $x $y
        centred m4 $x $y 1400 1400
        via4 $x $y
    }
}
foreach row {upper lower} {
    foreach net {VSS VDD} y [list $ground_bus $supply_bus] spine [list $vss_x $vdd_x] {
        set y [mirror $row [expr {$row_base + $y}]]
        rect m5 [expr {$vss_x - 1000}] [expr {$y - 800}] [expr {$decap_x + [lindex $size(decap_bank) 0]}] [expr {$y + 800}]
        rect m4 [expr {$spine - 1000}] 0 [expr {$spine + 1000}] [expr {$y + ($y > 0 ? 800 : -800)}]
        via4 $spine $y
    }
}
rect m2 [expr {$vss_x - 200}] -200 -$array_reach 200
via2 $vss_x 0
via3 $vss_x 0
centred m3 $vss_x 0 600 600
pin VSS m4 $vss_x 0
pin VDD m4 $vdd_x 0

# PORTS
for {set e 0} {$e < $elements} {incr e} {
    lassign [element $e] row j
    lassign [point bank_slice $row [slice_x $row $j] ARBF] x y
    pin ARBF$e m3 $x $y
}
foreach net {HIT CCK} {
    lassign [point coarse_slice lower [slice_x lower 16] $net] x y
    pin $net m3 $x $y
}

set target [expr {[info exists env(FINE_BANK_GDS)] ? $env(FINE_BANK_GDS) : "build/gds/fine_bank.gds"}]
file mkdir [file dirname $target]
gds write $target

# NET NAMES
# A point on every channel track of every slice, named as the flattened schematic names the net,
# for the bank's own extraction. Ports keep the labels above.
set prefix {starved_mid xe starved_bias xe ck_driver xc fold_driver xc arbiter_input xa arbiter_latch xa}
set stream [open [file rootname $target].labels w]
for {set e 0} {$e <= $elements} {incr e} {
    lassign [element $e] row j
    set x0 [slice_x $row $j]
    set names [dict create e e$e k k$e MID m$e]
    foreach part $layers([element_cell $e]) {
        lassign $part tier origin flip map
        foreach key [array names tracks $tier,*] {
            set local [lindex [split $key ,] 1]
            set net [expr {[dict exists $map $local] ? [dict get $map $local] : ""}]
            if {$net in {IN HIT FOLD_P FOLD_N VBN_B VBP_B ARBF CCK}} { continue }
            if {[dict exists $names $net]} {
                set name [dict get $names $net]
            } else {
                set name [dict get $prefix $tier]${e}_[expr {$net eq "" ? $local : $net}]
            }
            lassign $tracks($key) y t0 t1
            set y [mirror $row [expr {$row_base + ($flip ? $origin - $y : $origin + $y)}]]
            puts $stream [list $name m2 [expr {($x0 + ($t0 + $t1) / 2) / 1000.0}] [expr {$y / 1000.0}]]
        }
    }
}
close $stream
quit -noprompt
