source [file join [file dirname [info script]] draw.tcl]

# Wires here often end on a via1, and m2.5 wants more m2 around it than the shared via1 draws.
rename v1 v1bare
proc v1 {x y} {
    v1bare $x $y
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc strip {xc nf pitch j} { expr {$xc + ($j - $nf / 2.0) * $pitch} }
proc wire {layer x1 y1 x2 y2 half} {
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $half}] [expr {$y1 - $half}] [expr {max($x1,$x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1,$y2) - $half}] [expr {$x1 + $half}] [expr {max($y1,$y2) + $half}]
    }
}
proc m1 {x1 y1 x2 y2} { wire metal1 $x1 $y1 $x2 $y2 0.145 }
proc m2 {x1 y1 x2 y2} { wire metal2 $x1 $y1 $x2 $y2 0.13 }

# vias on the strips of one parity
proc sd {xc nf pitch parity y} {
    for {set j $parity} {$j <= $nf} {incr j 2} { v1 [strip $xc $nf $pitch $j] $y }
}

# An nfet of L = 0.15 has its gate pads on alternate sides. Both rows of pads are
# joined by an m1 ring around the fingers.
proc ring {xc yc nf w} {
    set o [expr {$nf * 0.24 + 0.51}]
    set t [expr {$w / 2.0 + 0.39}]
    rect metal1 [expr {$xc - $o}] [expr {$yc + $t - 0.23}] [expr {$xc + $o}] [expr {$yc + $t}]
    rect metal1 [expr {$xc - $o}] [expr {$yc - $t}] [expr {$xc + $o}] [expr {$yc - $t + 0.23}]
    rect metal1 [expr {$xc - $o}] [expr {$yc - $t}] [expr {$xc - $o + 0.23}] [expr {$yc + $t}]
    rect metal1 [expr {$xc + $o - 0.23}] [expr {$yc - $t}] [expr {$xc + $o}] [expr {$yc + $t}]
}

# MIM placed by the centre of its capm, bottom-plate contact on the left when flipped
proc mim {name cx cy s flip} {
    set x [expr {$flip ? $cx - 0.73 : $cx + 0.73}]
    dev $name $x $cy $flip sky130_fd_pr__cap_mim_m3_1 w $s l $s
}

# via stack from m1 or m2 up to m5
proc stack {x y {from 1}} {
    if {$from == 1} { v1 $x $y }
    v2 $x $y
    v3 $x $y
    v4 $x $y
}

# halves of the pair devices
set mn {sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 6 guard 0 topc 1 botc 1}
set mnc {sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 6 guard 0 topc 1 botc 1}
set mp {sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 6 guard 0 topc 0 botc 1}

set xedge 76.0
set yN 74.0
set yP 80.6
set ytop 84.0
set xbus 26.2
set xtail 23.8
set xtailc 24.6
set xstrap 22.75

start qvco_core


# cross-coupled pairs, ABBA in each row

foreach {name xc} {mnc1a -15.4 mnc2a -11.0 mn1a -6.6 mn2a -2.2 mn2b 2.2 mn1b 6.6 mnc2b 11.0 mnc1b 15.4} {
    if {[string match mnc* $name]} {
        dev $name $xc $yN 0 {*}$mnc
        ring $xc $yN 6 4
        sd $xc 6 0.48 0 [expr {$yN - 1.4}]
    } else {
        dev $name $xc $yN 0 {*}$mn
        ring $xc $yN 6 2
        sd $xc 6 0.48 0 [expr {$yN - 0.6}]
    }
    if {[string match *1? $name]} {
        sd $xc 6 0.48 1 [expr {$yN + 0.6}]
    } else {
        sd $xc 6 0.48 1 $yN
    }
}
foreach {name xc} {mp1a -7.5 mp2a -2.5 mp2b 2.5 mp1b 7.5} {
    dev $name $xc $yP 0 {*}$mp
    rect metal1 [expr {$xc - 1.755}] [expr {$yP - 2.255}] [expr {$xc + 1.755}] [expr {$yP - 2.025}]
    for {set j 0} {$j <= 6} {incr j 2} {
        set x [strip $xc 6 0.64 $j]
        rect metal1 [expr {$x - 0.115}] [expr {$yP + 2.1}] [expr {$x + 0.115}] [expr {$yP + 2.6}]
    }
    sd $xc 6 0.64 1 [expr {[string match mp1? $name] ? $yP + 1.2 : $yP + 0.4}]
}

# gates of the two rows meet on one m1 strap each
foreach x {-6.6 6.6} {
    rect metal1 [expr {$x - 0.145}] [expr {$yN + 1.2}] [expr {$x + 0.145}] [expr {$yP - 2.1}]
    v1 $x [expr {$yN + 3.1}]
}
foreach x {-2.2 2.2} {
    rect metal1 [expr {$x - 0.145}] [expr {$yN + 1.2}] [expr {$x + 0.145}] [expr {$yP - 2.1}]
    v1 $x [expr {$yN + 3.7}]
}
track [expr {$yN + 3.1}] -6.6 $xbus
track [expr {$yN + 3.7}] [expr {-$xbus}] 2.2

# drains
track [expr {$yN + 0.6}] [expr {-$xbus}] 16.84
track $yN -16.84 $xbus
track [expr {$yP + 1.2}] [expr {-$xbus}] 8.78
track [expr {$yP + 0.4}] -3.78 $xbus

# sources down to the tails
track [expr {$yN - 0.6}] [expr {-$xtail}] $xtail
track [expr {$yN - 1.4}] [expr {-$xtailc}] $xtailc

# coupling gates
foreach {x y} {-15.4 -3.1 15.4 -3.1 -11.0 -3.7 11.0 -3.7} {
    rect metal1 [expr {$x - 0.145}] [expr {$yN + $y}] [expr {$x + 0.145}] [expr {$yN - 2.2}]
    v1 $x [expr {$yN + $y}]
}
track [expr {$yN - 3.1}] -17.0 15.4
track [expr {$yN - 3.7}] -11.0 17.0

# well, supply and the vss spine under the pairs
rect nwell -10.5 [expr {$yP - 2.6}] 10.5 $ytop
taps -10.0 [expr {$yP + 2.5}] 10.0 [expr {$yP + 3.1}] nsub
rect metal1 -74.8 [expr {$yP + 2.5}] 74.8 [expr {$yP + 3.1}]
set yspine [expr {$yN - 4.6}]
taps -21.0 [expr {$yspine - 0.3}] 21.0 [expr {$yspine + 0.3}]
rect metal1 [expr {-$xedge}] [expr {$yspine - 0.3}] $xedge [expr {$yspine + 0.3}]

# tank collectors and buses
v2 [expr {-$xbus}] [expr {$yN + 0.6}]
v2 [expr {-$xbus}] [expr {$yN + 3.7}]
v2 [expr {-$xbus}] [expr {$yP + 1.2}]
v2 $xbus $yN
v2 $xbus [expr {$yN + 3.1}]
v2 $xbus [expr {$yP + 0.4}]
foreach side {-1 1} {
    set x [expr {$side * $xbus}]
    riser $x $yN [expr {$yP + 1.2}]
    foreach y [list [expr {$yN + 1.8}] [expr {$yN + 5.4}] [expr {$yP + 1.6}]] { v3 $x $y }
    rect metal4 [expr {$x - 1.0}] 27.0 [expr {$x + 1.0}] $ytop
}


# tails side by side in one row over a vss bar, the tail track above the tailc track

set ytail 7.6
set ybar [expr {$ytail - 6.755}]
taps -20.8 [expr {$ybar - 0.3}] 20.8 [expr {$ybar + 0.3}]
rect metal1 20.8 [expr {$ybar - 0.3}] 23.2 [expr {$ybar + 0.3}]
stack $xstrap $ybar
foreach {name xc y} [list mta -13.6 [expr {$ytail + 1.0}] mtc 0 [expr {$ytail - 1.0}] mtb 13.6 [expr {$ytail + 1.0}]] {
    dev $name $xc $ytail 0 sky130_fd_pr__nfet_01v8 w 12 l 1 nf 10 guard 0 topc 1 botc 0
    for {set j 0} {$j <= 10} {incr j} {
        set xs [strip $xc 10 1.29 $j]
        if {$j % 2} {
            v1 $xs $y
        } else {
            rect metal1 [expr {$xs - 0.115}] $ybar [expr {$xs + 0.115}] [expr {$ytail - 6.1}]
        }
    }
}
foreach {y x} [list [expr {$ytail + 1.0}] $xtail [expr {$ytail - 1.0}] $xtailc] {
    track $y [expr {-$x}] $x
    v2 [expr {-$x}] $y
    v2 $x $y
}
rect metal1 -20.8 [expr {$ytail + 6.005}] 19.3 [expr {$ytail + 6.235}]
v12 -20.6 [expr {$ytail + 6.12}]
riser -20.6 8.2 [expr {$ytail + 6.12}]
rect metal1 [expr {-$xedge}] 0.0 $xedge 0.6
taps -20.8 0.0 20.8 0.6
foreach side {-1 1} {
    riser [expr {$side * $xtail}] [expr {$ytail + 1.0}] [expr {$yN - 0.6}]
    v2 [expr {$side * $xtail}] [expr {$yN - 0.6}]
    riser [expr {$side * $xtailc}] [expr {$ytail - 1.0}] [expr {$yN - 1.4}]
    v2 [expr {$side * $xtailc}] [expr {$yN - 1.4}]
}


# fixed capacitor in two antiparallel halves, one above the other

set cf 8.1
set top [expr {$cf / 2 - 0.0325}]
set bottom [expr {$cf / 2 + 0.4275}]
mim cfa -0.73 67.1 $cf 0
rect metal4 -27.2 66.1 [expr {-$top}] 68.1
rect metal4 $bottom 66.1 27.2 68.1
mim cfb 0.73 56.4 $cf 1
rect metal4 $top 59.0 27.2 60.0
rect metal4 -27.2 59.0 [expr {-$bottom}] 60.0


# band bits, the switch between the two halves and its pull-down and pull-up

set yvbp {}
foreach {k s nf yk} {2 11.16 12 28.0 1 7.84 6 39.1 0 5.5 3 47.4} {
    set o [expr {$nf * 0.24 + 0.51}]
    dev ms$k 0 $yk 0 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf $nf guard 0 topc 1 botc 1
    ring 0 $yk $nf 4
    sd 0 $nf 0.48 0 [expr {$yk + 0.6}]
    sd 0 $nf 0.48 1 [expr {$yk - 0.6}]
    rect metal1 -0.145 [expr {$yk + 2.2}] 0.145 [expr {$yk + 3.0}]
    v1 0 [expr {$yk + 3.0}]
    taps -1.5 [expr {$yk - 3.3}] 1.5 [expr {$yk - 2.7}]
    v1 0 [expr {$yk - 3.0}]

    foreach side {-1 1} {
        set xd [expr {$side * ($o + 0.6)}]
        set xu [expr {$side * ($o + 2.6)}]
        set xe [expr {$side * ($o + 5.63)}]
        set flip [expr {$side > 0}]
        dev md$k$side $xd [expr {$yk + 0.755}] $flip sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
        dev mu$k$side $xu [expr {$yk + 0.78}] $flip sky130_fd_pr__pfet_01v8 w 0.5 l 1 nf 1 guard 0 topc 1 botc 0
        mim cb$k$side [expr {$side * ($o + 6.46 + $s / 2.0)}] $yk $s $flip

        # drains onto the bottom plate
        v1 [expr {$xd - $side * 0.22}] [expr {$yk + 0.6}]
        v1 [expr {$xu - $side * 0.645}] [expr {$yk + 0.6}]
        v2 $xe [expr {$yk + 0.6}]
        track [expr {$yk + 0.6}] [expr {$xd - $side * 0.22}] $xe
        v2 $xe [expr {$yk - $side * 0.6}]

        # gates, the vss source and the vdd source with its well tap
        rect metal1 [expr {$xd - 0.145}] [expr {$yk + 1.3}] [expr {$xd + 0.145}] [expr {$yk + 3.0}]
        v1 $xd [expr {$yk + 3.0}]
        rect metal1 [expr {$xu - 0.145}] [expr {$yk + 1.1}] [expr {$xu + 0.145}] [expr {$yk + 3.6}]
        v1 $xu [expr {$yk + 3.6}]
        set x [expr {$xd + $side * 0.22}]
        rect metal1 [expr {$x - 0.115}] [expr {$yk - 3.0}] [expr {$x + 0.115}] [expr {$yk + 0.2}]
        v1 $x [expr {$yk - 3.0}]
        set x [expr {$xu + $side * 0.645}]
        rect metal1 [expr {$x - 0.115}] [expr {$yk - 3.6}] [expr {$x + 0.115}] [expr {$yk + 0.45}]
        v1 $x [expr {$yk - 3.6}]
        set x [expr {$xu + $side * 1.4}]
        taps [expr {$x - 0.3}] [expr {$yk + 0.28}] [expr {$x + 0.3}] [expr {$yk + 0.88}] nsub
        rect metal1 [expr {$x - 0.145}] [expr {$yk - 3.6}] [expr {$x + 0.145}] [expr {$yk + 0.4}]
        v1 $x [expr {$yk - 3.6}]
        rect nwell [expr {min($xu + $side * 1.88, $xu - $side * 0.97)}] [expr {$yk + 0.04}] \
            [expr {max($xu + $side * 1.88, $xu - $side * 0.97)}] [expr {$yk + 1.35}]

        # top plate to the tank bus
        set inner [expr {$side * ($o + 6.46 + $s - 1.0)}]
        rect metal4 [expr {min($inner, $side * 27.2)}] [expr {$yk - 0.5}] [expr {max($inner, $side * 27.2)}] [expr {$yk + 0.5}]
    }
    track [expr {$yk - 0.6}] [strip 0 $nf 0.48 1] [expr {$o + 5.63}]
    track [expr {$yk + 0.6}] [expr {-$o - 5.63}] [strip 0 $nf 0.48 [expr {$nf - $nf % 2}]]
    track [expr {$yk + 3.0}] [expr {-$o - 0.6}] [expr {$o + 0.6}]
    track [expr {$yk + 3.6}] -22.1 [expr {$o + 2.6}]
    track [expr {$yk - 3.0}] [expr {-$o - 0.82}] $xstrap
    track [expr {$yk - 3.6}] [expr {-$xstrap}] [expr {$o + 4.0}]
    v1 -22.1 [expr {$yk + 3.6}]
    lappend yvbp [expr {$yk + 3.6}]
    stack [expr {-$xstrap}] [expr {$yk - 3.6}] 2
    stack $xstrap [expr {$yk - 3.0}] 2
}
rect metal1 -22.215 [lindex $yvbp 0] -21.985 [lindex $yvbp end]


# rc shifters, mirrored

foreach side {-1 1} {
    set flip [expr {$side > 0}]
    dev r[expr {$side < 0 ? 3 : 4}] [expr {$side * 17.0}] 64.0 0 sky130_fd_pr__res_high_po_1p41 w 1.41 l 1.65 guard 0
    dev r[expr {$side < 0 ? 1 : 2}] [expr {$side * 19.6}] 64.0 0 sky130_fd_pr__res_high_po_1p41 w 1.41 l 1.65 guard 0
    rect metal1 [expr {min($side * 16.345, $side * 20.255)}] 61.6 [expr {max($side * 16.345, $side * 20.255)}] 62.2

    # shifted gate line from the coupling pair
    set y [expr {$side < 0 ? $yN - 3.1 : $yN - 3.7}]
    m2 [expr {$side * 17.0}] $y [expr {$side * 17.0}] 65.8
    v1 [expr {$side * 17.0}] 65.8

    mim cs[expr {$side < 0 ? 1 : 2}] [expr {$side * 17.5}] 52.5 3.75 [expr {!$flip}]
    v1 [expr {$side * 17.5}] 61.9
    m2 [expr {$side * 17.5}] 61.9 [expr {$side * 17.5}] 56.5
    v2 [expr {$side * 17.5}] 56.5
    v3 [expr {$side * 17.5}] 56.5
    rect metal4 [expr {$side * 17.5 - 0.25}] 54.0 [expr {$side * 17.5 + 0.25}] 56.75
    v2 [expr {$side * 20.2}] 52.5
    m2 [expr {$side * 20.2}] 52.5 [expr {$side * 20.2}] $yspine
    v1 [expr {$side * 20.2}] $yspine
}


# varactor banks, P side mirrored to the N side

foreach side {-1 1} {
    set flip [expr {$side < 0}]
    set p [expr {$side < 0 ? "p" : "n"}]

    # coupling capacitors, top plates joined to the bus
    mim cc1$p [expr {$side * 38.95}] 72.95 20.7 $flip
    mim cc2$p [expr {$side * 60.65}] 74.95 16.7 $flip
    mim cc3$p [expr {$side * 36.95}] 52.65 16.7 $flip
    mim cc4$p [expr {$side * 60.65}] 52.65 16.7 $flip
    rect metal4 [expr {min($side * 29.0, $side * 27.2)}] 70.0 [expr {max($side * 29.0, $side * 27.2)}] 76.0
    rect metal4 [expr {min($side * 29.0, $side * 27.2)}] 50.0 [expr {max($side * 29.0, $side * 27.2)}] 55.0
    rect metal4 [expr {min($side * 32.0, $side * 40.0)}] 60.5 [expr {max($side * 32.0, $side * 40.0)}] 63.1
    rect metal4 [expr {min($side * 56.0, $side * 65.0)}] 60.5 [expr {max($side * 56.0, $side * 65.0)}] 67.1

    # outer column to the inner one over the bottom-plate contacts
    foreach y {73.0 77.0} {
        v4 [expr {$side * 45.0}] $y
        v4 [expr {$side * 56.0}] $y
        rect metal5 [expr {min($side * 44.2, $side * 56.8)}] [expr {$y - 0.8}] [expr {max($side * 44.2, $side * 56.8)}] [expr {$y + 0.8}]
    }

    # varactors, sources and drains on vss, wells on vctrl
    # Each well is drawn wider than its fingers need, so that it reaches the well taps beside the bank.
    foreach {name x y w nf well} [list mv1$p [expr {$side * 37.5}] 40.0 5 8 8.225 mv2$p [expr {$side * 60.0}] 40.0 6.5 4 5.46 \
                                      mv3$p [expr {$side * 37.5}] 30.0 6.5 4 5.46 mv4$p [expr {$side * 60.0}] 30.0 6.5 4 5.46] {
        dev $name $x $y 0 sky130_fd_pr__pfet_01v8 w $w l 0.5 nf $nf guard 0 topc 1 botc 0
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [strip $x $nf 0.79 $j]
            rect metal1 [expr {$xs - 0.115}] [expr {$y - 3.8}] [expr {$xs + 0.115}] [expr {$y - $w / 2.0 - 0.1}]
        }
        set half [expr {$nf * 0.395 + 0.23}]
        rect metal1 [expr {$x - $half}] [expr {$y + $w / 2.0 + 0.025}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.255}]
        rect nwell [expr {$x - $well}] [expr {$y - $w / 2.0 - 0.49}] [expr {$x + $well}] [expr {$y + $w / 2.0 + 0.32}]
    }
    foreach y {40.0 30.0} {
        rect metal1 [expr {min($side * 75.4, $side * 29.0)}] [expr {$y - 4.15}] [expr {max($side * 75.4, $side * 29.0)}] [expr {$y - 3.7}]
    }

    # well taps and vctrl
    foreach {x y} [list [expr {$side * 46.15}] 40.0 [expr {$side * 28.85}] 40.0 [expr {$side * 31.6}] 30.0 \
                       [expr {$side * 65.9}] 40.0 [expr {$side * 65.9}] 30.0] {
        taps [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] nsub
        rect nwell [expr {$x - 0.48}] [expr {$y - 1.49}] [expr {$x + 0.48}] [expr {$y + 1.32}]
        v1 $x $y
    }
    m2 [expr {$side * 46.15}] 40.0 [expr {$side * 28.85}] 40.0
    m2 [expr {$side * 31.6}] 30.0 [expr {$side * 28.85}] 30.0
    m2 [expr {$side * 28.85}] 40.0 [expr {$side * 28.85}] 20.8
    m2 [expr {$side * 65.9}] 40.0 [expr {$side * 65.9}] 20.8
    v1 [expr {$side * 28.85}] 20.8
    v1 [expr {$side * 65.9}] 20.8

    # gate feeds, each from its ladder tap through RB to the capacitor and the varactor gate
    foreach {k x} {3 48.5 1 49.5 4 50.5 2 51.5} {
        dev rb$k$p [expr {$side * $x}] 34.3 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 20 guard 0
        set ytap [expr {18.4 + 0.6 * ($k - 1)}]
        rect metal1 [expr {$side * $x - 0.125}] $ytap [expr {$side * $x + 0.125}] 22.5
        v1 [expr {$side * $x}] $ytap
    }
    v1 [expr {$side * 48.5}] 45.5
    m2 [expr {$side * 48.5}] 45.5 [expr {$side * 46.13}] 45.5
    v2 [expr {$side * 46.13}] 45.5
    m2 [expr {$side * 47.2}] 45.5 [expr {$side * 47.2}] 33.39
    v1 [expr {$side * 47.2}] 33.39
    rect metal1 [expr {min($side * 47.35, $side * 39.0)}] 33.275 [expr {max($side * 47.35, $side * 39.0)}] 33.505

    v1 [expr {$side * 49.5}] 46.0
    m2 [expr {$side * 50.13}] 46.0 [expr {$side * 37.5}] 46.0
    m2 [expr {$side * 50.13}] 46.0 [expr {$side * 50.13}] 63.5
    v2 [expr {$side * 50.13}] 63.5
    v1 [expr {$side * 37.5}] 46.0
    m1 [expr {$side * 37.5}] 46.0 [expr {$side * 37.5}] 42.64

    v1 [expr {$side * 50.5}] 44.6
    m2 [expr {$side * 50.5}] 44.6 [expr {$side * 69.83}] 44.6
    v2 [expr {$side * 69.83}] 44.6
    m2 [expr {$side * 67.0}] 44.6 [expr {$side * 67.0}] 33.39
    v1 [expr {$side * 67.0}] 33.39
    rect metal1 [expr {min($side * 67.15, $side * 61.0)}] 33.275 [expr {max($side * 67.15, $side * 61.0)}] 33.505

    v1 [expr {$side * 51.5}] 45.3
    m2 [expr {$side * 51.5}] 45.3 [expr {$side * 69.83}] 45.3
    m2 [expr {$side * 69.83}] 45.3 [expr {$side * 69.83}] 67.5
    v2 [expr {$side * 69.83}] 67.5
    v1 [expr {$side * 60.0}] 45.3
    m1 [expr {$side * 60.0}] 45.3 [expr {$side * 60.0}] 43.39

    # ladder decoupling, bottom plates to the edge tap column
    mim cd[expr {$side < 0 ? 1 : 3}] [expr {$side * 36.1}] 8.9 15.8 $flip
    mim cd[expr {$side < 0 ? 2 : 4}] [expr {$side * 54.9}] 8.9 15.8 $flip
    foreach x {44.83 63.63} { v2 [expr {$side * $x}] 5.0 }
    m2 [expr {$side * 44.83}] 5.0 [expr {$side * 75.7}] 5.0
    v1 [expr {$side * 75.7}] 5.0
    foreach {x y} [list 36.1 [expr {$side < 0 ? 18.4 : 19.6}] 54.9 [expr {$side < 0 ? 19.0 : 20.2}]] {
        rect metal4 [expr {$side * $x - 0.5}] 15.5 [expr {$side * $x + 0.5}] [expr {$y + 0.25}]
        v2 [expr {$side * $x}] $y
        v3 [expr {$side * $x}] $y
    }

    # edge tap column
    taps [expr {min($side * $xedge, $side * ($xedge - 0.6))}] 0.0 [expr {max($side * $xedge, $side * ($xedge - 0.6))}] 82.5
}


# ladder, vss to vdd

dev rl1 -74.0 9.3 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 12.3 guard 0
dev rl2 -72.8 12.6 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 4.95 guard 0
dev rl3 -71.6 12.6 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 4.95 guard 0
dev rl4 -70.4 12.6 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 4.95 guard 0
dev rl5 -69.2 13.6 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 2.85 guard 0
rect metal1 -74.125 0.3 -73.875 1.2
foreach {x y} {-74.0 18.4 -72.8 18.4 -71.6 19.6 -70.4 19.6 -69.2 17.8} {
    rect metal1 [expr {$x - 0.125}] 16.8 [expr {$x + 0.125}] $y
    v1 $x $y
}
rect metal1 -72.925 8.5 -71.475 8.9
rect metal1 -72.315 8.5 -72.085 19.0
v1 -72.2 19.0
rect metal1 -70.525 9.9 -69.075 10.35
rect metal1 -69.915 9.9 -69.685 20.2
v1 -69.8 20.2

# bias channel
track 17.8 -69.2 [expr {-$xstrap}]
stack [expr {-$xstrap}] 17.8 2
track 18.4 -74.0 49.5
track 19.0 -72.8 51.5
track 19.6 -71.6 48.5
track 20.2 -69.8 54.9
track 20.8 -65.9 65.9

# supply straps on m5, vdd on the left and vss on the right
stack [expr {-$xstrap}] [expr {$yP + 2.8}]
rect metal5 [expr {-$xstrap - 0.8}] 17.0 [expr {-$xstrap + 0.8}] [expr {$yP + 3.6}]
stack $xstrap $yspine
rect metal5 [expr {$xstrap - 0.8}] 0.0 [expr {$xstrap + 0.8}] [expr {$yspine + 0.8}]

pin vdd metal1 1 -10.0 [expr {$yP + 2.5}] 10.0 [expr {$yP + 3.1}]
pin vss metal1 2 -20.0 0.0 20.0 0.6
pin outp metal4 3 [expr {-$xbus - 1.0}] [expr {$ytop - 1.0}] [expr {-$xbus + 1.0}] $ytop
pin outn metal4 4 [expr {$xbus - 1.0}] [expr {$ytop - 1.0}] [expr {$xbus + 1.0}] $ytop
pin injp metal1 5 -20.255 65.0 -18.945 66.8
pin injn metal1 6 18.945 65.0 20.255 66.8
pin vctrl metal2 7 -1.0 20.67 1.0 20.93
pin band0 metal2 8 -0.5 50.27 0.5 50.53
pin band1 metal2 9 -0.5 41.97 0.5 42.23
pin band2 metal2 10 -0.5 30.87 0.5 31.13
pin vbn metal3 11 -20.8 8.0 -20.4 9.0
pin vbp metal1 12 -22.215 40.0 -21.985 41.0

finish qvco_core
quit -noprompt
