# SIZES
# Transistors of each leaf cell as {name type w l left gate right}, in um as the schematics give
# them. The left and right nets go to the two diffusion strips of a one-finger device.
set leaf(starved_pair) {
    {{MN1S nfet 4.5 0.15 vn1 VCN VSS} {MN1 nfet 1.5 0.15 vn1 IN MID} {MN2 nfet 1.5 0.15 OUT MID vn2}
     {MN2S nfet 4.5 0.15 VSS VCN vn2}}
    {{MP1S pfet 9 0.15 vp1 VCP VDD} {MP1 pfet 3 0.15 vp1 IN MID} {MP2 pfet 3 0.15 OUT MID vp2}
     {MP2S pfet 9 0.15 VDD VCP vp2}}
}
set leaf(ck_driver) {
    {{M1 nfet 0.42 0.15 VSS A x} {M3 nfet 1.26 0.15 Y x VSS}}
    {{M2 pfet 0.84 0.15 VDD A x} {M4 pfet 2.52 0.15 Y x VDD}}
}
set leaf(fold_driver) {
    {{M1 nfet 1.5 0.15 VSS A x} {M3 nfet 6 0.15 Y x VSS}}
    {{M2 pfet 3 0.15 VDD A x} {M4 pfet 12 0.15 Y x VDD}}
}
set leaf(arbiter_core) {
    {{MN2 nfet 2 0.15 drain_p INP tail} {MN1 nfet 2 0.15 tail CK VSS} {MN3 nfet 2 0.15 tail INN drain_n}
     {MN4 nfet 1 0.15 drain_p out_p out_n} {MN5 nfet 1 0.15 out_p out_n drain_n}}
    {{MP9 pfet 0.42 0.15 VDD CK drain_p} {MP6 pfet 0.84 0.15 VDD CK out_n} {MP4 pfet 1 0.15 out_n out_p VDD}
     {MP5 pfet 1 0.15 out_p out_n VDD} {MP7 pfet 0.84 0.15 out_p CK VDD} {MP8 pfet 0.42 0.15 drain_n CK VDD}}
}
set leaf(arbiter_latch) {
    {{MN14 nfet 0.42 0.15 VSS out_n set} {MN12 nfet 0.42 0.15 q_b set VSS} {MN13 nfet 0.42 0.15 VSS Q q_b}
     {MN11 nfet 0.42 0.15 Q q_b VSS} {MN10 nfet 0.42 0.15 VSS reset Q} {MN15 nfet 0.42 0.15 reset out_p VSS}}
    {{MP14 pfet 0.84 0.15 VDD out_n set} {MP12 pfet 1.68 0.15 nor_y set VDD} {MP13 pfet 1.68 0.15 q_b Q nor_y}
     {MP11 pfet 1.68 0.15 Q q_b nor_x} {MP10 pfet 1.68 0.15 nor_x reset VDD} {MP15 pfet 0.84 0.15 reset out_p VDD}}
}
set leaf(decap) {
    {{XDCN1 nfet 10 4 VSS VBN_B VSS} {XDCN2 nfet 10 4 VSS VBN_B VSS} {XDCN3 nfet 10 4 VSS VBN_B VSS}
     {XDCN4 nfet 10 4 VSS VBN_B VSS}}
    {{XDCP1 pfet 10 4 VDD VBP_B VDD} {XDCP2 pfet 10 4 VDD VBP_B VDD} {XDCP3 pfet 10 4 VDD VBP_B VDD}
     {XDCP4 pfet 10 4 VDD VBP_B VDD}}
}

# Unit loads: element i holds 2i half devices, the coarse element its own count.
set unit_w 0.42
set unit_l 0.15
set elements 32
set coarse_halves 6

# Bundle tracks of the first-node nets, and the slice pitch of the element rows.
set track_pitch 900
set slice_gap 140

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
proc via2 {x y} { centred via2 $x $y 280 280 ; centred m2 $x $y 380 280 ; centred m3 $x $y 380 340 }
proc via3 {x y} { centred via3 $x $y 320 320 ; centred m3 $x $y 420 340 ; centred m4 $x $y 340 340 }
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
# One cell for each transistor size, drawn by the kit's generator with its gate contact on the
# side that faces the channel. Returns the cell name; its diffusion and contact boxes are kept.
proc device {type w l side} {
    global shape
    set name ${type}_w[nm $w]_l[nm $l]_$side
    if {[info exists shape($name)]} { return $name }
    load $name
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    dict set params topc [expr {$side eq "top"}]
    dict set params botc [expr {$side eq "bottom"}]
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_01v8_draw $params
    units microns
    set diff [bbox_of [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]]
    set contact [bbox_of polycont]
    set well [expr {$type eq "pfet" ? [bbox_of nwell] : {0 0 0 0}}]
    units default
    set shape($name) [list $diff $contact $well [nm $l]]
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

proc tier {name nrow prow {extra {}}} {
    global shape rail tap_space track_step tracks size
    set legs {}

    # device columns
    set cursor 300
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
    set nets $extra
    set below {}
    foreach item $places {
        lassign $item kind x type w l left gate right
        set half [pad_half [nm $l]]
        set strip [expr {[nm $l] / 2 + 145}]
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
    set p_bottom [expr {$channel_top + 140 + $p_pad}]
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
        lassign $shape($cell) diff contact well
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
    rect nwell 0 [expr {$p_bottom - $p_pad - 200}] $cell_width [expr {$height + 100}]
    set size($name) [list $cell_width $height]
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
    global size tracks rail lane_pitch points
    load $name
    set y_top 0
    set width 0
    set flip 0
    set rails {}
    foreach part $parts {
        lassign $part tier map
        lassign $size($tier) w h
        set width [expr {max($width, $w)}]
        if {$flip} {
            set origin [expr {$y_top - $rail + $h}]
            place $tier 0 $origin v
            set y_top $origin
        } else {
            set origin [expr {$y_top == 0 ? 0 : $y_top - $rail}]
            place $tier 0 $origin
            lappend rails $origin
            set y_top [expr {$origin + $h}]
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
    set rails [lsort -integer -unique $rails]
    foreach y $rails kind [lrange {psd nsd psd nsd psd nsd psd nsd psd nsd} 0 [llength $rails]-1] {
        rail_strip $kind 0 $width $y
        if {$kind eq "nsd"} { rect nwell 0 [expr {$y - 200}] $width [expr {$y + $rail + 200}] }
    }

    # lane items: {net low high {via y kind ...}}
    set items {}
    foreach {net target kind} $stubs {
        if {$target eq "here"} { set target [lindex $found($net) 0 0] }
        if {[string match top* $target]} { set target [expr {$y_top + [string range $target 3 end]}] }
        set ys [list $target]
        set vias [list $target $kind]
        if {[info exists found($net)]} {
            foreach track $found($net) { lappend ys [lindex $track 0] ; lappend vias [lindex $track 0] track }
        }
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
        lappend items [list $supply [lindex $vias 0] [lindex $vias end-1] $vias]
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
    }
    set size($name) [list $width $y_top]
}
