# SIZES
# Transistors of each leaf cell as {name model w l left gate right}, in um as the schematics give
# them. The left and right nets go to the two diffusion strips of a one-finger device.
set leaf(starved_pair) {
    {{MNS1 nfet_01v8 6 0.6 net2 VBN VSS} {MN1 nfet_01v8 2 0.15 net2 IN MID} {MCN1 nfet_01v8 0.42 0.15 VSS MID VSS}
     {MCN2 nfet_01v8 0.42 0.15 VSS OUT VSS} {MN2 nfet_01v8 2 0.15 OUT MID net4} {MNS2 nfet_01v8 6 0.6 VSS VBN net4}}
    {{MPS1 pfet_01v8_lvt 20 0.6 net1 VBP VDD} {MP1 pfet_01v8 4 0.15 net1 IN MID} {MCP1 pfet_01v8 0.42 0.15 VDD MID VDD}
     {MCP2 pfet_01v8 0.42 0.15 VDD OUT VDD} {MP2 pfet_01v8 4 0.15 OUT MID net3} {MPS2 pfet_01v8_lvt 20 0.6 VDD VBP net3}}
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
set coarse_halves 6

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

proc tier {name nrow prow} {
    global shape rail tap_space track_step tracks size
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

    # n row above the VSS rail, gate contacts on top
    set n_bottom [expr {$rail - 95 + $tap_space}]
    set n_top $n_bottom
    foreach item $places {
        lassign $item kind x type w l
        if {$kind eq "n"} { set n_top [expr {max($n_top, $n_bottom + [nm $w] + 390)}] }
    }
    foreach item $places {
        lassign $item kind x type w l
        device $type $w $l [expr {$kind eq "n" ? "top" : "bottom"}]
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
            if {[supply $net]} { continue }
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
        set side [expr {$kind eq "n" ? "top" : "bottom"}]
        set cell [device $type $w $l $side]
        lassign $shape($cell) diff contact
        set half [pad_half [nm $l]]
        set strip [expr {[nm $l] / 2 + 145}]
        set wide [nm $w]
        if {$kind eq "n"} {
            set y0 $n_bottom
            place $cell $x [expr {$y0 - [lindex $diff 1]}]
            set pad_y [expr {$y0 + [lindex $contact 1] - [lindex $diff 1] - 30}]
        } else {
            set y0 $p_bottom
            place $cell $x [expr {$y0 - [lindex $diff 1]}]
            set pad_y [expr {$y0 + [lindex $contact 3] - [lindex $diff 1] + 30}]
        }
        set y1 [expr {$y0 + $wide}]

        # gate leg
        if {![supply $gate]} {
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

proc stack {name parts stubs} {
    global size tracks rail lane_pitch points slice_track
    load $name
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
        foreach key [array names tracks $tier,*] {
            set local [lindex [split $key ,] 1]
            if {![dict exists $map $local]} { continue }
            lassign $tracks($key) y x0 x1
            lappend found([dict get $map $local]) [list [expr {$flip ? $origin - $y : $origin + $y}] $x0 $x1]
        }
        set flip [expr {!$flip}]
    }
    set width [expr {($width + 999) / 1000 * 1000}]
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

    # first fit, longest first
    set lanes {}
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
# Every half device sits in a slot of its own: one-finger device, rail below, gate contact on
# top. An active slot drops its gate on the column trunk through one via. A ring of slots one
# column clear of the element columns holds dummy devices with their gates tied to their
# sources. The other slots, which run on under the first-node tracks, keep a unit's poly, tied
# down to the rail through li, but no diffusion and no m1, so they cost nothing in simulation
# and load the trunks as little as possible. Column pair k lies at x = +-(1000 + 1000 k), with
# a spare column between the two columns of pair 0. Tap rows at the bottom, the centre and the
# top keep every device within reach of the substrate ties.
set slot_pitch 1220
set tap_row 500
set half_rows 19

proc poly_dummy {} {
    global unit_w unit_l shape
    set cell [device nfet_01v8 $unit_w $unit_l top]
    lassign $shape($cell) diff
    lassign $diff x0 y0 x1 y1
    load unit_poly
    draw_mos nfet_01v8 $unit_w $unit_l top
    box [um $x0] [um [expr {$y0 - 60}]] [um $x1] [um [expr {$y1 + 60}]]
    foreach layer {ndiff ndc nfet li} { erase $layer }
    box [um $x0] [um [expr {$y0 - 60}]] [um $x1] [um [expr {$y1 + 1000}]]
    foreach layer {m1 mcon} { erase $layer }
    rect poly -75 $y0 75 $y1
    rect li -85 [expr {$y0 - 200}] 85 [expr {$y1 + 200}]
    rect mcon -85 [expr {$y0 - 200}] 85 [expr {$y0 - 30}]
    set shape(unit_poly) $shape($cell)
    return unit_poly
}

proc slot {name kind} {
    global unit_w unit_l shape
    set cell [expr {$kind eq "empty" ? [poly_dummy] : [device nfet_01v8 $unit_w $unit_l top]}]
    lassign $shape($cell) diff contact
    load $name
    place $cell 0 [expr {230 - [lindex $diff 1]}]
    rect m1 -500 0 500 230
    if {$kind eq "empty"} { return }
    set pad [expr {230 + [nm $unit_w] + 160}]
    rect m1 -160 [expr {$pad - 15}] 160 [expr {$pad + 245}]
    if {$kind eq "active"} {
        via1 0 [expr {$pad + 115}]
    } else {
        rect m1 -335 [expr {230 + [nm $unit_w] - 100}] -105 [expr {$pad + 245}]
    }
}

# Rows counted outward from the centre.
proc slot_y {upper j} {
    global slot_pitch tap_row half_rows
    set centre [expr {$tap_row + $half_rows * $slot_pitch}]
    if {$upper} { return [expr {$centre + $tap_row + $j * $slot_pitch}] }
    return [expr {$centre - ($j + 1) * $slot_pitch}]
}

proc unit_array {columns reach ring} {
    global slot_pitch tap_row half_rows rail size
    slot unit_on active
    slot unit_edge dummy
    slot unit_off empty
    load unit_array
    set height [expr {2 * $tap_row + 2 * $half_rows * $slot_pitch + $rail}]
    set edge [expr {$reach + 500}]
    for {set x [expr {-$reach}]} {$x <= $reach} {incr x 1000} {
        set key [expr {[dict exists $columns $x] ? $x : ""}]
        set active [expr {$key ne "" ? [dict get $columns $x] : {}}]
        foreach upper {0 1} {
            for {set j 0} {$j < $half_rows} {incr j} {
                if {"$upper,$j" in $active} {
                    set cell unit_on
                } elseif {abs($x) == $ring || (abs($x) < $ring && $j == $half_rows - 1)} {
                    set cell unit_edge
                } else {
                    set cell unit_off
                }
                place $cell $x [slot_y $upper $j]
            }
        }
        rect m2 [expr {$x - 150}] 0 [expr {$x + 150}] $height
        if {$key eq ""} {
            foreach y [list [expr {$rail / 2}] [expr {$tap_row + $half_rows * $slot_pitch + $rail / 2}] [expr {$height - $rail / 2}]] { via1 $x $y }
        }
    }

    # VSS shields between the columns, tied down at the tap rows
    for {set x [expr {-$reach - 500}]} {$x <= $reach + 500} {incr x 1000} {
        rect m2 [expr {$x - 70}] 0 [expr {$x + 70}] $height
        foreach y [list [expr {$rail / 2}] [expr {$tap_row + $half_rows * $slot_pitch + $rail / 2}] [expr {$height - $rail / 2}]] {
            via1 $x $y
            centred m2 $x $y 260 360
        }
    }

    # substrate ties: three rows and the two sides
    foreach y [list 0 [expr {$tap_row + $half_rows * $slot_pitch}] [expr {$height - $rail}]] {
        rail_strip psd [expr {-$edge - 680}] [expr {$edge + 680}] $y
        rect m1 [expr {-$edge}] $y $edge [expr {min($y + $tap_row, $height)}]
    }
    foreach side {-1 1} {
        set x0 [expr {$side * ($edge + 200)}]
        set x1 [expr {$side * ($edge + 680)}]
        rect m1 [expr {$side * $edge}] 0 $x1 $height
        rect psd [expr {min($x0,$x1) + 95}] 200 [expr {max($x0,$x1) - 95}] [expr {$height - 200}]
        rect psc [expr {min($x0,$x1) + 155}] 320 [expr {max($x0,$x1) - 155}] [expr {$height - 320}]
        rect li [expr {min($x0,$x1) + 155}] 155 [expr {max($x0,$x1) - 155}] [expr {$height - 155}]
        rect mcon [expr {min($x0,$x1) + 155}] 320 [expr {max($x0,$x1) - 155}] [expr {$height - 320}]
    }
    set size(unit_array) [list [expr {2 * $edge + 1360}] $height]
}

# FLOORPLAN
# The array sits at the origin. Bank elements 0 to 15 face it from above and 16 to 31 from
# below, each row turned towards the array, with the coarse element at the end of the lower row
# and the decoupling bank beside both rows.
set row_base 31500
set stub_end 30500
set ground_bus 13000
set supply_bus 16500

proc mirror {row y} { return [expr {$row eq "upper" ? $y : -$y}] }
proc point {cell row x0 net} {
    global points row_base
    lassign $points($cell,$net) x y
    return [list [expr {$x0 + $x}] [mirror $row [expr {$row_base + $y}]]]
}
proc column_x {side k} { return [expr {$side * (1000 + 1000 * $k)}] }

# The first-node tracks of each row lie over its half of the array, every track between two VSS
# shields. Line n of a half is a shield when n is even and track n / 2 when n is odd.
set field_base 1000
set field_pitch 620
proc field_y {row n} {
    global field_base field_pitch
    return [mirror $row [expr {$field_base + $n * $field_pitch}]]
}

# Element e: its row, slice and track; column pairs are dealt out later.
proc element {e} {
    global elements
    if {$e == $elements} { return [list lower 16 16] }
    if {$e < 16} { return [list upper $e $e] }
    return [list lower [expr {$e - 16}] [expr {$e - 16}]]
}

proc halves {e} {
    global elements coarse_halves
    return [expr {$e == $elements ? $coarse_halves : 2 * $e}]
}

# BUILD
set leaf(decap) [list \
    [lmap j [lsearch -all [lrepeat $decap_columns 0] 0] { list XDCN$j nfet_01v8 $decap_n_width $decap_length VSS VBN_B VSS }] \
    [lmap j [lsearch -all [lrepeat $decap_columns 0] 0] { list XDCP$j pfet_01v8 $decap_p_width $decap_length VDD VBP_B VDD }]]
foreach cell {starved_pair ck_driver arbiter_input arbiter_latch fold_driver decap} { tier $cell {*}$leaf($cell) }

stack bank_slice {
    {starved_pair {IN IN OUT e MID MID VBN VBN_B VBP VBP_B}}
    {ck_driver {IN e OUT k}}
    {arbiter_input {CK k INP FOLD_P INN FOLD_N di_n di_n out_p out_p out_n out_n}}
    {arbiter_latch {di_n di_n out_p out_p out_n out_n Q ARBF}}
} {IN top+6000 edge MID -1000 edge VBN_B here bus VBP_B here bus FOLD_P top+1500 bus FOLD_N top+2700 bus
   ARBF top+5000 edge}
set bias_n [lindex $points(bank_slice,VBN_B) 1]
set bias_p [lindex $points(bank_slice,VBP_B) 1]
stack coarse_slice {
    {starved_pair {IN HIT OUT e MID MID VBN VBN_B VBP VBP_B}}
    {fold_driver {A e Y CCK}}
} {HIT top+1500 edge MID -1000 edge VBN_B here bus VBP_B here bus CCK top+1500 edge}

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

# Each slice's MID lane lands on the 1 um column grid, so every riser lies over a column trunk
# in the same way.
set slice_width [lindex $size(bank_slice) 0]
set slice_height [lindex $size(bank_slice) 1]
set row_left [expr {-8 * $slice_width - [lindex $points(bank_slice,MID) 0] % 1000}]
set row_end [expr {$row_left + 16 * $slice_width + 1500}]
set row_end [expr {$row_end + (1000 - ($row_end + [lindex $points(coarse_slice,MID) 0]) % 1000) % 1000}]
proc slice_x {slice} {
    global row_left row_end slice_width
    return [expr {$slice < 16 ? $row_left + $slice * $slice_width : $row_end}]
}
set right_end(upper) [expr {$row_left + 16 * $slice_width}]
set right_end(lower) [expr {$row_end + [lindex $size(coarse_slice) 0]}]
for {set e 0} {$e <= $elements} {incr e} {
    lassign [element $e] row slice
    set cell [expr {$e == $elements ? "coarse_slice" : "bank_slice"}]
    set riser($e) [lindex [point $cell $row [slice_x $slice] MID] 0]
}

# Column pairs go to the elements in order of their distance from the centre, the farthest
# element getting the innermost pair, which keeps the longest first-node track short. The four
# groups of element e split its 2i halves as a + b = i in each column of its pair.
set order [lsort -decreasing -command {apply {{a b} {
    global riser
    expr {abs($riser($a)) - abs($riser($b))}}}} [array names riser]]
set columns {}
set span 0
foreach e $order k [lsearch -all $order *] {
    set pair($e) $k
    set count [halves $e]
    if {$count % 2} { error "element $e: an odd count of half devices has no point image" }
    set a [expr {($count / 2 + 1) / 2}]
    set b [expr {$count / 2 - $a}]
    set left {}
    set right {}
    for {set j 0} {$j < $a} {incr j} { lappend left 1,$j ; lappend right 0,$j }
    for {set j 0} {$j < $b} {incr j} { lappend left 0,$j ; lappend right 1,$j }
    dict set columns [column_x -1 $k] $left
    dict set columns [column_x 1 $k] $right
    set x [column_x 1 $k]
    set span [expr {max($span, max($riser($e), $x) - min($riser($e), -$x) + 1000)}]
}
set reach [tcl::mathfunc::max [column_x 1 $elements] {*}[lmap e [array names riser] { expr {abs($riser($e))} }]]
set reach [expr {($reach + 1999) / 1000 * 1000}]
unit_array $columns $reach [column_x 1 [expr {$elements + 2}]]
set array_left [expr {-[lindex $size(unit_array) 0] / 2}]

load fine_bank
place unit_array 0 [expr {-($tap_row + $half_rows * $slot_pitch + $rail / 2)}]
for {set j 0} {$j < 16} {incr j} {
    place bank_slice [slice_x $j] $row_base
    place bank_slice [slice_x $j] [expr {-$row_base}] v
}
place coarse_slice $row_end [expr {-$row_base}] v

# FIRST NODES
# Each first-node net is a riser over its half of the array, a track of one common length and
# two column trunks over the whole array height. Tracks run between VSS shields and trunks
# between VSS shield lines, so every first node sees the same quiet neighbours.
set field_edge [expr {$reach + 500}]
foreach row {upper lower} count {16 17} {
    for {set n 0} {$n <= 2 * $count} {incr n 2} {
        set y [field_y $row $n]
        rect m3 [expr {-$field_edge}] [expr {$y - 150}] $field_edge [expr {$y + 150}]
        foreach x [list [expr {-$field_edge}] $field_edge] { via2_flat $x $y }
    }
}
foreach e [lsort -integer [array names riser]] {
    lassign [element $e] row slice track
    set k $pair($e)
    set y [field_y $row [expr {2 * $track + 1}]]
    set x $riser($e)
    set low [expr {min($x, [column_x -1 $k]) - 500}]
    set low [expr {min($low, $field_edge - 300 - $span)}]
    rect m3 $low [expr {$y - 170}] [expr {$low + $span}] [expr {$y + 170}]
    foreach side {-1 1} { via2_flat [column_x $side $k] $y }
    rect m4 [expr {$x - 200}] [field_y $row -1] [expr {$x + 200}] [mirror $row $stub_end]
    via3 $x [mirror $row $stub_end]
    via3_flat $x $y
}

# HIT_F TREE
# Binary tree over the 16 element inputs of each row, every branch level on its own m3 row out
# beyond the arbiters, where no first-node wire crosses it.
set split_x [expr {$array_left - 2000}]
set tree_leaf [expr {$row_base + $slice_height + 6000}]
foreach row {upper lower} {
    set nodes {}
    for {set j 0} {$j < 16} {incr j} { lappend nodes [lindex [point bank_slice $row [slice_x $j] IN] 0] }
    set below $tree_leaf
    for {set level 1} {[llength $nodes] > 1} {incr level} {
        set y [expr {$tree_leaf + $level * 1000}]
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
# FOLD_P and FOLD_N run side by side between VSS shields along each arbiter row. The pin of
# FOLD_P sits one loop out, and the nearer rail's stub runs on past its bus, so that both rails
# are the same length to every arbiter.
set fold_p_x [expr {$split_x - 2000}]
set fold_n_x [expr {$fold_p_x - 1200}]
set pin_p_x [expr {$fold_n_x - 1200}]
lassign $points(bank_slice,FOLD_P) lane_p
lassign $points(bank_slice,FOLD_N) lane_n
lassign $points(bank_slice,VSS) lane_vss
set fold_p [expr {$slice_height + 1500}]
set fold_n [expr {$slice_height + 2700}]
set overrun [expr {($fold_n - $slice_track(bank_slice,FOLD_N)) - ($fold_p - $slice_track(bank_slice,FOLD_P))}]
set fold_right [expr {$row_left + 15 * $slice_width + max($lane_p, $lane_n) + 600}]
foreach row {upper lower} {
    foreach y [list $fold_p $fold_n] x0 [list $fold_p_x $fold_n_x] x1 [list [expr {$fold_right + 1200}] $fold_right] {
        set y [mirror $row [expr {$row_base + $y}]]
        rect m4 [expr {$x0 - 200}] [expr {$y - 200}] $x1 [expr {$y + 200}]
        rect m4 [expr {$x0 - 200}] 0 [expr {$x0 + 200}] $y
    }
    foreach y [list [expr {$slice_height + 300}] [expr {$slice_height + 3900}]] {
        set y [mirror $row [expr {$row_base + $y}]]
        rect m4 [expr {$fold_p_x + 700}] [expr {$y - 200}] [expr {$fold_right + 1200}] [expr {$y + 200}]
    }
    for {set j 0} {$j < 16} {incr j} {
        set x0 [expr {$row_left + $j * $slice_width}]
        set x [expr {$x0 + $lane_vss}]
        rect m3 [expr {$x - 170}] [mirror $row [expr {$row_base + $slice_height - 400}]] [expr {$x + 170}] [mirror $row [expr {$row_base + $slice_height + 4070}]]
        foreach y [list [expr {$slice_height + 300}] [expr {$slice_height + 3900}]] { via3 $x [mirror $row [expr {$row_base + $y}]] }
        if {$overrun > 0} {
            set x [expr {$x0 + $lane_p}]
            rect m3 [expr {$x - 170}] [mirror $row [expr {$row_base + $fold_p}]] [expr {$x + 170}] [mirror $row [expr {$row_base + $fold_p + $overrun}]]
        } else {
            set x [expr {$x0 + $lane_n}]
            rect m3 [expr {$x - 170}] [mirror $row [expr {$row_base + $fold_n}]] [expr {$x + 170}] [mirror $row [expr {$row_base + $fold_n - $overrun}]]
        }
    }
}
rect m3 [expr {$pin_p_x - 200}] -200 [expr {$fold_p_x + 200}] 200
via3 $fold_p_x 0
pin FOLD_P m3 $pin_p_x 0
pin FOLD_N m4 $fold_n_x 0

# BIAS
# VBN_B and VBP_B run along the first tier of each row, past the coarse element, to the lanes
# of the decoupling bank.
set decap_x [expr {max($right_end(upper), $right_end(lower), -$array_left) + 3000}]
place decap_bank $decap_x [expr {-$decap_height / 2}]
foreach net {VBN_B VBP_B} y [list $bias_n $bias_p] {
    lassign $points(bank_slice,$net) lane
    set x [expr {$decap_x + [lindex $points(decap_bank,$net) 0]}]
    foreach row {upper lower} {
        set yy [mirror $row [expr {$row_base + $y}]]
        rect m4 [expr {$row_left + $lane - 400}] [expr {$yy - 200}] [expr {$x + 200}] [expr {$yy + 200}]
    }
    pin $net m4 $x [mirror upper [expr {$row_base + $y}]]
}

# SUPPLIES
# Each slice's VSS and VDD lanes, and those of the decoupling bank, climb to m5 buses that run
# along the rows to two m4 spines on the left. The array's substrate ring joins the VSS spine on m2.
set vdd_x [expr {$pin_p_x - 3000}]
set vss_x [expr {$vdd_x - 3000}]
set slices {}
for {set j 0} {$j < 16} {incr j} {
    foreach row {upper lower} { lappend slices [list bank_slice $row [expr {$row_left + $j * $slice_width}]] }
}
lappend slices [list coarse_slice lower $row_end] [list decap_bank upper $decap_x] [list decap_bank lower $decap_x]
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
set ring_x [expr {-[lindex $size(unit_array) 0] / 2 + 180}]
rect m2 [expr {$vss_x - 200}] -200 [expr {$ring_x + 180}] 200
via1 $ring_x 0
via2 $vss_x 0
via3 $vss_x 0
centred m3 $vss_x 0 600 600
pin VSS m4 $vss_x 0
pin VDD m4 $vdd_x 0

# PORTS
for {set e 0} {$e < $elements} {incr e} {
    lassign [element $e] row slice
    lassign [point bank_slice $row [slice_x $slice] ARBF] x y
    pin ARBF$e m3 $x $y
}
foreach net {HIT CCK} {
    lassign [point coarse_slice lower $row_end $net] x y
    pin $net m3 $x $y
}

set target [expr {[info exists env(FINE_BANK_GDS)] ? $env(FINE_BANK_GDS) : "build/gds/fine_bank.gds"}]
file mkdir [file dirname $target]
gds write $target
quit -noprompt
