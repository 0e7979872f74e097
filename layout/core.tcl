snap internal
set output build/gds

# placement frames
# a frame maps local (x, y) to (a x + b y + e, c x + d y + f), with a b c d as Magic orients a cell
array set orients {
    0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
    h {-1 0 0 1} v {1 0 0 -1} 90h {0 -1 -1 0} 90v {0 1 1 0}
}
set frames [list {1 0 0 1 0 0}]

proc frame {} { return [lindex $::frames end] }

proc map {x y} {
    lassign [frame] a b c d e f
    return [list [expr {$a*$x + $b*$y + $e}] [expr {$c*$x + $d*$y + $f}]]
}

proc push {x y {orient 0}} {
    lassign [frame] a b c d e f
    lassign $::orients($orient) p q r s
    lassign [map $x $y] gx gy
    lappend ::frames [list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] \
        [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] $gx $gy]
}

proc pop {} { set ::frames [lrange $::frames 0 end-1] }

proc orientation {} {
    lassign [frame] a b c d
    foreach {name matrix} [array get ::orients] {
        if {$matrix eq [list $a $b $c $d]} { return $name }
    }
}

proc grid {v} { return [expr {round($v * 200)}] }

proc select_box {x1 y1 x2 y2} {
    lassign [map $x1 $y1] ax ay
    lassign [map $x2 $y2] bx by
    box [grid [expr {min($ax, $bx)}]] [grid [expr {min($ay, $by)}]] \
        [grid [expr {max($ax, $bx)}]] [grid [expr {max($ay, $by)}]]
}

# drawing in the current frame
proc rect {layer x1 y1 x2 y2} {
    select_box $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via stacks between two metals over a region, with generous pads
set stack {li mcon m1 via1 m2 via2 m3 via3 m4 via4 m5}
array set least {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set margin {li 0.08 m1 0.09 m2 0.09 m3 0.09 m4 0.09 m5 0.32}

proc via {from to x y {w 0} {h 0}} {
    set first [lsearch $::stack $from]
    set last [lsearch $::stack $to]
    for {set i [expr {$first + 1}]} {$i < $last} {incr i 2} {
        set cut [lindex $::stack $i]
        set below [lindex $::stack [expr {$i - 1}]]
        set above [lindex $::stack [expr {$i + 1}]]
        set hw [expr {max($w, $::least($cut)) / 2.0}]
        set hh [expr {max($h, $::least($cut)) / 2.0}]
        foreach metal [list $below $above] {
            set m $::margin($metal)
            rect $metal [expr {$x - $hw - $m}] [expr {$y - $hh - $m}] [expr {$x + $hw + $m}] [expr {$y + $hh + $m}]
        }
        rect $cut [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }
}

proc pin {name layer x y {port 1}} {
    select_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$port} { port make }
}

# devices from the kit's generators, each drawn once as a cell
proc generate {cell device params} {
    load $cell
    box 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]
}

# a placed cell opens its own frame, closed by pop
proc place {cell x y {orient 0}} {
    push $x $y $orient
    lassign [map 0 0] gx gy
    set o [orientation]
    box [grid $gx] [grid $gy] [grid $gx] [grid $gy]
    if {$o eq "0"} {
        getcell $cell child 0 0 parent [grid $gx] [grid $gy]
    } else {
        getcell $cell $o child 0 0 parent [grid $gx] [grid $gy]
    }
}

# finger pitch 0.79 for g5v0d10v5 and 0.44 for 01v8 at l = 0.15
proc column {nf k {pitch 0.79}} { return [expr {($k - $nf / 2.0) * $pitch}] }

# one strap on every other source/drain column, from column k0
proc strap {nf k0 y1 y2 {pitch 0.79}} {
    for {set k $k0} {$k <= $nf} {incr k 2} {
        set x [column $nf $k $pitch]
        rect m1 [expr {$x - 0.16}] [expr {$y1 - 0.1}] [expr {$x + 0.16}] [expr {$y2 + 0.1}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    set last [expr {$nf - (($nf - $k0) % 2)}]
    rect m2 [expr {[column $nf $k0 $pitch] - 0.22}] [expr {$y1 - 0.09}] \
        [expr {[column $nf $last $pitch] + 0.22}] [expr {$y2 + 0.09}]
}

# bar across the gate pads above (side 1) or below (side -1) the fingers
# pfet pads sit 0.205 beyond the diffusion, nfet pads 0.16
proc gatebar {nf w side {offset 0.16} {pitch 0.79}} {
    set y1 [expr {$side * ($w / 2.0 + $offset)}]
    set y2 [expr {$side * ($w / 2.0 + $offset + 0.23)}]
    set half [expr {max(($nf - 1) * $pitch / 2.0 + 0.23, 0.3)}]
    rect m1 -$half $y1 $half $y2
}

set hvn sky130_fd_pr__nfet_g5v0d10v5
set hvp sky130_fd_pr__pfet_g5v0d10v5
set lvn sky130_fd_pr__nfet_01v8
set lvp sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1
# the guard rings get met1 on their left and right sides only, so gates leave over the top and bottom
set ring {viagl 100 viagr 100}

# auxiliary pump
generate mn3 $hvn "w 4.5 l 0.5 nf 4 $ring"
generate cc $mim {w 30 l 30 nx 1 ny 2}

load auxpump
set capy 40.2
set devy 5.4
set xd -8.0
foreach side {1 -1} {
    push 0 0 [expr {$side > 0 ? "0" : "h"}]

    # flying capacitor, two units in a column, plates joined
    place cc -16.53 $capy
    pop
    rect m3 -32.46 [expr {$capy - 31.0}] -0.6 [expr {$capy + 31.0}]
    rect m4 -26.0 [expr {$capy - 2.0}] -8.0 [expr {$capy + 2.0}]

    # cross-coupled switch
    place mn3 $xd $devy
    strap 4 0 -2.0 -0.6
    strap 4 1 0.6 2.0
    gatebar 4 4.5 -1
    via m2 m3 0 -1.3 3.0 1.0
    via m2 m4 0 1.3 3.0 1.0
    pop

    # top plate down to the drain and on to the other gate
    vwire m4 $xd [expr {$devy - 5.1}] [expr {$capy - 29.0}] 3.0
    set cross [expr {$devy - ($side > 0 ? 4.1 : 4.8)}]
    vwire m1 $xd $cross [expr {$devy - 2.5}] 0.3
    via m1 m2 $xd $cross
    hwire m2 $cross $xd [expr {-$xd}] 0.3
    via m2 m4 [expr {-$xd}] $cross
    pop
}

# supply rail and substrate tie between the two rings
hwire m3 [expr {$devy - 1.3}] $xd [expr {-$xd}] 1.4
hwire m1 [expr {$devy + 2.8}] [expr {$xd + 2.25}] [expr {-$xd - 2.25}] 0.3

pin VIN m3 0 [expr {$devy - 1.3}]
pin VSS m1 0 [expr {$devy + 2.8}]
pin GA m4 $xd 20.0
pin GB m4 [expr {-$xd}] 20.0
pin PA2 m3 -20.0 [expr {$capy + 20.0}]
pin PB2 m3 20.0 [expr {$capy + 20.0}]
select top cell
gds write $output/auxpump.gds

# doubler
generate mna $hvn "w 6 l 0.5 nf 6 $ring"
generate mwin $hvn "w 1 l 0.5 nf 1 $ring"
generate mwplate $hvn "w 4 l 0.5 nf 1 $ring"
generate mz $hvn "w 0.42 l 0.5 nf 1 $ring"
generate mn5 $hvn "w 1 l 0.5 nf 1 $ring"
generate mpa $hvp "w 25 l 0.5 nf 10 $ring"
generate mp5 $hvp "w 4 l 0.5 nf 1 $ring"
generate msa $hvp "w 12 l 0.5 nf 2 $ring"
generate pn $lvp "w 8 l 0.15 nf 1 $ring"
generate nn $lvn "w 2 l 0.15 nf 1 $ring"
generate ca $mim {w 30 l 30 nx 4 ny 4}
generate cx $mim {w 22 l 22}
generate cw $mim {w 12 l 12}
generate cz $mim {w 5 l 5}

# one branch of the doubler, drawn on the left; the right branch is its mirror
proc half {s} {
    global capy rail track
    if {$s > 0} {
        lassign {VA PA1 GA A1 PWA BZA BX SGA} va pa ga phase pw bz bx sg
    } else {
        lassign {VB PB1 GB B1 PWB BZB BY SGB} va pa ga phase pw bz bx sg
    }

    # flying capacitor, bottom plates joined on met3, top plates on met4 and met5
    place ca -66.22 $capy
    pop
    rect m3 -131.74 [expr {$capy - 62.6}] -0.7 [expr {$capy + 62.6}]
    foreach ux {-115.81 -82.75 -49.69 -16.63} {
        set cx [expr {$ux - 0.73}]
        foreach uy {-47.4 -15.8 15.8} {
            rect m4 [expr {$cx - 6.0}] [expr {$capy + $uy + 14.0}] [expr {$cx + 6.0}] [expr {$capy + $uy + 17.6}]
        }
        via m4 m5 $cx [expr {$capy - 47.4}] 4.0 4.0
    }
    rect m5 -128.0 [expr {$capy - 50.4}] -4.0 [expr {$capy - 44.4}]

    # top plate bus under the array
    rect m4 -104.0 22.4 -3.0 24.1
    foreach ux {-82.75 -49.69 -16.63} {
        set cx [expr {$ux - 0.73}]
        rect m4 [expr {$cx - 3.0}] 22.4 [expr {$cx + 3.0}] [expr {$capy - 60.0}]
    }
    pin $va m4 -60.0 23.25 0
    pin $pa m3 -66.0 $capy

    # bulk doubler capacitor, bottom plate joined to the flying capacitor
    place cx -119.81 12.0 h
    pop
    rect m3 -131.74 23.0 -107.88 25.2
    rect m4 -112.0 2.4 -105.0 3.4
    via m2 m4 -105.5 $track(bx)
    hwire m2 $track(bx) -105.5 -32.0 0.3
    pin $bx m2 -90.0 $track(bx) 0

    # well hold capacitor on one side only
    if {$s > 0} {
        place cw -98.0 12.0 h
        pop
        rect m4 -94.0 4.45 -89.2 8.0
        via m2 m4 -89.5 $track(nw)
        rect m3 -100.0 3.9 -98.0 5.9
        via m2 m3 -99.0 $track(vss)
    }

    # bootstrap capacitor
    place cz -82.5 8.0
    pop
    rect m4 -84.0 3.25 -82.0 6.5
    via m2 m4 -83.0 $track(bz)
    hwire m2 $track(bz) -83.0 -50.95 0.3
    pin $bz m2 -60.0 $track(bz) 0
    rect m3 -79.2 7.7 -76.6 8.35

    # bootstrap nor, series pfets over the nfets
    foreach x {-74.5 -77.0} {
        place nn $x 7.5
        strap 1 0 -0.8 -0.25 0.44
        strap 1 1 0.25 0.8 0.44
        rect m2 -0.9 -0.89 0.0 -0.16
        via m1 m2 -0.79 -0.525
        gatebar 1 2 1 0.16 0.44
        gatebar 1 2 -1 0.16 0.44
        pop
        rect m1 [expr {$x - 0.905}] 3.9 [expr {$x - 0.675}] 5.9
        via m1 m2 [expr {$x - 0.79}] $track(vss)
        vwire m1 $x 8.7 11.2 0.3
    }
    hwire m2 8.025 -76.98 -74.06 0.55
    pin $phase m1 -74.5 10.0

    place pn -74.5 15.5
    strap 1 0 -3.5 -2.0 0.44
    strap 1 1 2.0 3.5 0.44
    rect m2 -0.9 -3.59 0.0 -1.91
    via m1 m2 -0.79 -2.75
    gatebar 1 8 -1 0.205 0.44
    gatebar 1 8 1 0.205 0.44
    via m2 m3 -0.22 -2.75 0.26 1.2
    pop
    rect m3 -74.92 $rail -74.52 12.75

    place pn -77.0 15.5
    strap 1 0 2.0 3.5 0.44
    strap 1 1 -3.5 -2.0 0.44
    gatebar 1 8 -1 0.205 0.44
    gatebar 1 8 1 0.205 0.44
    via m2 m3 0.22 -2.75 0.26 1.2
    via m2 m3 0.22 -7.475 0.26 0.4
    pop
    hwire m2 18.25 -77.44 -74.06 1.5
    rect nwell -78.055 10.405 -73.445 20.595
    rect m1 -76.3 15.35 -75.2 15.65
    rect m3 -76.98 7.9 -76.58 13.2
    vwire m1 -77.0 19.8 21.7 0.3
    via m1 m3 -77.0 21.5
    rect m3 -77.4 21.2 -76.6 25.2

    # bulk doubler switch and bootstrap clamp, bodies on the substrate
    place mz -70.2 9.5
    via m1 m3 -0.395 0 0.26 0.26
    via m1 m3 0.395 0 0.26 0.26
    gatebar 1 0.42 -1
    pop
    rect m3 -70.745 $rail -70.445 9.5
    rect m3 -69.955 [expr {$track(bz) - 0.15}] -69.655 9.5
    via m2 m3 -69.805 $track(bz)
    vwire m1 -70.2 [expr {$track(bx) - 0.2}] 9.0 0.3
    via m1 m2 -70.2 $track(bx)
    rect m1 -71.38 3.9 -71.15 8.4
    via m1 m2 -71.265 $track(vss)

    place mn5 -67.0 9.5
    via m1 m3 -0.395 0 0.26 0.6
    via m1 m3 0.395 0 0.26 0.6
    gatebar 1 1 -1
    pop
    rect m3 -67.545 $rail -67.245 9.5
    rect m3 -66.755 [expr {$track(bx) - 0.15}] -66.455 9.5
    via m2 m3 -66.605 $track(bx)
    vwire m1 -67.0 [expr {$track(ga) - 0.2}] 8.7 0.3
    via m1 m2 -67.0 $track(ga)
    rect m1 -68.18 3.9 -67.95 7.9
    via m1 m2 -68.065 $track(vss)
    hwire m2 $track(ga) -67.0 -56.1 0.3
    pin $ga m2 -62.0 $track(ga)

    # main nmos and well switches in their own p-well over deep n-well
    select_box -62.5 5.6 -44.0 20.8
    sky130::mvdeep_nwell_draw
    via li m3 -60.0 5.57 1.0 0.17
    rect m3 -60.2 $rail -59.8 5.6

    place mna -56.1 13.2
    strap 6 0 -2.8 -0.6
    strap 6 1 0.6 2.8
    gatebar 6 6 -1
    via m2 m3 0 -1.7 4.0 1.6
    via m2 m4 0 1.7 4.0 1.6
    pop
    rect m3 -56.6 $rail -55.6 11.5
    rect m4 -58.1 14.9 -54.1 24.1
    vwire m1 -56.1 [expr {$track(ga) - 0.2}] 10.0 0.3
    via m1 m2 -56.1 $track(ga)
    rect m1 -53.2 13.05 -51.9 13.35
    rect m1 -50.0 13.05 -48.7 13.35
    pin $pw m1 -59.14 13.2 0

    place mwplate -50.95 13.2
    strap 1 0 -1.8 -0.3
    strap 1 1 0.3 1.8
    rect m2 -1.2 -1.89 -0.3 -0.21
    via m1 m2 -1.065 -1.05
    via m2 m4 0.395 1.05 0.32 1.2
    gatebar 1 4 -1
    pop
    rect m4 -51.055 14.25 -50.055 24.1
    vwire m1 -50.95 [expr {$track(bz) - 0.2}] 11.0 0.3
    via m1 m2 -50.95 $track(bz)

    place mwin -47.77 13.2
    strap 1 0 -0.35 0.35
    rect m2 -1.2 -0.44 -0.3 0.44
    via m1 m2 -1.065 0
    via m1 m3 0.395 0 0.26 0.6
    gatebar 1 1 1
    vwire m1 0 0.8 2.5 0.3
    via m1 m4 0 2.3
    pop
    rect m3 -47.575 $rail -47.175 13.2
    rect m4 -48.27 15.5 -47.27 24.1

    # transfer pmos, turned so its fingers run along the strip
    place mpa -25.2 16.5 90
    for {set i 0} {$i < 8} {incr i} {
        set y1 [expr {-12.2 + 3.0 * $i}]
        set y2 [expr {$y1 + 2.4}]
        set mid [expr {($y1 + $y2) / 2.0}]
        strap 10 [expr {$i % 2}] $y1 $y2
        if {$i % 2} {
            via m2 m4 2.5 $mid 1.2 2.0
        } else {
            via m2 m3 -3.5 $mid 1.2 2.0
        }
    }
    rect m3 -4.5 -12.2 -2.5 11.2
    rect m4 1.5 -12.2 3.5 11.2
    gatebar 10 25 1 0.205
    set stub [expr {-1.5 * $s}]
    rect m1 [expr {$stub - 0.15}] 12.8 [expr {$stub + 0.15}] 14.7
    via m1 m3 $stub 14.4
    pop
    rect m4 -31.0 13.0 -25.0 24.1

    # start-up switch under the transfer pmos, its well bridged to the transfer pmos well
    place msa -19.9 8.4 90
    foreach {y1 y2 drain} {-5.8 -3.6 0 -3.1 -0.9 1 -0.4 1.8 0 2.3 4.5 1} {
        set mid [expr {($y1 + $y2) / 2.0}]
        set h [expr {$y2 - $y1 - 0.4}]
        strap 2 $drain $y1 $y2
        if {$drain} {
            rect m2 -1.9 [expr {$y1 - 0.09}] 0.0 [expr {$y2 + 0.09}]
            via m2 m4 -1.5 $mid 0.6 $h
        } else {
            rect m2 0.0 [expr {$y1 - 0.09}] 1.9 [expr {$y2 + 0.09}]
            via m2 m3 1.5 $mid 0.6 $h
        }
    }
    rect m4 -2.0 -7.0 -1.0 4.5
    rect m4 -4.8 -7.0 -1.0 -6.0
    rect m3 1.0 -5.8 2.0 8.1
    rect m3 -11.1 7.1 2.0 8.1
    gatebar 2 12 1 0.205
    pin $sg m1 0 6.32
    rect m1 1.345 0.85 3.85 1.15
    via m1 m2 3.7 1.0
    pop
    rect nwell -27.385 10.3 -12.415 11.5

    # gate from the other plate
    set y [expr {16.5 + 1.5 * $s}]
    hwire m3 $y -10.8 5.0 0.3
    via m3 m4 5.0 $y
    vwire m4 5.0 $y 24.1 1.0

    # pmos of the bulk doubler, in the transfer pmos well
    set y 9.3
    place mp5 -33.0 $y 90
    strap 1 0 0.2 1.8
    strap 1 1 -1.8 -0.2
    via m2 m3 -0.395 1.0 0.3 1.2
    gatebar 1 4 1 0.205
    rect m1 -0.15 2.3 0.15 3.6
    pop
    rect nwell -36.485 [expr {$y + 1.5}] -29.515 11.45
    rect m3 -32.2 [expr {$track(bx) - 0.15}] -31.8 [expr {$y + 0.4}]
    via m2 m3 -32.0 $track(bx)
    rect m2 -34.2 [expr {$track(nw) - 0.15}] -33.8 [expr {$y - 0.3}]
    via m1 m2 -34.0 [expr {$y - 1.065}]
    rect m1 -33.3 [expr {$y + 1.0}] -32.7 11.9
    set top [expr {$y + 0.15}]
    set y [expr {$s > 0 ? 7.0 : 6.2}]
    rect m1 -29.7 [expr {$y - 0.15}] -29.4 $top
    via m1 m4 -29.55 $y
    hwire m4 $y -29.55 32.0 0.3
    via m3 m4 32.0 $y
}

load ccpump
set capy 87.7
set rail 1.0
array set track {ga 2.3 bx 2.9 bz 3.5 vss 4.1 nw 4.7}
set bus 23.25
half 1
push 0 0 h
half -1
pop

# shared rails
hwire m3 $rail -77.5 77.5 1.4
hwire m2 $track(vss) -99.5 99.5 0.3
hwire m2 $track(nw) -89.5 89.5 0.3
hwire m3 20.0 -14.5 14.5 2.0

pin VIN m3 0 $rail
pin VSS m2 0 $track(vss)
pin NW m2 0 $track(nw)
pin VOUT m3 0 20.0
select top cell
gds write $output/ccpump.gds

quit -noprompt
