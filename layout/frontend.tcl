source [file join [file dirname [info script]] draw.tcl]

# An nfet with gate contacts on one side only is drawn 0.155 um away from them,
# so its pads are at these offsets from the origin and not at w/2 + 0.16.
set pair4 {sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 0 botc 1}
set pair2 {sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1}
set pad4 -2.005
set pad2 -1.005
set tail_pad 2.005


# div2_cml

set yT 3.2
set yU 8.1
set yC 14.2
set yP 21.6
set yR 28.7

# one latch
proc latch {prefix xc ytail} {
    global yC yP yR pair4
    foreach {name dx} {1 -2.4 3 -0.8 4 0.8 2 2.4} {
        dev m${prefix}$name [expr {$xc + $dx}] $yP 0 {*}$pair4
    }
    foreach {name dx} {5 -0.8 6 0.8} {
        dev m${prefix}$name [expr {$xc + $dx}] $yC 0 {*}$pair4
    }

    # Pair sources go down to the clock pair before they are joined, so that no
    # source track crosses the drain strips of mn and mp.
    track [expr {$yP - 0.8}] [expr {$xc - 0.58}] [expr {$xc + 0.58}]
    v1 [expr {$xc - 0.58}] [expr {$yP - 0.8}]
    v1 [expr {$xc + 0.58}] [expr {$yP - 0.8}]
    v2 $xc [expr {$yP - 0.8}]
    riser $xc [expr {$yC + 1.0}] [expr {$yP - 0.8}]
    v2 $xc [expr {$yC + 1.0}]
    track [expr {$yC + 1.0}] $xc [expr {$xc + 1.02}]
    v1 [expr {$xc + 1.02}] [expr {$yC + 1.0}]
    foreach side {-1 1} {
        set x [expr {$xc + $side * 2.62}]
        v12 $x [expr {$yP - 0.8}]
        riser $x [expr {$yC + 1.6}] [expr {$yP - 0.8}]
        v2 $x [expr {$yC + 1.6}]
    }
    track [expr {$yC + 1.6}] [expr {$xc - 2.62}] [expr {$xc + 2.62}]
    v1 [expr {$xc - 1.02}] [expr {$yC + 1.6}]

    # drain bars and loads
    foreach side {-1 1} {
        set inner [expr {$xc + $side * 1.02}]
        set outer [expr {$xc + $side * 2.18}]
        rect metal1 [expr {min($inner,$outer) - 0.115}] [expr {$yP + 2.0}] [expr {max($inner,$outer) + 0.115}] [expr {$yP + 2.6}]
        set xr [expr {$xc + $side * 1.6}]
        rect metal1 [expr {$xr - 0.295}] [expr {$yP + 2.2}] [expr {$xr + 0.295}] [expr {$yR - 2.0}]
        v12 [expr {$xc + $side * 1.8}] [expr {$yP + 2.4}]
    }
    dev r${prefix}2 [expr {$xc - 1.6}] $yR 0 sky130_fd_pr__res_high_po_0p69 w 0.69 l 3.7 guard 0
    dev r${prefix}1 [expr {$xc + 1.6}] $yR 0 sky130_fd_pr__res_high_po_0p69 w 0.69 l 3.7 guard 0

    # clock pair sources down to the tail
    track [expr {$yC - 1.0}] [expr {$xc - 0.58}] [expr {$xc + 0.58}]
    v1 [expr {$xc - 0.58}] [expr {$yC - 1.0}]
    v1 [expr {$xc + 0.58}] [expr {$yC - 1.0}]
    v2 $xc [expr {$yC - 1.0}]
    v2 $xc $ytail
    riser $xc $ytail [expr {$yC - 1.0}]
}

start div2_cml
set xm -3.6
set xs 3.6
set xedge 8.9

# tails stacked on one vbn bar
dev mb7 0 $yT 0 sky130_fd_pr__nfet_01v8 w 4 l 1 nf 12 guard 0 topc 1 botc 0
dev ma7 0 $yU 0 sky130_fd_pr__nfet_01v8 w 4 l 1 nf 12 guard 0 topc 0 botc 1
for {set j 0} {$j <= 12} {incr j} {
    set x [expr {-7.74 + 1.29 * $j}]
    if {$j % 2} {
        v1 $x $yT
        v1 $x [expr {$yU - 0.8}]
    } else {
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$yT - 2.0}]
        v1 $x [expr {$yU + 0.8}]
    }
}
track $yT -6.45 6.45
track [expr {$yU - 0.8}] -6.45 6.45
track [expr {$yU + 0.8}] [expr {-$xedge + 0.3}] [expr {$xedge - 0.3}]
v1 [expr {-$xedge + 0.3}] [expr {$yU + 0.8}]
v1 [expr {$xedge - 0.3}] [expr {$yU + 0.8}]
set ybar [expr {$yT + $tail_pad}]
rect metal1 -7.575 $ybar 7.575 [expr {$yU + $pad4}]

latch a $xm [expr {$yU - 0.8}]
latch b $xs $yT

# substrate taps
set ytop [expr {$yR + 3.9}]
taps [expr {-$xedge}] 0.0 $xedge 0.6
foreach x [list [expr {-$xedge}] [expr {$xedge - 0.6}]] {
    taps $x 0.0 [expr {$x + 0.6}] $ytop
}

# clocks
set yclkp 10.9
set yclkn 11.5
track $yclkp [expr {$xm - 0.8}] [expr {$xs + 0.8}]
track $yclkn [expr {$xm + 0.8}] [expr {$xs - 0.8}]
stub [expr {$xm - 0.8}] [expr {$yC + $pad4}] $yclkp
stub [expr {$xm + 0.8}] [expr {$yC + $pad4}] $yclkn
stub [expr {$xs - 0.8}] [expr {$yC + $pad4}] $yclkn
stub [expr {$xs + 0.8}] [expr {$yC + $pad4}] $yclkp

# latch crossings
set gate [expr {$yP + $pad4}]
set ymp 19.0
set youtp 18.3
set ymn 17.6
set youtn 16.9
track $ymp [expr {$xm - 0.8}] [expr {$xs - 2.4}]
stub [expr {$xm - 0.8}] $gate $ymp
stub [expr {$xs - 2.4}] $gate $ymp
v2 [expr {$xm + 1.8}] $ymp
riser [expr {$xm + 1.8}] $ymp [expr {$yP + 2.4}]
track $youtp [expr {$xm + 2.4}] [expr {$xs + 1.8}]
stub [expr {$xm + 2.4}] $gate $youtp
stub [expr {$xs - 0.8}] $gate $youtp
v2 [expr {$xs + 1.8}] $youtp
riser [expr {$xs + 1.8}] $youtp [expr {$yP + 2.4}]
track $ymn [expr {$xm - 1.8}] [expr {$xs + 2.4}]
stub [expr {$xm + 0.8}] $gate $ymn
stub [expr {$xs + 2.4}] $gate $ymn
v2 [expr {$xm - 1.8}] $ymn
riser [expr {$xm - 1.8}] $ymn [expr {$yP + 2.4}]
track $youtn [expr {$xm - 2.4}] [expr {$xs + 0.8}]
stub [expr {$xm - 2.4}] $gate $youtn
stub [expr {$xs + 0.8}] $gate $youtn
v2 [expr {$xs - 1.8}] $youtn
riser [expr {$xs - 1.8}] $youtn [expr {$yP + 2.4}]

# supply rail
rect metal1 [expr {$xm - 2.4}] [expr {$yR + 1.8}] [expr {$xs + 2.4}] $ytop

pin vdd metal1 1 [expr {$xm - 2.4}] [expr {$ytop - 0.4}] [expr {$xs + 2.4}] $ytop
pin vss metal1 2 [expr {-$xedge}] 0.0 $xedge 0.6
pin clkp metal2 3 [expr {$xm - 1.0}] [expr {$yclkp - 0.13}] [expr {$xm - 0.6}] [expr {$yclkp + 0.13}]
pin clkn metal2 4 [expr {$xm + 0.6}] [expr {$yclkn - 0.13}] [expr {$xm + 1.0}] [expr {$yclkn + 0.13}]
pin outp metal1 5 [expr {$xs + 1.4}] [expr {$yP + 2.2}] [expr {$xs + 2.0}] [expr {$yP + 2.6}]
pin outn metal1 6 [expr {$xs - 2.0}] [expr {$yP + 2.2}] [expr {$xs - 1.4}] [expr {$yP + 2.6}]
pin vbn metal1 7 -0.6 $ybar 0.6 [expr {$ybar + 0.23}]

finish div2_cml


# div_inbuf

set yT 3.2
set yG 6.2
set yP 9.0
set yL 14.9
set xcap 7.6
set xedge 14.1

start div_inbuf

# tail
dev m3 0 $yT 0 sky130_fd_pr__nfet_01v8 w 4 l 1 nf 20 guard 0 topc 1 botc 0
for {set j 0} {$j <= 20} {incr j} {
    set x [expr {-12.9 + 1.29 * $j}]
    if {$j % 2} {
        v1 $x $yT
    } else {
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [expr {$yT - 2.0}]
    }
}
track $yT -11.61 11.61
set ybar [expr {$yT + $tail_pad}]
rect metal1 -12.735 $ybar 12.735 [expr {$ybar + 0.23}]

# input pair and miller devices
dev m4 -2.4 $yP 0 {*}$pair2
dev m1 -0.8 $yP 0 {*}$pair4
dev m2 0.8 $yP 0 {*}$pair4
dev m5 2.4 $yP 0 {*}$pair2
track [expr {$yP - 0.6}] -0.58 0.58
v1 -0.58 [expr {$yP - 0.6}]
v1 0.58 [expr {$yP - 0.6}]
v2 0 [expr {$yP - 0.6}]
v2 0 $yT
riser 0 $yT [expr {$yP - 0.6}]

# outputs
set youtp 11.8
set youtn 12.4
foreach x {-2.62 -2.18} {
    rect metal1 [expr {$x - 0.115}] [expr {$yP + 1.0}] [expr {$x + 0.115}] $youtp
    v1 $x $youtp
}
foreach x {2.18 2.62} {
    rect metal1 [expr {$x - 0.115}] [expr {$yP + 1.0}] [expr {$x + 0.115}] $youtn
    v1 $x $youtn
}
rect metal1 0.905 [expr {$yP + 2.0}] 1.135 $youtp
v1 1.02 $youtp
rect metal1 -1.135 [expr {$yP + 2.0}] -0.905 $youtn
v1 -1.02 $youtn
track $youtp -2.62 1.02
track $youtn -1.02 2.62

# loads and level shift
dev r6 -1.6 $yL 0 sky130_fd_pr__res_high_po_0p69 w 0.69 l 2 guard 0
dev r5 1.6 $yL 0 sky130_fd_pr__res_high_po_0p69 w 0.69 l 2 guard 0
dev r7 0 $yL 0 sky130_fd_pr__res_high_po_1p41 w 1.41 l 1 guard 0
v1 -1.6 $youtp
v1 1.6 $youtn
rect metal1 -1.895 [expr {$yL + 2.3}] 1.895 [expr {$yL + 3.05}]
v12 0 [expr {$yL - 1.5}]

# bias banks, r1 and r3 on the left and r2 and r4 on the right, counted from the middle.
# r4 is drawn in 10 um segments and the rest in 5 um, with every bottom end level.
set bottom 6.33
foreach side {-1 1} {
    for {set k 0} {$k < 9} {incr k} {
        set x [expr {$side * (4.3 + $k)}]
        if {$side > 0 && $k >= 4} {
            dev rb$side$k $x [expr {$bottom + 7.05}] 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 10 guard 0
        } else {
            dev rb$side$k $x [expr {$bottom + 4.55}] 0 sky130_fd_pr__res_high_po_0p35 w 0.35 l 5 guard 0
        }
    }
    foreach k {1 3 5 7} {
        set x [expr {$side * (4.3 + $k + 0.5)}]
        rect metal1 [expr {$x - 0.625}] $bottom [expr {$x + 0.625}] [expr {$bottom + 0.4}]
    }
    foreach k {0 2 4 6} {
        set x [expr {$side * (4.3 + $k + 0.5)}]
        set top [expr {($side > 0 && $k >= 4) ? $bottom + 14.1 : $bottom + 9.1}]
        rect metal1 [expr {$x - 0.625}] [expr {$top - 0.4}] [expr {$x + 0.625}] $top
    }
}

# bias node
set ybias 7.3
track $ybias -7.3 7.3
v1 -7.3 $ybias
v1 7.3 $ybias

# gates and coupling capacitors
dev c1 [expr {-$xcap}] $yP 0 sky130_fd_pr__cap_mim_m3_1 w 4 l 4
dev c2 $xcap $yP 1 sky130_fd_pr__cap_mim_m3_1 w 4 l 4
foreach side {-1 1} {
    track $yG [expr {$side > 0 ? 0.8 : -4.8}] [expr {$side > 0 ? 4.8 : -0.8}]
    stub [expr {$side * 2.4}] [expr {$yP + $pad2}] $yG
    stub [expr {$side * 0.8}] [expr {$yP + $pad4}] $yG
    v1 [expr {$side * 4.3}] $yG
    v2 [expr {$side * 4.8}] $yG
    riser [expr {$side * 4.8}] $yG [expr {$yP - 2.0}]
}

# supply rail and the vss end of r4
set yvdd [expr {$bottom + 14.4}]
rect metal1 -12.425 [expr {$bottom + 8.9}] -12.175 $yvdd
rect metal1 -12.9 $yvdd 12.9 [expr {$yvdd + 0.6}]
v12 0 [expr {$yvdd + 0.3}]
riser 0 [expr {$yL - 1.5}] [expr {$yvdd + 0.3}]
rect metal1 12.175 [expr {$bottom + 13.7}] [expr {$xedge - 0.6}] [expr {$bottom + 14.1}]

# substrate taps
taps [expr {-$xedge}] 0.0 $xedge 0.6
foreach x [list [expr {-$xedge}] [expr {$xedge - 0.6}]] {
    taps $x 0.0 [expr {$x + 0.6}] [expr {$yvdd + 0.6}]
}

pin vdd metal1 1 -12.9 $yvdd 12.9 [expr {$yvdd + 0.6}]
pin vss metal1 2 [expr {-$xedge}] 0.0 $xedge 0.6
pin inp metal4 3 [expr {-$xcap - 1.5}] [expr {$yP - 1.0}] [expr {-$xcap - 0.5}] [expr {$yP + 1.0}]
pin inn metal4 4 [expr {$xcap + 0.5}] [expr {$yP - 1.0}] [expr {$xcap + 1.5}] [expr {$yP + 1.0}]
pin outp metal2 5 -2.4 [expr {$youtp - 0.13}] -2.0 [expr {$youtp + 0.13}]
pin outn metal2 6 2.0 [expr {$youtn - 0.13}] 2.4 [expr {$youtn + 0.13}]
pin vbn metal1 7 -0.6 $ybar 0.6 [expr {$ybar + 0.23}]

finish div_inbuf
quit -noprompt
