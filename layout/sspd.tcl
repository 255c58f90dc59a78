drc off

# coordinates in um, on Magic's 5 nm grid
proc use_cell {name} { global EDIT; load $name; select top cell; edit; select clear; set EDIT $name }
set DEVN 0
array set DEVCELL {}
set LABELS 1
# make the kit's device cell once for each set of parameters, and place it with its centre at (x, y)
proc dev {gen x y args} {
    global DEVN DEVCELL EDIT
    set here $EDIT
    set key "$gen $args"
    if {![info exists DEVCELL($key)]} {
        incr DEVN
        use_cell _dev$DEVN
        box 0 0 0 0
        magic::gencell sky130::$gen tmp {*}$args
        set DEVCELL($key) [lindex [cellname list children _dev$DEVN] 0]
        use_cell $here
    }
    box position ${x}um ${y}um
    getcell $DEVCELL($key) child 0 0
    select clear
    return $DEVCELL($key)
}
# place a drawn cell with its origin at (x, y)
proc place {cell x y} { box position ${x}um ${y}um; getcell $cell child 0 0; select clear }
proc rect {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
# a contact centred at (x, y): mcon (li-m1), via1 (m1-m2), via2 (m2-m3), via3 (m3-m4)
proc cut {type x y} {
    set h [dict get {mcon 0.115 via1 0.13 via2 0.16 via3 0.16} $type]
    rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# a labelled port on metal; labels only when the cell is drawn as the top
proc pin {layer x1 y1 x2 y2 name} {
    global LABELS
    rect $layer $x1 $y1 $x2 $y2
    if {$LABELS} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $name c $layer; port make }
}

# via1 on a device column, with the m1 surround that the narrow column lacks
proc unit_column_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y
}

proc draw_unit {} {
    set width 20.6
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8

    # tail rows on the vss rail, vss in the even columns and src in the odd ones
    # row 3 and the pair sit on the ring below them without their own bottom ring contacts,
    # because two offset rows of licons on one ring break the licon spacing
    dev $nfet 10.3 4.0 w 4 l 4 nf 4 guard 1
    dev $nfet 10.3 9.57 w 4 l 4 nf 4 guard 1
    dev $nfet 8.155 15.14 w 4 l 4 nf 3 guard 1 gbc 0
    set columns {1.72 6.01 10.3 14.59 18.88}

    # pair as two w=6 fingers on a shared source, a on the left below the ga pad
    dev $nlvt 2.6 21.71 w 6 l 0.5 nf 2 guard 1 gbc 0

    # steering switches on the a straps, out side in the left column
    set switch_n 21.21
    set switch_p 26.0
    dev $nlvt 15.3 $switch_n w 1 l 0.15 nf 1 guard 1
    dev $nlvt 18.3 $switch_n w 1 l 0.15 nf 1 guard 1
    dev $pfet 15.3 $switch_p w 1 l 0.15 nf 1 guard 1
    dev $pfet 17.7 $switch_p w 1 l 0.15 nf 1 guard 1

    # loads beside the pair, a on the left and vdd shared in the middle
    dev $pfet 7.8 24.2 w 8 l 2 nf 2 guard 1

    # one n-well for the two switch pfets
    rect nwell 15.3 24.405 17.7 27.595

    # vss rail and the bottom ring
    pin metal2 0 0.7 $width 1.7 vss
    rect metal1 1.065 1.03 19.61 1.4
    for {set x 1.6} {$x < 19.2} {set x [expr {$x + 1.0}]} {
        cut mcon $x 1.215
        cut via1 [expr {$x + 0.5}] 1.215
    }

    # vss down the right ring sides, src up the left ones
    rect metal1 19.29 1.03 19.61 14.3
    for {set y 2.0} {$y < 12.2} {set y [expr {$y + 0.8}]} {
        cut mcon 19.45 $y
    }
    rect metal1 1.0 4.84 1.3 19.37

    # tail straps
    foreach {y sources} {4.0 {0 2 4} 9.57 {0 2 4} 15.14 {0 2}} {
        set low [expr {$y - 1.0}]
        set high [expr {$y + 1.0}]
        rect metal2 1.56 [expr {$low - 0.16}] 19.61 [expr {$low + 0.16}]
        rect metal2 0.99 [expr {$high - 0.16}] 14.75 [expr {$high + 0.16}]
        cut via1 19.45 $low
        cut via1 1.15 $high
        foreach column $sources {
            unit_column_via [lindex $columns $column] $low
        }
        foreach column {1 3} {
            unit_column_via [lindex $columns $column] $high
        }
    }

    # tail gates
    set fingers {3.865 8.155 12.445 16.735}
    pin metal2 0 6.11 $width 6.51 nbase
    rect metal1 1.885 6.16 18.715 6.46
    pin metal2 0 11.68 $width 12.08 nbit2
    rect metal1 1.885 11.73 18.715 12.03
    foreach x $fingers {
        cut via1 $x 6.31
        cut via1 $x 11.88
    }
    pin metal2 0 12.63 $width 13.03 nbit1
    rect metal1 1.885 12.68 10.135 12.98
    cut via1 3.865 12.83
    cut via1 8.155 12.83
    pin metal2 0 17.25 $width 17.65 nbit0
    rect metal1 10.465 17.3 14.425 17.6
    cut via1 12.445 17.45

    # pair source, drains and a strap
    rect metal2 0.99 19.05 2.76 19.37
    cut via1 1.15 19.21
    unit_column_via 2.6 19.21
    pin metal2 0 20.01 $width 20.41 dump
    unit_column_via 3.39 20.21
    rect metal2 1.65 21.05 18.24 21.37
    cut via1 13.3 21.21
    foreach x {1.81 5.51 15.08 18.08} { unit_column_via $x 21.21 }

    # dump shields below pulse, between the two and above pulseb
    # a and out must see pulse and pulseb equally, because any difference is a fixed charge
    # into out every cycle. The lower shield also screens the long a strap from pulse.
    # The middle one removes the pulse to pulseb load, which counts twice as they switch
    # in opposite directions. It is as thin as its via1 pad allows.
    rect metal2 1.0 21.99 19.76 22.31
    cut via1 19.6 22.15
    rect metal2 1.0 22.99 19.76 23.25
    cut via1 19.6 23.12
    rect metal2 1.0 23.93 19.76 24.25
    cut via1 19.6 24.09

    # pair gates to their pads
    # ga and gb leave from the top gate contacts with a vss line between them,
    # to keep the samp and dum coupling low and both clear of pulse and pulseb
    rect metal1 1.0 24.87 2.435 25.17
    rect metal1 1.0 24.87 1.3 30.05
    rect metal1 2.85 24.87 3.15 26.05
    rect metal1 1.85 25.75 3.15 26.05
    rect metal1 1.85 25.75 2.15 30.05
    rect metal1 1.44 25.32 1.71 29.3
    rect locali 1.155 25.38 1.69 25.61
    cut mcon 1.575 25.495

    # switch gates
    pin metal2 0 22.45 $width 22.85 pulse
    pin metal2 0 23.39 $width 23.79 pulseb
    rect metal1 15.155 21.87 15.445 22.81
    cut via1 15.3 22.65
    rect metal1 15.155 23.43 15.445 25.295
    cut via1 15.3 23.59
    rect metal1 18.155 21.87 18.445 23.75
    cut via1 18.3 23.59
    rect metal1 17.555 22.49 17.845 25.295
    cut via1 17.7 22.65

    # unused switch gate contacts, grown to the m1 minimum area
    foreach x {15.3 18.3} { rect metal1 [expr {$x - 0.145}] 20.25 [expr {$x + 0.145}] 20.55 }
    foreach x {15.3 17.7} { rect metal1 [expr {$x - 0.145}] 26.705 [expr {$x + 0.145}] 27.0 }

    # switch outputs
    # out runs up between the pulseb and pulse gate risers, nearer the shorter pulseb one
    rect metal1 15.405 21.06 16.4 21.36
    rect metal1 15.405 25.85 16.4 26.15
    rect metal1 16.1 21.06 16.4 30.05
    rect metal1 16.1 29.4 16.95 30.05
    rect metal1 18.405 21.06 19.75 21.36
    rect metal1 17.805 25.85 19.75 26.15
    rect metal1 19.45 20.05 19.75 26.16
    cut via1 19.6 20.21
    cut via1 19.6 25.0

    # a up to the switch pfets, dump from the loads over to the switch side
    rect metal1 13.15 21.05 13.45 26.16
    rect metal2 13.15 25.84 17.64 26.16
    cut via1 13.3 26.0
    foreach x {15.08 17.48} { unit_column_via $x 26.0 }
    rect metal2 9.93 24.84 19.75 25.16
    unit_column_via 10.09 25.0

    # switch rings, tied by li to the tail ring below
    rect locali 14.3 17.9 14.6 19.95
    rect locali 16.1 19.84 17.5 20.01

    # vdd rail, load sources and n-well ties
    pin metal2 0 27.2 $width 28.1 vdd
    rect metal1 7.67 27.29 7.93 28.01
    cut via1 7.8 27.45
    cut via1 7.8 27.85
    foreach x {4.94 10.66} {
        rect metal1 [expr {$x - 0.165}] 27.2 [expr {$x + 0.165}] 28.1
        cut mcon $x 27.4
        cut mcon $x 27.9
        cut via1 $x 27.65
    }
    foreach x {15.3 17.7} {
        rect metal1 [expr {$x - 0.45}] 27.17 [expr {$x + 0.45}] 27.66
        cut mcon [expr {$x - 0.3}] 27.33
        cut via1 [expr {$x + 0.3}] 27.5
    }

    # load gates
    pin metal2 0 28.355 $width 28.755 pbias
    rect metal1 5.675 28.405 9.925 28.705
    foreach x {6.655 8.945} { cut via1 $x 28.555 }

    # pads for the sampler above
    foreach {x name} {1.15 ga 2.0 gb 16.8 out} {
        cut via1 $x 29.725
        pin metal2 [expr {$x - 0.325}] 29.4 [expr {$x + 0.325}] 30.05 $name
    }
}

proc draw_pump_end {} {
    set width 7.0

    # buses carried through at the unit heights
    foreach {y1 y2} {0.7 1.7  6.11 6.51  11.68 12.08  12.63 13.03  17.25 17.65
                      20.01 20.41  22.45 22.85  23.39 23.79  27.2 28.1  28.355 28.755} {
        rect metal2 0 $y1 $width $y2
    }

    # tail dummy level with row 1, every terminal strapped to its ring in li
    set x 3.5
    dev sky130_fd_pr__nfet_01v8 $x 4.0 w 4 l 4 nf 1 guard 1
    rect locali 0.7 3.0 [expr {$x - 2.06}] 5.0
    rect locali [expr {$x + 2.06}] 3.0 6.3 5.0
    rect locali [expr {$x - 0.5}] 1.13 [expr {$x + 0.5}] 1.81
    rect locali [expr {$x - 0.5}] 6.19 [expr {$x + 0.5}] 6.87

    # pair dummy, level with the pair
    dev sky130_fd_pr__nfet_01v8_lvt $x 21.71 w 6 l 0.5 nf 1 guard 1
    rect locali [expr {$x - 1.05}] 20.71 [expr {$x - 0.31}] 22.71
    rect locali [expr {$x + 0.31}] 20.71 [expr {$x + 1.05}] 22.71
    rect locali [expr {$x - 0.25}] 24.9 [expr {$x + 0.25}] 25.58

    # rings to the vss rail
    rect metal1 0.7 1.03 6.3 1.4
    foreach x {1.2 2.2 4.8 5.8} { cut mcon $x 1.215 }
    foreach x {1.7 3.5 5.3} { cut via1 $x 1.215 }
    rect metal1 2.85 1.03 3.15 18.16
    cut mcon 3.0 17.925
}

# via1 with its m1 and m2 landing stretched along the wire (h or v)
proc clamp_via {x y dir} {
    cut via1 $x $y
    if {$dir eq "h"} {set dx 0.16; set dy 0.13} else {set dx 0.13; set dy 0.16}
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# ring tap: mcon and via1 from a ring bar on li up to a rail on metal2
proc clamp_tap {x y} {
    cut mcon $x $y
    clamp_via $x $y h
}

proc draw_clamp {} {
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # Every finger is drawn at the schematic width, because the models are binned
    # by finger width and the tails are mirrored from w=2 diodes in the bias part.
    # Like devices sit at a pitch that overlaps their guard rings exactly.
    set width 35.2
    set right [expr {$width - 0.7}]
    set pitch 5.43

    # n tail: three rows of six w=2 fingers on shared rings
    set xt 14.35
    set rows {2.54 5.80 9.06}

    # n-pair loads and p pair in one row, all gates at the bottom
    set yp 20.26
    set xnl1 3.68
    set xnl2 [expr {$xnl1 + $pitch}]
    set xp2 [expr {$xnl2 + $pitch}]
    set xp1 [expr {$xp2 + $pitch}]

    # n pair beside the p pair with the p-pair loads on top, sharing one ring
    set xn1 26.145
    set xn2 [expr {$xn1 + $pitch}]
    set yn 16.18
    set yl 23.44

    # p tail under the vdd rail, its well abutting the row below
    set xpt 14.405
    set ypt 31.1

    foreach y $rows {
        dev $nfet $xt $y w 2 l 4 nf 6 guard 1 topc 1 botc 0
    }
    foreach x [list $xnl1 $xnl2 $xp2 $xp1] {
        dev $plvt $x $yp w 16 l 4 nf 1 guard 1 topc 0 botc 1
    }
    foreach x [list $xn1 $xn2] {
        dev $nlvt $x $yn w 8 l 4 nf 1 guard 1 topc 0 botc 1
        dev $nfet $x $yl w 4 l 4 nf 1 guard 1 topc 1 botc 0
    }
    dev $pfet $xpt $ypt w 2 l 4 nf 6 guard 1 topc 1 botc 0

    # supply rails
    pin metal2 0.7 0.7 $right 1.6 vss
    pin metal2 0.7 32.12 $right 33.02 vdd

    # xnt rings to vss under the rail
    foreach k {-2.5 -0.5 1.5} {
        clamp_tap [expr {$xt + $k * 4.29}] 0.91
    }

    # xnt: sources down to vss, drains up to the ns bar, gates bridged per row
    foreach y $rows {
        foreach k {-3 -2 -1 0 1 2 3} {
            clamp_via [expr {$xt + $k * 4.29}] [expr {$y - 0.155}] v
        }
        rect metal1 [expr {$xt - 12.705}] [expr {$y + 1.005}] [expr {$xt + 12.705}] [expr {$y + 1.235}]
        clamp_via [expr {$xt + 2.145}] [expr {$y + 1.12}] h
    }
    set top [lindex $rows end]
    set bottom [lindex $rows 0]
    foreach k {-3 -1 1 3} {
        set x [expr {$xt + $k * 4.29}]
        rect metal2 [expr {$x - 0.13}] 1.6 [expr {$x + 0.13}] [expr {$top - 0.155}]
    }
    set yns 10.55
    foreach k {-2 0 2} {
        set x [expr {$xt + $k * 4.29}]
        rect metal2 [expr {$x - 0.13}] [expr {$bottom - 0.155}] [expr {$x + 0.13}] [expr {$yns + 0.3}]
    }

    # nbias: xnt gates
    set x [expr {$xt + 2.145}]
    rect metal2 [expr {$x - 0.13}] [expr {$bottom + 1.12}] [expr {$x + 0.13}] [expr {$top + 1.12}]
    set y [expr {[lindex $rows 1] + 1.12}]
    pin metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] nbias

    # ns: bar over the top xnt ring, over to the n-pair sources
    set xmid [expr {$xn1 + 2.715}]
    rect metal2 [expr {$xt - 8.71}] $yns [expr {$xmid + 0.15}] [expr {$yns + 0.3}]
    set y 13.0
    rect metal2 [expr {$xmid - 0.15}] $yns [expr {$xmid + 0.15}] $y
    clamp_via [expr {$xn1 + 2.145}] $y v
    clamp_via [expr {$xn2 - 2.145}] $y v
    rect metal2 [expr {$xn1 + 2.015}] [expr {$y - 0.15}] [expr {$xn2 - 2.015}] [expr {$y + 0.15}]

    # The p-pair load sources reach vss on a metal1 strap down the shared ring
    # between the pairs, which runs under the ns wiring on metal2.
    rect metal1 [expr {$xn1 + 2.03}] [expr {$yl - 0.15}] [expr {$xn2 - 2.03}] [expr {$yl + 0.15}]
    rect metal1 [expr {$xmid - 0.13}] 0.99 [expr {$xmid + 0.13}] [expr {$yl + 0.15}]
    clamp_via $xmid 1.15 v
    foreach y {14.6 18.3 22.0} {
        cut mcon $xmid $y
    }

    # vdd: load sources up to the rail, past the ps bar
    set y 28.25
    clamp_via [expr {$xnl1 + 2.145}] $y v
    clamp_via [expr {$xnl2 - 2.145}] $y v
    rect metal2 [expr {$xnl1 + 2.015}] [expr {$y - 0.16}] [expr {$xnl2 - 2.015}] 32.12
    set x [expr {$xnl1 + 2.145}]
    rect locali [expr {$x - 0.085}] 28.4 [expr {$x + 0.085}] 28.9

    # vdd: xpt sources and ring
    foreach k {-3 -1 1 3} {
        set x [expr {$xpt + $k * 4.29}]
        clamp_via $x [expr {$ypt + 0.5}] v
        rect metal2 [expr {$x - 0.13}] [expr {$ypt + 0.5}] [expr {$x + 0.13}] 32.12
    }
    foreach k {-2.5 -0.5 1.5 2.5} {
        clamp_tap [expr {$xpt + $k * 4.29}] [expr {$ypt + 1.655}]
    }

    # ps: xpt drains down and p-pair sources up to one bar over the load ring
    set y1 28.7
    set y2 28.98
    rect metal1 [expr {$xpt - 8.71}] $y1 [expr {$xpt + 8.71}] $y2
    foreach k {-2 0 2} {
        set x [expr {$xpt + $k * 4.29}]
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {$ypt - 1.0}]
    }
    foreach x [list [expr {$xp2 + 2.145}] [expr {$xp1 - 2.145}]] {
        rect metal1 [expr {$x - 0.115}] [expr {$yp + 8.0}] [expr {$x + 0.115}] $y2
    }

    # pbias: xpt gates
    set y [expr {$ypt + 1.025}]
    rect metal1 [expr {$xpt - 12.705}] $y 29.9 [expr {$y + 0.23}]
    rect metal1 29.64 30.8 29.9 [expr {$y + 0.23}]
    clamp_via 29.77 31.0 v
    pin metal2 29.47 30.7 30.07 31.3 pbias

    # nd: load gates and xnl1 drain, over to the xn1 drain
    set y1 [expr {$yp - 8.255}]
    set y2 [expr {$yp - 8.025}]
    rect metal1 [expr {$xnl1 - 2.26}] $y1 [expr {$xnl2 + 1.98}] $y2
    rect metal1 [expr {$xnl1 - 2.26}] $y1 [expr {$xnl1 - 1.98}] [expr {$yp - 7.82}]
    set y 16.34
    clamp_via [expr {$xnl1 - 2.145}] $y v
    clamp_via [expr {$xn1 - 2.145}] $y v
    rect metal2 [expr {$xnl1 - 2.145}] [expr {$y - 0.15}] [expr {$xn1 - 2.145}] [expr {$y + 0.15}]

    # out: xnl2 and xp2 drains, xp2 gate
    rect metal1 [expr {$xnl2 + 2.03}] 19.85 [expr {$xp2 - 2.03}] 20.15
    rect metal1 [expr {$xp2 - 2.26}] $y1 [expr {$xp2 - 1.98}] [expr {$yp - 7.82}]

    # out: xn2 gate and drain strapped to the xpl2 drain, then the port
    set x [expr {$xn2 + 2.145}]
    rect metal1 [expr {$xn2 + 1.98}] [expr {$yn - 4.235}] [expr {$x + 0.115}] [expr {$yn - 3.845}]
    rect metal1 [expr {$x - 0.115}] [expr {$yn - 4.235}] [expr {$x + 0.115}] [expr {$yl + 1.845}]
    set y 18.34
    clamp_via [expr {$xp2 - 2.145}] $y v
    clamp_via $x $y v
    rect metal2 [expr {$xp2 - 2.145}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    pin metal2 25.8 [expr {$y - 0.3}] 26.4 [expr {$y + 0.3}] out

    # in: xp1 and xn1 gates on one bar along the row bottom
    rect metal1 [expr {$xp1 - 1.98}] [expr {$yp - 8.255}] [expr {$xn1 + 1.98}] [expr {$yn - 4.005}]
    clamp_via 23.1 12.09 h
    pin metal2 22.8 11.79 23.4 12.39 in

    # pd: xp1 drain over to the diode-connected xpl1, gates of both loads
    rect metal1 [expr {$xp1 + 2.03}] 22.85 [expr {$xn1 - 2.03}] 23.15
    rect metal1 [expr {$xn1 - 1.98}] [expr {$yl + 2.005}] [expr {$xn2 + 1.98}] [expr {$yl + 2.235}]
    rect metal1 [expr {$xn1 - 2.26}] [expr {$yl + 1.845}] [expr {$xn1 - 1.98}] [expr {$yl + 2.235}]
}

proc draw_hold {} {
    set width 44.12
    set right [expr {$width - 0.7}]

    # MOS capacitors under the MIM, three rows of four fingers sharing guard rings
    set xm 22.06
    set rows {7.04 18.3 29.56}
    foreach y $rows {
        dev sky130_fd_pr__nfet_01v8_lvt $xm $y w 10 l 10 nf 4 guard 1 topc 1 botc 0
    }

    # MIM above them, 2 x 2 squares
    set xc 19.16
    set yc 18.3
    dev sky130_fd_pr__cap_mim_m3_1 $xc $yc w 16 l 16 nx 2 ny 2 bconnect 0

    # vss rail and bottom ring ties
    pin metal2 0.7 0.7 $right 1.6 vss
    set yr [expr {[lindex $rows 0] - 5.63}]
    rect metal1 [expr {$xm - 20.8}] [expr {$yr - 0.13}] [expr {$xm + 21.35}] [expr {$yr + 0.13}]
    foreach dx {-20.58 -10.29 0 10.29 20.58} {
        set x [expr {$xm + $dx}]
        cut mcon $x $yr
        cut via1 [expr {$x + 0.6}] $yr
        rect metal1 [expr {$x + 0.44}] [expr {$yr - 0.13}] [expr {$x + 0.76}] [expr {$yr + 0.13}]
    }

    # drains and sources to the ring below each row, gates joined per row
    foreach y $rows {
        foreach dx {-20.58 -10.29 0 10.29 20.58} {
            set x [expr {$xm + $dx}]
            rect locali [expr {$x - 0.085}] [expr {$y - 5.6}] [expr {$x + 0.085}] [expr {$y - 5.1}]
        }
        rect metal1 [expr {$xm - 20.415}] [expr {$y + 5.005}] [expr {$xm + 20.415}] [expr {$y + 5.235}]
    }

    # one bottom plate, tied down to the vss rail along its lower edge
    rect metal3 0.7 0.7 [expr {$xc + 18.46}] [expr {$yc + 17.0}]
    for {set x 2.0} {$x < $xc + 18.0} {set x [expr {$x + 2.0}]} {
        cut via2 $x 1.15
    }

    # Top plates are joined through the gap at mid height, where the generator
    # leaves the bottom plate's m4 strips open, and are carried out on an m3
    # island right of the plate.
    set xi [expr {$xc + 19.16}]
    rect metal4 [expr {$xc - 10.52}] [expr {$yc - 0.3}] [expr {$xi + 0.3}] [expr {$yc + 0.3}]
    rect metal3 [expr {$xi - 0.3}] [expr {$yc - 0.6}] [expr {$xi + 0.9}] [expr {$yc + 0.6}]
    cut via3 $xi [expr {$yc - 0.1}]
    cut via2 [expr {$xi + 0.6}] [expr {$yc - 0.1}]

    # dump: island and gate rows to the pad at the top edge
    # The pads sit in the column right of the island, which carries no m3 or m4,
    # so that the top can reach dump from above and vss from below.
    set xd 41.3
    rect metal2 [expr {$xi + 0.4}] [expr {$yc - 0.3}] [expr {$xd + 0.3}] [expr {$yc + 0.1}]
    rect metal2 [expr {$xd - 0.3}] [expr {[lindex $rows 0] + 4.9}] [expr {$xd + 0.3}] 35.3
    foreach y $rows {
        cut via1 $xd [expr {$y + 5.12}]
        rect metal1 [expr {$xd - 0.16}] [expr {$y + 4.99}] [expr {$xd + 0.16}] [expr {$y + 5.25}]
    }
    pin metal2 [expr {$xd - 0.3}] 34.7 [expr {$xd + 0.3}] 35.3 dump
}

namespace eval timing {
    # nfet diffusion bottom and pfet diffusion top, shared by the whole row
    variable nbottom 2.7
    variable ptop 10.0
    # metal1 rail edges facing the devices
    variable vssrail 2.25
    variable vddrail 10.45
}

# channel track k on metal2, 0.6 um pitch
proc timing::track {k} { expr {4.8 + 0.6*$k} }

proc timing::column {x y1 y2} { rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }

proc timing::landing {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y
}

proc timing::via {x k} { landing $x [track $k] }

proc timing::wire {k x1 x2} {
    set y [track $k]
    rect metal2 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
}

proc timing::pad {x k name} {
    set y [track $k]
    pin metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] $name
}

# the generated cells are centred on their poly, so shift them to line up the diffusion edges
proc timing::nmos {x w l {nf 1}} {
    variable nbottom
    ::dev sky130_fd_pr__nfet_01v8 $x [expr {$nbottom + $w/2.0 + 0.155}] w $w l $l nf $nf guard 0 topc 1 botc 0
}

proc timing::pmos {x w l} {
    variable ptop
    ::dev sky130_fd_pr__pfet_01v8 $x [expr {$ptop - $w/2.0 - 0.18}] w $w l $l nf 1 guard 0 topc 0 botc 1
}

proc timing::strap {x wn wp} {
    variable nbottom
    variable ptop
    rect metal1 [expr {$x - 0.145}] [expr {$nbottom + $wn + 0.16}] [expr {$x + 0.145}] [expr {$ptop - $wp - 0.205}]
}

proc timing::inverter {x {l 0.15} {wn 0.42} {wp 0.84}} {
    variable nbottom
    variable ptop
    variable vssrail
    variable vddrail
    nmos $x $wn $l
    pmos $x $wp $l
    set side [expr {$l/2.0 + 0.145}]
    set out [expr {$x + max(0.145, $l/2.0 - 0.02) + 0.27}]
    column [expr {$x - $side}] $vssrail $nbottom
    column [expr {$x - $side}] $ptop $vddrail
    strap $x $wn $wp
    column $out $nbottom $ptop
    return $out
}

# parallel nfets share the middle source, the series pfets share the middle diffusion
proc timing::nor2 {xa k} {
    variable nbottom
    variable ptop
    variable vssrail
    variable vddrail
    set xb [expr {$xa + 1.0}]
    foreach x [list $xa $xb] {
        nmos $x 0.42 0.15
        pmos $x 1.68 0.15
        strap $x 0.42 1.68
    }
    column [expr {$xa - 0.415}] $nbottom $ptop
    rect metal1 [expr {$xa + 0.105}] $vssrail [expr {$xb - 0.105}] [expr {$nbottom + 0.42}]
    column [expr {$xb + 0.415}] $nbottom [expr {[track $k] + 0.2}]
    rect metal1 [expr {$xa + 0.105}] [expr {$ptop - 1.68}] [expr {$xb - 0.105}] $ptop
    column [expr {$xb + 0.22}] $ptop $vddrail
    list [expr {$xa - 0.415}] [expr {$xb + 0.415}]
}

proc timing::nand2 {xa k} {
    variable nbottom
    variable ptop
    variable vssrail
    variable vddrail
    set xb [expr {$xa + 1.0}]
    foreach x [list $xa $xb] {
        nmos $x 0.84 0.15
        pmos $x 0.84 0.15
        strap $x 0.84 0.84
    }
    column [expr {$xa - 0.415}] $nbottom $ptop
    rect metal1 [expr {$xa + 0.105}] $nbottom [expr {$xb - 0.105}] [expr {$nbottom + 0.84}]
    column [expr {$xb + 0.22}] $vssrail $nbottom
    rect metal1 [expr {$xa + 0.105}] [expr {$ptop - 0.84}] [expr {$xb - 0.105}] $vddrail
    column [expr {$xb + 0.415}] [expr {[track $k] - 0.2}] $ptop
    list [expr {$xa - 0.415}] [expr {$xb + 0.415}]
}

# drawn mirrored, with c at the vss end and a beside the output column, so that the output falls on the pulseb drop
# the pfet output between c and b goes over the pfets on metal2 to the output column
proc timing::nand3 {xc} {
    variable nbottom
    variable ptop
    variable vssrail
    variable vddrail
    set wn 3.78
    set wp 2.52
    set xb [expr {$xc + 1.0}]
    set xa [expr {$xc + 2.0}]
    set out [expr {$xa + 0.415}]
    set top [expr {$nbottom + $wn}]
    set bottom [expr {$ptop - $wp}]
    # the two gate contact pads end up 0.075 um apart at these widths, so the poly between them is filled
    foreach x [list $xc $xb $xa] {
        nmos $x $wn 0.15
        pmos $x $wp 0.15
        strap $x $wn $wp
        rect poly [expr {$x - 0.165}] [expr {$top + 0.43}] [expr {$x + 0.165}] [expr {$bottom - 0.475}]
    }

    column [expr {$xc - 0.22}] $vssrail $nbottom
    rect metal1 [expr {$xc + 0.105}] $nbottom [expr {$xb - 0.105}] $top
    rect metal1 [expr {$xb + 0.105}] $nbottom [expr {$xa - 0.105}] $top
    column $out $nbottom $ptop
    column [expr {$xc - 0.22}] $ptop $vddrail
    rect metal1 [expr {$xc + 0.105}] $bottom [expr {$xb - 0.105}] $ptop
    rect metal1 [expr {$xb + 0.105}] $bottom [expr {$xa - 0.105}] $vddrail

    set y 8.9
    landing [expr {$xc + 0.5}] $y
    landing $out $y
    rect metal2 [expr {$xc + 0.3}] [expr {$y - 0.15}] [expr {$out + 0.2}] [expr {$y + 0.15}]
    return $out
}

# tap strip with its li, metal1 and via1 rail, broken where a signal crosses on metal1
proc timing::rail {tap y x1 x2 gaps} {
    rect [dict get {psc psd nsc nsd} $tap] [expr {$x1 + 0.25}] [expr {$y - 0.25}] [expr {$x2 - 0.25}] [expr {$y + 0.25}]
    rect $tap [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    set start $x1
    foreach gap [concat $gaps [expr {$x2 + 0.3}]] {
        set end [expr {$gap - 0.3}]
        rect metal1 [expr {$start + 0.1}] [expr {$y - 0.25}] [expr {$end - 0.1}] [expr {$y + 0.25}]
        set from [expr {max($start + 0.15, $x1 + 0.4)}]
        set to [expr {min($end - 0.15, $x2 - 0.4)}]
        rect mcon $from [expr {$y - 0.085}] $to [expr {$y + 0.085}]
        rect via1 $from [expr {$y - 0.13}] $to [expr {$y + 0.13}]
        set start [expr {$gap + 0.3}]
    }
}

proc draw_timing {} {
    set left 0.7
    set right 43.3

    # timer mirror, kept at the far end from the sampler
    timing::nmos 2.4 1 1
    timing::nmos 6.2 1 1 4
    timing::column 1.755 2.25 2.7
    foreach x {3.62 6.2 8.78} { timing::column $x 2.25 2.7 }
    rect metal1 1.92 3.86 8.615 4.09
    rect metal1 2.93 3.7 3.16 3.86
    foreach x {4.91 7.49} {
        timing::landing $x 3.2
        rect metal2 [expr {$x - 0.15}] 3.0 [expr {$x + 0.15}] [expr {[timing::track 1] + 0.15}]
    }

    # bias pfet and reset switch
    timing::pmos 4.0 2 4
    timing::column 1.855 10.0 10.45
    timing::column 6.235 3.86 10.0
    rect metal1 3.855 4.6 4.145 7.795
    timing::via 4.0 3
    timing::pmos 7.2 1 0.15
    timing::column 6.98 10.0 10.45
    rect metal1 7.055 [expr {[timing::track 2] - 0.2}] 7.345 8.795
    timing::column 7.6 [expr {[timing::track 1] - 0.2}] 10.0
    timing::via 7.2 2
    timing::via 7.6 1

    # timing capacitor over the mirror, bottom plate on vss
    dev sky130_fd_pr__cap_mim_m3_1 4.68 2.65 w 3.5 l 3.5
    cut via2 6.3 1.8
    cut via2 6.3 2.2

    # the top plate comes out above the capacitor because other metal3 must stay 1.34 um from it
    rect metal4 3.0 4.0 3.6 6.6
    rect metal3 3.0 6.0 3.6 6.6
    cut via3 3.3 6.3
    cut via2 3.3 6.3
    rect metal2 3.05 [expr {[timing::track 1] - 0.15}] 3.55 6.55

    # pulse chain
    set tdone [timing::inverter 9.8]
    set trun [timing::inverter 11.0]
    timing::via 9.8 1
    timing::via $tdone 0
    timing::via 11.0 0

    # the nand3 drives the two pulse drivers alone; pulse is one inverter from it and pulseb two, through a
    # small middle inverter, so that both bus edges are as sharp and close as the drivers make them
    # outputs drop under the vss rail to the bottom edge
    set pn [timing::nand3 14.8]
    set pulse [timing::inverter 18.1 0.15 1.26 2.52]
    set pm [timing::inverter 19.5]
    set pulseb [timing::inverter 20.7 0.15 1.26 2.52]
    timing::via $pn 0
    timing::via 18.1 0
    timing::via 19.5 0
    timing::via $pm 3
    timing::via 20.7 3
    foreach x [list $pulseb $pulse] {
        timing::column $x 0.8 2.7
        timing::landing $x 1.0
    }
    pin metal2 [expr {$pulseb - 0.3}] 0.7 [expr {$pulseb + 0.3}] 1.3 pulseb
    pin metal2 [expr {$pulse - 0.3}] 0.7 [expr {$pulse + 0.3}] 1.3 pulse

    # nand3 inputs land on the gate straps between the rows, where no track runs
    # enable comes in on metal1 from the left and trun over the pfets, because the two would cross on metal2
    set gate 6.95
    timing::landing 14.0 [timing::track 1]
    rect metal1 13.885 [expr {[timing::track 1] - 0.16}] 14.115 [expr {$gate + 0.15}]
    rect metal1 13.885 [expr {$gate - 0.15}] 14.8 [expr {$gate + 0.15}]
    set over 7.9
    timing::landing $trun $over
    timing::landing 15.8 $gate
    rect metal2 [expr {$trun - 0.2}] [expr {$over - 0.15}] 15.95 [expr {$over + 0.15}]
    rect metal2 15.65 [expr {$gate - 0.2}] 15.95 $over
    timing::landing 16.8 $gate
    rect metal2 16.65 [expr {[timing::track 2] - 0.15}] 16.95 [expr {$gate + 0.2}]

    # the wide pfet wells reach below the shared well, so the notch between them is filled
    rect nwell 14.255 6.98 21.245 7.4

    # enable gating
    lassign [timing::nor2 22.1 4] enable1 enable2
    set ssenb [timing::inverter 24.3]
    timing::via 22.1 0
    timing::pad 23.1 3 hlp_act
    timing::via 23.1 3
    foreach x [list $enable1 $enable2] { timing::via $x 4 }
    timing::via $enable1 1
    timing::pad 24.3 1 ss_en
    timing::via 24.3 1
    timing::via $ssenb 0

    # slow delay to the pulse start
    set start [timing::inverter 26.2 1.5]
    set d3 [timing::inverter 28.7 1.5]
    timing::via 26.2 0
    timing::via $start 2
    timing::via 28.7 2
    timing::via $d3 0

    # reference buffer and delay
    set refb [timing::inverter 30.6]
    set refd [timing::inverter 31.8]
    set d1 [timing::inverter 33]
    set late [timing::inverter 34.2]
    timing::pad 30.6 1 ref
    timing::via 30.6 1
    timing::via $refb 0
    timing::via 31.8 0
    timing::via $refd 3
    timing::via 33 3
    timing::via $d1 0
    timing::via 34.2 0
    timing::via $late 2

    # sampler clocks, drivers next to their pins
    lassign [timing::nor2 35.5 0] trk1 trk2
    set trkb [timing::inverter 37.7]
    lassign [timing::nand2 39 4] xferb1 xferb2
    set xfer [timing::inverter 41.2]
    timing::via 35.5 3
    timing::via 36.5 2
    foreach x [list $trk1 $trk2 37.7] { timing::via $x 0 }
    timing::via $trkb 1
    timing::via 39 3
    timing::via 40 2
    foreach x [list $xferb1 $xferb2 41.2] { timing::via $x 4 }
    timing::via $xfer 2
    timing::pad 40.0 0 trk
    timing::pad 41.0 1 trkb
    timing::pad 42.0 4 xferb
    timing::pad 43.0 2 xfer

    # bias input clear of the capacitor plate
    timing::pad 9.0 3 pbc

    # channel tracks
    timing::wire 0 $tdone 11.0
    timing::wire 0 $pn 19.5
    timing::wire 0 22.1 $ssenb
    timing::wire 0 26.2 $d3
    timing::wire 0 $refb 31.8
    timing::wire 0 $d1 34.2
    timing::wire 0 $trk1 40.0
    timing::wire 1 3.3 9.8
    timing::wire 1 14.0 $enable1
    timing::wire 1 $trkb 41.0
    timing::wire 2 7.2 $start
    timing::wire 2 28.7 40
    timing::wire 2 $xfer 43.0
    timing::wire 3 4.0 9.0
    timing::wire 3 $pm 20.7
    timing::wire 3 $refd 39
    timing::wire 4 $enable1 $enable2
    timing::wire 4 $xferb1 42.0

    # supply rails and body ties
    pin metal2 $left 1.6 $right 2.4 vss
    pin metal2 $left 10.3 $right 11.1 vdd
    timing::rail psc 2.0 $left $right [list $pulse $pulseb]
    timing::rail nsc 10.7 $left $right {}
    rect nwell $left 7.4 $right 11.2
}

# via1 with its own landing on metal1 and metal2
proc bias_via {x y} {
    rect metal1 [expr {$x-0.215}] [expr {$y-0.185}] [expr {$x+0.215}] [expr {$y+0.185}]
    rect metal2 [expr {$x-0.215}] [expr {$y-0.185}] [expr {$x+0.215}] [expr {$y+0.185}]
    cut via1 $x $y
}

# mcon on a tap ring, optionally stacked with via1 up to a metal2 rail
proc bias_tap {x y {up 0}} {
    cut mcon $x $y
    if {$up} {
        bias_via $x $y
    } else {
        rect metal1 [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    }
}

# one code bit: inverter xc, series switch xs and clamp switch xsz
proc bias_bit {bit x0 y0 ytop yring track_ibias track_nbit} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set yp [expr {$y0+3.1}]

    # three nfets with abutting rings, inverter pfet above
    dev $nfet $x0 $y0 w 0.42 l 0.15 nf 1 guard 1
    dev $nfet [expr {$x0+1.75}] $y0 w 0.42 l 0.15 nf 1 guard 1
    dev $nfet [expr {$x0+3.5}] $y0 w 0.42 l 0.15 nf 1 guard 1
    dev $pfet $x0 $yp w 0.84 l 0.15 nf 1 guard 1

    # sources to rings
    rect locali [expr {$x0-0.79}] [expr {$y0-0.1}] [expr {$x0-0.2}] [expr {$y0+0.1}]
    rect locali [expr {$x0+0.79}] [expr {$y0-0.1}] [expr {$x0+1.55}] [expr {$y0+0.1}]
    rect locali [expr {$x0-0.79}] [expr {$yp-0.1}] [expr {$x0-0.2}] [expr {$yp+0.1}]

    # pcode: nfet gates on top, pfet gate, pin
    rect metal1 [expr {$x0-0.145}] [expr {$y0+0.37}] [expr {$x0+0.145}] [expr {$yp-0.625}]
    rect metal1 [expr {$x0+3.355}] [expr {$y0+0.37}] [expr {$x0+3.645}] [expr {$y0+1.0}]
    rect metal1 [expr {$x0-0.145}] [expr {$y0+0.77}] [expr {$x0+3.645}] [expr {$y0+1.0}]
    rect metal1 [expr {$x0-0.2}] [expr {$yp+0.625}] [expr {$x0+0.2}] [expr {$ytop+0.35}]
    pin metal2 [expr {$x0-0.35}] $ytop [expr {$x0+0.35}] [expr {$ytop+0.7}] pcode$bit
    bias_via $x0 [expr {$ytop+0.35}]

    # inverted code: inverter drains to the clamp gate underneath
    rect metal1 [expr {$x0+0.105}] [expr {$y0-0.22}] [expr {$x0+0.95}] [expr {$y0+0.22}]
    rect metal1 [expr {$x0+0.55}] [expr {$y0-1.0}] [expr {$x0+0.95}] [expr {$y0+0.22}]
    rect metal1 [expr {$x0+0.55}] [expr {$y0-1.0}] [expr {$x0+1.895}] [expr {$y0-0.77}]
    rect metal1 [expr {$x0+1.605}] [expr {$y0-1.0}] [expr {$x0+1.895}] [expr {$y0-0.37}]
    bias_via [expr {$x0+0.75}] [expr {$y0-0.2}]
    rect metal1 [expr {$x0+0.105}] [expr {$yp-0.22}] [expr {$x0+0.965}] [expr {$yp+0.22}]
    bias_via [expr {$x0+0.75}] $yp
    rect metal2 [expr {$x0+0.565}] [expr {$y0-0.385}] [expr {$x0+0.935}] [expr {$yp+0.185}]

    # nbit between the two switches, down to its track
    rect metal1 [expr {$x0+1.855}] [expr {$y0-0.21}] [expr {$x0+3.395}] [expr {$y0+0.21}]
    rect metal1 [expr {$x0+2.45}] [expr {$track_nbit-0.185}] [expr {$x0+2.85}] [expr {$y0+0.21}]
    bias_via [expr {$x0+2.65}] $track_nbit

    # ibias into the series switch
    rect metal1 [expr {$x0+3.605}] [expr {$y0-0.21}] [expr {$x0+4.5}] [expr {$y0+0.21}]
    rect metal1 [expr {$x0+4.1}] [expr {$track_ibias-0.185}] [expr {$x0+4.5}] [expr {$y0+0.21}]
    bias_via [expr {$x0+4.3}] $track_ibias

    # rings: nfets down to the array ring, pfet up to the vdd rail
    bias_tap [expr {$x0-0.4}] [expr {$y0-0.995}]
    rect metal1 [expr {$x0-0.6}] [expr {$yring-0.185}] [expr {$x0-0.2}] [expr {$y0-0.8}]
    bias_tap [expr {$x0-0.4}] $yring
    bias_tap [expr {$x0+0.79}] [expr {$yp+0.7}] 1

    # unused gate pads, widened to the metal1 area rule
    rect metal1 [expr {$x0-0.185}] [expr {$y0-0.6}] [expr {$x0+0.185}] [expr {$y0-0.37}]
    rect metal1 [expr {$x0+1.565}] [expr {$y0+0.37}] [expr {$x0+1.935}] [expr {$y0+0.6}]
    rect metal1 [expr {$x0+3.315}] [expr {$y0-0.6}] [expr {$x0+3.685}] [expr {$y0-0.37}]
}

proc draw_bias {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set pitch 4.29
    set xs 18.6
    set y1 5.05
    set y2 10.31
    set y3 14.57
    set y4 17.83
    set y5 21.09

    # trunks and bottom pads, ibias nearest the array
    set trunk(nbit0) 1.1
    set trunk(nbit1) 2.1
    set trunk(nbit2) 3.1
    set trunk(ibias) 4.1
    set track(ibias) 22.785
    set track(nbit0) 23.295
    set track(nbit1) 23.805
    set track(nbit2) 24.315
    foreach net {nbit0 nbit1 nbit2 ibias} {
        set x $trunk($net)
        rect metal1 [expr {$x-0.2}] 0.9 [expr {$x+0.2}] [expr {$track($net)+0.2}]
        pin metal2 [expr {$x-0.4}] 0.7 [expr {$x+0.4}] 1.5 $net
        bias_via $x 1.1
        bias_via $x $track($net)
    }

    # replica tails, two rows in one centroid pattern around xrt1
    dev $nfet $xs $y1 w 4 l 4 nf 5 guard 1 topc 0 botc 1
    dev $nfet $xs $y2 w 4 l 4 nf 6 guard 1 topc 1 botc 0
    set bus(ibias) 0
    set bus(nbit2) 1
    set bus(nbit0) 2
    set bus(nbit1) 2
    foreach {row y nf side gates} [list \
            1 $y1 5 -1 {nbit2 ibias nbit0 ibias nbit2} \
            2 $y2 6 1 {ibias nbit2 nbit1 nbit1 nbit2 ibias}] {
        set ystrap [expr {$y-0.35-0.06*($row-1)}]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$xs+($j-$nf/2.0)*$pitch}]
            if {$j % 2 == 0} {
                set yring [expr {$y-$side*2.35}]
                rect locali [expr {$x-0.085}] [expr {$yring-0.25}] [expr {$x+0.085}] [expr {$yring+0.25}]
            } else {
                bias_via $x $ystrap
            }
        }
        rect metal2 [expr {$xs-($nf/2.0-1)*$pitch-0.215}] [expr {$ystrap-0.185}] 36.215 [expr {$ystrap+0.185}]
        for {set f 0} {$f < $nf} {incr f} {
            set x [expr {$xs+($f-($nf-1)/2.0)*$pitch}]
            set net [lindex $gates $f]
            set ybus [expr {$y+$side*(2.19+0.51*$bus($net))}]
            if {$side < 0} {
                rect metal1 [expr {$x-0.2}] [expr {$ybus-0.185}] [expr {$x+0.2}] [expr {$y-2.005}]
            } else {
                rect metal1 [expr {$x-0.2}] [expr {$y+2.005}] [expr {$x+0.2}] [expr {$ybus+0.185}]
            }
            bias_via $x $ybus
            set reach($row,$net) $x
        }
        foreach net {ibias nbit0 nbit1 nbit2} {
            if {![info exists reach($row,$net)]} continue
            set ybus [expr {$y+$side*(2.19+0.51*$bus($net))}]
            rect metal2 [expr {$trunk($net)-0.215}] [expr {$ybus-0.185}] [expr {$reach($row,$net)+0.215}] [expr {$ybus+0.185}]
            bias_via $trunk($net) $ybus
        }
    }

    # vss rail on the ring shared by the tail rows
    pin metal2 0.7 7.28 32.4 8.08 vss
    for {set j 0} {$j < 13} {incr j} {
        bias_tap [expr {$xs+($j-6)*$pitch/2}] 7.68 1
    }

    # diode xbias right above the tails it mirrors, xpbn at the top right end
    # their sources carry the whole input current, so each row gets its own vss strap
    # to the right-hand drop instead of returning along the li ring
    foreach y [list $y3 $y4 $y5] ystrap [list [expr {$y3+0.215}] $y4 [expr {$y5-0.6}]] \
            ysource [list [expr {$y3-0.53}] [expr {$y4-1.63}] [expr {$y5-1.63}]] {
        dev $nfet $xs $y w 2 l 4 nf 6 guard 1 topc 1 botc 0
        rect metal1 3.9 [expr {$y+1.005}] [expr {$xs+12.705}] [expr {$y+1.235}]
        set right 0
        for {set j 0} {$j <= 6} {incr j} {
            set x [expr {$xs+($j-3)*$pitch}]
            set source [expr {$y == $y5 ? $j % 2 == 1 : $j % 2 == 0}]
            if {$source && $y == $y3} {
                bias_via $x $ysource
            } elseif {$source} {
                rect locali [expr {$x-0.085}] [expr {$y-1.6}] [expr {$x+0.085}] [expr {$y-1.1}]
                bias_tap $x $ysource 1
            } elseif {$y == $y5 && $j >= 4} {
                bias_via $x [expr {$y+0.3}]
            } else {
                bias_via $x $ystrap
                set right $x
            }
        }
        rect metal2 3.885 [expr {$ystrap-0.185}] [expr {$right+0.215}] [expr {$ystrap+0.185}]
        bias_via $trunk(ibias) $ystrap
        rect metal2 5.515 [expr {$ysource-0.185}] 32.315 [expr {$ysource+0.185}]
        bias_via 32.1 $ysource
    }
    rect metal1 31.9 7.495 32.3 [expr {$y5-1.445}]
    bias_via 32.1 7.68
    set ypbc [expr {$y5+0.3}]
    rect metal2 [expr {$xs+$pitch-0.215}] [expr {$ypbc-0.185}] 34.715 [expr {$ypbc+0.185}]

    # replica load xrp, beside the tails so that pbias stays short
    dev $pfet 36 8.3 w 8 l 2 nf 2 guard 1 topc 1 botc 0
    foreach x {33.71 38.29} {
        rect locali [expr {$x-0.085}] 3.68 [expr {$x+0.085}] 4.15
    }
    rect metal1 35.8 12.325 36.2 12.555
    bias_via 36 [expr {$y1-0.35}]
    bias_via 36 [expr {$y2-0.41}]
    bias_via 36 12.51
    rect metal2 35.815 4.515 36.185 12.695
    rect metal2 33.0 0.7 33.8 4.885
    pin metal2 33.0 0.7 33.8 1.5 pbias

    # clamp and timer bias diode xpbp, level with the xpbn fingers
    dev $pfet 36 21.5 w 2 l 4 nf 1 guard 1 topc 1 botc 0
    rect locali 38.06 19.85 38.23 20.35
    bias_via 33.855 $ypbc
    bias_via 34.5 $ypbc
    rect metal1 34.3 21.2 34.7 30.285
    pin metal2 34.15 29.75 34.85 30.45 pbc
    bias_via 34.5 30.1

    # code bits and their tracks to the trunks
    foreach bit {0 1 2} x0 {7.0 13.5 20.0} {
        bias_bit $bit $x0 25.1 29.75 [expr {$y5+1.63}] $track(ibias) $track(nbit$bit)
        set end(nbit$bit) [expr {$x0+2.865}]
        set end(ibias) [expr {$x0+4.515}]
    }
    foreach net {ibias nbit0 nbit1 nbit2} {
        rect metal2 [expr {$trunk($net)-0.215}] [expr {$track($net)-0.185}] $end($net) [expr {$track($net)+0.185}]
    }

    # vdd rail and the pfet rings on the right
    pin metal2 0.7 28.7 39.3 29.6 vdd
    rect metal1 38.6 5.5 39.05 29.365
    foreach y {6.0 10.0} { cut mcon 38.86 $y }
    foreach y {20.5 22.5} { cut mcon 38.715 $y }
    bias_via 38.825 29.15
}

proc sampler_grid {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc sampler_rect {layer x1 y1 x2 y2} {
    rect $layer [sampler_grid $x1] [sampler_grid $y1] [sampler_grid $x2] [sampler_grid $y2]
}

proc sampler_pin {x1 y1 x2 y2 name} {
    pin metal2 [sampler_grid $x1] [sampler_grid $y1] [sampler_grid $x2] [sampler_grid $y2] $name
}

# a contact with both metals padded to the larger enclosure rule
proc sampler_via {type x y} {
    set layers [dict get {mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    set half [dict get {mcon 0.145 via1 0.16 via2 0.2 via3 0.2} $type]
    foreach layer $layers {
        sampler_rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    }
    cut $type [sampler_grid $x] [sampler_grid $y]
}

# a generated device on the 5 nm grid
proc sampler_dev {gen x y args} {
    set cell [dev $gen [sampler_grid $x] [sampler_grid $y] {*}$args]
    select clear
    return $cell
}

# place another instance of a generated cell, mirrored or turned about its centre
proc sampler_turned {cell orientation x y} {
    box position [sampler_grid $x]um [sampler_grid $y]um
    getcell $cell $orientation child 0 0
    select clear
}

proc draw_sampler {} {
    set x0 15.1
    set track_n {sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 1 topc 0 botc 1}
    set track_p {sky130_fd_pr__pfet_01v8_lvt w 1.3 l 0.35 nf 1 guard 1 topc 1 botc 0}
    set switch_n {sky130_fd_pr__nfet_01v8_lvt w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1}
    set switch_p {sky130_fd_pr__pfet_01v8_lvt w 0.42 l 0.35 nf 1 guard 1 topc 1 botc 0}

    # rows and rails
    set n_ring 4.1
    set mid 8.0
    set p_ring 8.78
    set trk_y 3.55
    set xfer_y 2.85
    set trkb_y 12.2
    set xferb_y 12.8
    set vdd_y 13.75
    set vss_low 1.1
    set vss_mid 14.85
    set riser_top 15.65
    set cap_ring 16.1
    set cap_y [expr {$cap_ring + 5.87}]
    set vss_top 28.6
    set top_y 30.6
    set vdd_top 33.2
    set right [expr {$x0 + 16.1}]

    sampler_rect metal2 0.7 [expr {$vss_low-0.4}] $right [expr {$vss_low+0.4}]
    sampler_pin 0.7 [expr {$vss_low-0.4}] $right [expr {$vss_low+0.4}] vss
    sampler_rect metal2 0.7 [expr {$vdd_y-0.4}] $right [expr {$vdd_y+0.4}]
    sampler_pin 0.7 [expr {$vdd_y-0.4}] $right [expr {$vdd_y+0.4}] vdd
    sampler_rect metal2 0.7 [expr {$vss_mid-0.4}] $right [expr {$vss_mid+0.4}]
    sampler_rect metal2 0.7 [expr {$vss_top-0.4}] $right [expr {$vss_top+0.4}]
    sampler_rect metal2 0.7 [expr {$vdd_top-0.4}] [expr {$x0+13.9}] [expr {$vdd_top+0.4}]

    # vss rails joined at the right edge, vdd rails at the left edge
    set strap [expr {$x0 + 15.65}]
    sampler_rect metal1 [expr {$strap-0.16}] [expr {$vss_low-0.16}] [expr {$strap+0.16}] [expr {$vss_top+0.16}]
    foreach y [list $vss_low $vss_mid $vss_top] { sampler_via via1 $strap $y }
    sampler_rect metal1 0.79 [expr {$vdd_y-0.16}] 1.11 [expr {$vdd_top+0.16}]
    foreach y [list $vdd_y $vdd_top] { sampler_via via1 0.95 $y }

    # clock lines, pads at the left edge for the timing part
    set clock_end [expr {$x0 + 7.8}]
    sampler_rect metal2 0.7 [expr {$trk_y-0.15}] $clock_end [expr {$trk_y+0.15}]
    sampler_pin 0.7 [expr {$trk_y-0.3}] 1.3 [expr {$trk_y+0.3}] trk
    sampler_rect metal2 1.7 [expr {$xfer_y-0.15}] [expr {$x0+4.8}] [expr {$xfer_y+0.15}]
    sampler_pin 1.7 [expr {$xfer_y-0.3}] 2.3 [expr {$xfer_y+0.3}] xfer
    sampler_rect metal2 2.7 [expr {$trkb_y-0.15}] $clock_end [expr {$trkb_y+0.15}]
    sampler_pin 2.7 [expr {$trkb_y-0.3}] 3.3 [expr {$trkb_y+0.3}] trkb
    sampler_rect metal2 3.7 [expr {$xferb_y-0.15}] [expr {$x0+4.8}] [expr {$xferb_y+0.15}]
    sampler_pin 3.7 [expr {$xferb_y-0.3}] 4.3 [expr {$xferb_y+0.3}] xferb

    # switch columns, mirrored about x0: xts xxs xrs | xrd xxd xtd
    # one well over the p row, because the device wells alone would sit closer than the well spacing
    set p_well_top [expr {$p_ring + 2.96}]
    sampler_rect nwell [expr {$x0-8.655}] [expr {$p_ring-0.18}] [expr {$x0+8.655}] $p_well_top
    foreach {offset kind clock} {-7.5 track trk -4.5 track xfer -1.5 switch trk 1.5 switch trk 4.5 track xfer 7.5 track trk} {
        set x [expr {$x0 + $offset}]
        set side [expr {$offset < 0 ? 1 : -1}]
        if {$kind eq "track"} {
            set yn [expr {$n_ring + 1.715}]
            set yp [expr {$p_ring + 1.39}]
            sampler_dev [lindex $track_n 0] $x $yn {*}[lrange $track_n 1 end]
            sampler_dev [lindex $track_p 0] $x $yp {*}[lrange $track_p 1 end]
            set p_gate [expr {$yp + 0.79}]
            set p_top [expr {$yp + 1.305}]
        } else {
            set yn [expr {$n_ring + 0.925}]
            set yp [expr {$p_ring + 0.95}]
            sampler_dev [lindex $switch_n 0] $x $yn {*}[lrange $switch_n 1 end]
            sampler_dev [lindex $switch_p 0] $x $yp {*}[lrange $switch_p 1 end]
            set p_gate [expr {$yp + 0.35}]
            set p_top [expr {$yp + 0.865}]
        }

        # n and p in parallel, straps on the outer edges of the columns to keep the two ends apart
        foreach sign {-1 1} {
            set xs [expr {$x + $sign*0.32}]
            sampler_rect metal1 [expr {$xs-0.115}] [expr {$n_ring+1.0}] [expr {$xs+0.115}] [expr {$p_ring+0.8}]
            sampler_via via1 $xs $mid
        }

        # gates to the clock lines
        set n_gate [expr {$n_ring + 0.595}]
        set n_line [expr {$clock eq "xfer" ? $xfer_y : $trk_y}]
        set p_line [expr {$clock eq "xfer" ? $xferb_y : $trkb_y}]
        sampler_rect metal1 [expr {$x-0.145}] [expr {$n_line-0.16}] [expr {$x+0.145}] $n_gate
        sampler_via via1 $x $n_line
        sampler_rect metal1 [expr {$x-0.155}] $p_gate [expr {$x+0.155}] [expr {$p_line+0.16}]
        sampler_via via1 $x $p_line

        # bodies to the rails
        set tie [expr {$x - $side*0.79}]
        sampler_via mcon $tie [expr {$n_ring+0.085}]
        sampler_rect metal1 [expr {$tie-0.145}] [expr {$vss_low-0.16}] [expr {$tie+0.145}] [expr {$n_ring+0.23}]
        sampler_via via1 $tie $vss_low
        set tie [expr {$x + $side*0.89}]
        sampler_via mcon $tie $p_top
        sampler_rect metal1 [expr {$tie-0.145}] [expr {$p_top-0.145}] [expr {$tie+0.145}] [expr {$vdd_y+0.16}]
        sampler_via via1 $tie $vdd_y
    }

    # junctions between the columns on metal2
    foreach {from to} {-12.65 -7.6 -7.4 -4.6 -4.4 -1.6 -1.4 1.4 1.6 4.4 4.6 7.4 7.6 13.66} {
        sampler_rect metal2 [expr {$x0+$from}] [expr {$mid-0.15}] [expr {$x0+$to}] [expr {$mid+0.15}]
    }

    # risers between the columns: ctop, samp, vmidq, dum, cbot
    foreach offset {-6 -3 0 3 6} {
        set x [expr {$x0 + $offset}]
        set top [expr {$offset == 0 ? $cap_ring + 0.71 : $riser_top + 0.16}]
        sampler_rect metal1 [expr {$x-0.15}] [expr {$mid-0.16}] [expr {$x+0.15}] $top
        sampler_via via1 $x $mid
        if {$offset != 0} { sampler_via via1 $x $riser_top }
    }

    # samp and dum pads at the bottom edge, above the pump pair
    foreach {offset name} {-3 samp 3 dum} {
        set x [expr {$x0 + $offset}]
        sampler_rect metal1 [expr {$x-0.15}] 1.99 [expr {$x+0.15}] $mid
        sampler_via via1 $x 2.15
        sampler_pin [expr {$x-0.3}] 1.85 [expr {$x+0.3}] 2.45 $name
    }

    # vmidq filter, two 10/10 mos capacitors under the sampling capacitors, as a quiet floor
    foreach sign {-1 1} {
        set x [expr {$x0 + $sign*5.715}]
        sampler_dev sky130_fd_pr__nfet_01v8 $x $cap_y w 10 l 10 nf 1 guard 1
        foreach edge {-1 1} {
            set sd [expr {$x + $edge*5.145}]
            set ring [expr {$x + $edge*5.715}]
            sampler_rect locali [expr {min($sd,$ring)}] [expr {$cap_y-0.3}] [expr {max($sd,$ring)}] [expr {$cap_y+0.3}]
        }
        foreach offset {1.5 4.5 9} {
            set tie [expr {$x0 + $sign*$offset}]
            sampler_via mcon $tie [expr {$cap_ring+0.085}]
            sampler_rect metal1 [expr {$tie-0.145}] [expr {$vss_mid-0.16}] [expr {$tie+0.145}] [expr {$cap_ring+0.23}]
            sampler_via via1 $tie $vss_mid
        }
    }
    set gate [expr {$cap_ring + 0.595}]
    sampler_rect metal1 [expr {$x0-0.8}] [expr {$gate-0.115}] [expr {$x0+0.8}] [expr {$gate+0.115}]
    sampler_rect metal1 [expr {$x0+10.6}] [expr {$gate-0.115}] [expr {$x0+13.65}] [expr {$gate+0.115}]

    # vmid input resistor, its ring shared with the mos capacitors
    set xrv [expr {$x0 + 13.5}]
    sampler_dev sky130_fd_pr__res_high_po_0p69 $xrv $cap_y l 4
    sampler_rect locali [expr {$x0+11.4}] [expr {$cap_y-0.3}] [expr {$x0+12.6}] [expr {$cap_y+0.3}]
    sampler_rect metal1 [expr {$xrv-0.15}] [expr {$mid-0.16}] [expr {$xrv+0.15}] [expr {$cap_y-2.5}]
    sampler_via via1 $xrv $mid
    sampler_via via1 $xrv [expr {$cap_y+3.0}]
    sampler_pin [expr {$xrv-0.2}] [expr {$cap_y+2.7}] [expr {$x0+15.0}] [expr {$cap_y+3.3}] vmid

    # no gate capacitors on samp and dum: their drawn wiring, about 37 fF each, is already more than the 20 fF MIMs
    # that the schematic once had there, and with both the sampled difference fell by a fifth
    set cap_g [expr {$cap_ring + 1.75}]

    # floating pair, stacked on the axis and cross-connected
    # ctop and cbot each take one long and one short branch, under their own bottom plates.
    set cap_low [expr {$cap_g + 4.4}]
    set cap_high [expr {$cap_low + 4.0}]
    set hold_cap [sampler_dev sky130_fd_pr__cap_mim_m3_1 $x0 $cap_high w 2.3 l 2.3]
    sampler_turned $hold_cap h $x0 $cap_low
    foreach {sign y} [list -1 $cap_high 1 $cap_low] {
        set island [expr {$x0 + $sign*3.58}]
        sampler_rect metal3 [expr {$island-0.3}] [expr {$y-0.5}] [expr {$island+0.3}] [expr {$y+0.5}]
        sampler_rect metal4 [expr {min($island,$x0+$sign*1.5)-0.2}] [expr {$y-0.025}] [expr {max($island,$x0+$sign*1.5)+0.2}] [expr {$y+0.425}]
        sampler_via via3 $island [expr {$y+0.2}]
        sampler_via via2 $island [expr {$y-0.2}]
        set riser [expr {$x0 + $sign*6}]
        sampler_rect metal2 [expr {min($riser,$island)-0.15}] [expr {$y-0.35}] [expr {max($riser,$island)+0.15}] [expr {$y-0.05}]
    }
    foreach {sign y} [list 1 $cap_high -1 $cap_low] {
        set plate [expr {$x0 + $sign*0.9}]
        sampler_via via2 $plate $y
        set riser [expr {$x0 + $sign*6}]
        sampler_rect metal2 [expr {min($riser,$plate)-0.15}] [expr {$y-0.15}] [expr {max($riser,$plate)+0.15}] [expr {$y+0.15}]
    }
    foreach sign {-1 1} {
        set riser [expr {$x0 + $sign*6}]
        sampler_rect metal2 [expr {$riser-0.15}] $riser_top [expr {$riser+0.15}] [expr {$cap_high+0.15}]
    }

    # ring tap input: isolation inverter at the top right, far from samp and dum
    set xp [expr {$x0 + 12.7}]
    set xn [expr {$x0 + 15.2}]
    sampler_dev sky130_fd_pr__pfet_01v8 $xp $top_y w 1.25 l 0.15 nf 1 guard 1
    sampler_dev sky130_fd_pr__nfet_01v8 $xn $top_y w 0.5 l 0.15 nf 1 guard 1
    sampler_rect locali [expr {$xp-0.875}] [expr {$top_y-0.15}] [expr {$xp-0.135}] [expr {$top_y+0.15}]
    sampler_rect locali [expr {$xn+0.135}] [expr {$top_y-0.15}] [expr {$xn+0.875}] [expr {$top_y+0.15}]
    sampler_via mcon [expr {$xp-0.79}] [expr {$top_y+1.455}]
    sampler_rect metal1 [expr {$xp-0.935}] [expr {$top_y+1.455}] [expr {$xp-0.645}] [expr {$vdd_top+0.16}]
    sampler_via via1 [expr {$xp-0.79}] $vdd_top
    sampler_via mcon [expr {$xn-0.79}] [expr {$top_y-1.035}]
    sampler_rect metal1 [expr {$xn-0.935}] [expr {$vss_top-0.16}] [expr {$xn-0.645}] [expr {$top_y-1.035}]
    sampler_via via1 [expr {$xn-0.79}] $vss_top
    sampler_rect metal1 [expr {$xp-0.145}] [expr {$top_y-1.225}] [expr {$xp+0.145}] [expr {$top_y-0.83}]
    sampler_rect metal1 [expr {$xn-0.145}] [expr {$top_y-0.85}] [expr {$xn+0.145}] [expr {$top_y-0.41}]
    set join [expr {$top_y + 1.8}]
    sampler_rect metal1 [expr {$xp-0.145}] [expr {$top_y+0.83}] [expr {$xp+0.145}] [expr {$join+0.15}]
    sampler_rect metal1 [expr {$xn-0.145}] [expr {$top_y+0.41}] [expr {$xn+0.145}] [expr {$vdd_top+0.16}]
    sampler_rect metal1 [expr {$xp-0.145}] [expr {$join-0.15}] [expr {$xn+0.145}] [expr {$join+0.15}]
    sampler_via via1 $xn $vdd_top
    sampler_pin [expr {$xn-0.3}] [expr {$vdd_top-0.3}] [expr {$xn+0.3}] [expr {$vdd_top+0.3}] tap
    sampler_rect metal1 [expr {$xp+0.105}] [expr {$top_y-0.15}] [expr {$xn-0.105}] [expr {$top_y+0.15}]
    set iso [expr {($xp + $xn) / 2}]
    sampler_via via1 $iso $top_y

    # triangle filter, resistor laid along the top edge
    set xr [expr {$x0 - 1.8}]
    # the generator draws it upright, so the first copy is replaced by a turned one
    set filter [sampler_dev sky130_fd_pr__res_high_po_0p69 $xr $top_y l 19]
    select cell ${filter}_0
    delete
    sampler_turned $filter 90 $xr $top_y
    sampler_rect metal2 [expr {$xr+10.3}] [expr {$top_y-0.15}] $iso [expr {$top_y+0.15}]
    sampler_via via1 [expr {$xr+10.5}] $top_y
    foreach offset {-7 -2 3 8} {
        set tie [expr {$xr + $offset}]
        sampler_via mcon $tie [expr {$top_y-0.91}]
        sampler_rect metal1 [expr {$tie-0.145}] [expr {$vss_top-0.16}] [expr {$tie+0.145}] [expr {$top_y-0.91}]
        sampler_via via1 $tie $vss_top
    }

    # tri down the left side to xts
    set tri [expr {$x0 - 12.5}]
    sampler_rect metal1 [expr {$tri-0.15}] [expr {$mid-0.16}] [expr {$tri+0.15}] $top_y
    sampler_via via1 $tri $mid
    sampler_via via1 $tri $top_y

    # triangle capacitor over the resistor, bottom plate on the top vss rail
    set xf [expr {$x0 - 8.2}]
    sampler_dev sky130_fd_pr__cap_mim_m3_1 $xf $top_y w 4.4 l 4.4
    set island [expr {$xf - 4.63}]
    sampler_rect metal3 [expr {$island-0.3}] [expr {$top_y-0.5}] [expr {$island+0.3}] [expr {$top_y+0.5}]
    sampler_rect metal4 [expr {$island-0.3}] [expr {$top_y+0.175}] [expr {$xf-2.5}] [expr {$top_y+0.625}]
    sampler_via via3 $island [expr {$top_y+0.4}]
    sampler_via via2 $island [expr {$top_y-0.2}]
    sampler_rect metal2 [expr {$tri-0.16}] [expr {$top_y-0.4}] [expr {$island+0.2}] [expr {$top_y+0.16}]
    sampler_via via2 [expr {$xf+2.3}] $vss_top
}

# the top level's vias are larger than the parts' ones, for metal3's wider enclosures
proc via {type x y} {
    set h [dict get {via2 0.18 via3 0.2} $type]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc vwire {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.25}] [expr {$x + 0.2}] [expr {$y2 + 0.25}]
}
proc hwire {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect metal4 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}
# metal3 from a metal2 pad at (x, y2) to a metal4 line at (x, y4)
proc drop {x y2 y4} {
    vwire $x $y2 $y4
    via via2 $x $y2
    via via3 $x $y4
}
proc place_turned {cell orientation x y} { box position ${x}um ${y}um; getcell $cell $orientation child 0 0; select clear }

proc draw_sspd {} {
    global LABELS

    # pump row: end, CP1, CP2, CP1, CP2, CP1, end
    set unit 20.6
    place sspd_pump_end 0 0
    for {set slot 0} {$slot < 5} {incr slot} { place sspd_unit [expr {7.0 + $unit * $slot}] 0 }
    place_turned sspd_pump_end h 117.0 0

    # parts above the channel, the clamp beside the row
    set y2 43.5
    place sspd_timing 0 $y2
    place sspd_sampler 44.6 $y2
    place sspd_bias 78.1 $y2
    place sspd_hold 119.6 $y2
    place sspd_clamp 118.0 0

    # channel: samp, dum, vctrl and x, each between vss shields
    set t_samp 31.6
    set t_dum 33.6
    set t_vctrl 35.6
    set t_x 37.6
    set shields {30.6 32.6 34.6 36.6 38.6}
    set pad 29.725
    set cp1_ga {}
    foreach slot {0 1 2 3 4} {
        set x0 [expr {7.0 + $unit * $slot}]
        if {$slot % 2 == 0} {
            drop [expr {$x0 + 1.15}] $pad $t_dum
            drop [expr {$x0 + 2.0}] $pad $t_samp
            drop [expr {$x0 + 16.8}] $pad $t_vctrl
        } else {
            drop [expr {$x0 + 1.15}] $pad $t_samp
            drop [expr {$x0 + 2.0}] $pad $t_dum
            drop [expr {$x0 + 16.8}] $pad $t_x
        }
    }
    hwire $t_samp 8.15 91.4
    hwire $t_dum 8.15 91.4
    hwire $t_vctrl 0.2 141.1
    hwire $t_x 0.2 85.6
    foreach y $shields { hwire $y 0.2 141.8 }

    # sampler's samp and dum straight down onto the channel
    drop 56.7 [expr {$y2 + 2.15}] $t_samp
    drop 62.7 [expr {$y2 + 2.15}] $t_dum

    # sampler clocks from the timing strip, each under both parts
    foreach {net xt yt xs ys yc} [list \
        trk 40.0 4.8 45.6 3.55 39.6 \
        xfer 43.0 6.0 46.6 2.85 40.4 \
        trkb 41.0 5.4 47.6 12.2 41.2 \
        xferb 42.0 7.2 48.6 12.8 42.0] {
        drop $xt [expr {$y2 + $yt}] $yc
        drop $xs [expr {$y2 + $ys}] $yc
        hwire $yc $xt $xs
    }

    # pulse and pulseb along the channel to the left end cell, then down onto the row's buses there, so that no
    # unit has a clock line over its own wiring
    foreach {x y xe yc} {21.115 23.59 3.0 39.6 18.515 22.65 4.5 40.4} {
        drop $x [expr {$y2 + 1.0}] $yc
        hwire $yc $xe $x
        vwire $xe $y $yc
        via via2 $xe $y
        via via3 $xe $yc
    }

    # bias lines along the channel to the right end cell, then down onto the row's buses there
    foreach {x y xe yc} {79.2 17.45 110.3 39.6 80.2 12.83 112.4 40.4 81.2 11.88 113.4 42.0 82.2 6.31 115.6 42.8} {
        drop $x [expr {$y2 + 1.1}] $yc
        hwire $yc $x $xe
        vwire $xe $y $yc
        via via2 $xe $y
        via via3 $xe $yc
    }
    vwire 111.5 28.555 [expr {$y2 + 1.1}]
    via via2 111.5 28.555
    via via2 111.5 [expr {$y2 + 1.1}]

    # clamp: in from the vctrl line above, bias from the row's nbase bus, out and the hold onto dump
    drop 141.1 12.09 $t_vctrl
    rect metal2 116.8 6.11 117.6 6.51
    vwire 117.35 6.11 6.51
    via via2 117.35 6.31
    via via3 117.35 6.31
    hwire 6.31 117.35 134.495
    drop 134.495 6.92 6.31
    rect metal2 116.8 20.01 117.7 20.41
    drop 117.5 20.21 40.4
    drop 144.1 18.34 40.4
    hwire 40.4 117.5 160.9
    drop 160.9 [expr {$y2 + 35.0}] 40.4

    # pbc: from the bias block over the parts to the timing strip, and down the gap to the clamp
    set y_top_route [expr {$y2 + 37.5}]
    drop 112.6 [expr {$y2 + 30.1}] $y_top_route
    drop 9.0 [expr {$y2 + 6.6}] $y_top_route
    hwire $y_top_route 9.0 118.85
    vwire 118.85 39.6 $y_top_route
    via via3 118.85 39.6
    via via3 118.85 $y_top_route
    hwire 39.6 118.85 147.77
    drop 147.77 31.0 39.6

    # vmid from below the sampler, up the gap beside the bias block
    set y_top [expr {$y2 + 38.5}]
    drop 73.85 [expr {$y2 + 24.97}] 42.8
    hwire 42.8 73.85 77.35
    via via3 77.35 42.8
    vwire 77.35 42.8 $y_top

    # vss: row rail, shields, and each part's rail
    foreach {x top} [list 10.5 [expr {$y2 + 2.0}] 67.0 [expr {$y2 + 1.1}] 100.0 [expr {$y2 + 7.68}]] {
        vwire $x 1.2 $top
        via via2 $x 1.2
        via via2 $x $top
    }
    foreach y $shields { via via3 10.5 $y }
    rect metal2 116.8 0.7 163.0 1.6
    vwire 162.4 1.15 [expr {$y2 + 1.15}]
    via via2 162.4 1.15
    via via2 162.4 [expr {$y2 + 1.15}]

    # vdd: row rail to the timing, sampler and bias rails, and over to the clamp
    foreach {x top} [list 12.0 [expr {$y2 + 10.7}] 69.0 [expr {$y2 + 13.75}] 114.5 [expr {$y2 + 29.15}]] {
        vwire $x 27.65 $top
        via via2 $x 27.65
        via via2 $x $top
    }
    drop 150.5 32.57 41.2
    hwire 41.2 114.5 150.5
    via via3 114.5 41.2

    # ports: vctrl and x out on the left between their shields, the rest on the top edge
    foreach {x y name} {23.1 6.6 hlp_act 24.3 5.4 ss_en 30.6 5.4 ref 74.9 33.2 tap 85.1 30.1 pcode0 91.6 30.1 pcode1 98.1 30.1 pcode2} {
        vwire $x [expr {$y2 + $y}] $y_top
        via via2 $x [expr {$y2 + $y}]
    }
    set LABELS 1
    pin metal4 0 [expr {$t_vctrl - 0.2}] 0.6 [expr {$t_vctrl + 0.2}] vctrl
    pin metal4 0 [expr {$t_x - 0.2}] 0.6 [expr {$t_x + 0.2}] x
    foreach {x name} {23.1 hlp_act 24.3 ss_en 30.6 ref 74.9 tap 77.35 vmid 85.1 pcode0 91.6 pcode1 98.1 pcode2} {
        pin metal3 [expr {$x - 0.16}] [expr {$y_top - 0.6}] [expr {$x + 0.16}] [expr {$y_top + 0.16}] $name
    }
    pin metal2 0 6.11 0.6 6.51 ibias
    pin metal2 0 0.7 0.6 1.7 vss
    pin metal2 0 27.2 0.6 28.1 vdd
}

# parts first, unlabelled, then the top with its ports
set LABELS 0
foreach {cell draw} {sspd_unit draw_unit sspd_pump_end draw_pump_end sspd_clamp draw_clamp sspd_hold draw_hold
                     sspd_timing draw_timing sspd_bias draw_bias sspd_sampler draw_sampler} {
    use_cell $cell
    $draw
}
use_cell sspd
draw_sspd

use_cell sspd
cd build/layout
save sspd
gds write sspd.gds
quit -noprompt
