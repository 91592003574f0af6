# FOLLOWER SIZES
# Widths are totals in um, as in xschem/fesk_ssf.sch.
set M1_W 200;   set M1_L 0.65;  set M1_NF 40;   set M1_DUMMIES 1
set I1_W 380;   set I1_L 0.5;   set I1_NF 95;   set I1_ROWS 2
set I2_W 180;   set I2_L 2;     set I2_NF 180;  set I2_ROWS 10
set M2_W 12;    set M2_L 0.5;   set M2_NF 4
set MSH_W 4;    set MSH_L 0.5;  set MSH_NF 1
set MD_W 1;     set MD_L 1;     set MD_NF 1
set RSA_W 0.35; set RSA_LEGS 14
set RSH_W 0.35; set RSH_LEGS 16
set SHIFT_LEG 95                ;# drawn leg of RSA and RSH
set RZ_W 2;     set RZ_L 6.5
set CSH_W 10;   set CSH_L 10
set CC_W 46;    set CC_L 46
set RD_W 2;     set RD_L 17
set CD_W 13.5;  set CD_L 13.5

# SETUP
file mkdir build/layout
cd build/layout
# Stale cells would be read back on load.
foreach old [glob -nocomplain *.mag] {file delete $old}
drc off
snap internal
crashbackups stop

array set pin {}
set side 1

# SAMPLER HELPERS
# rectangles of a saved cell by layer, in um
proc rects {file} {
    set result [dict create]
    set layer ""
    set handle [open $file r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend result $layer [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set result fixed [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
        }
    }
    close $handle
    return $result
}

proc fmt {v} { return [format %.3fum $v] }

# Paint in the frame of the current side: x is mirrored on the p side.
proc srect {layer x1 y1 x2 y2} {
    global side
    set a [expr {$side*$x1}]
    set b [expr {$side*$x2}]
    if {$a > $b} { lassign [list $a $b] b a }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [fmt $a] [fmt $y1] [fmt $b] [fmt $y2]
    paint $layer
}

proc spad {layer x y w h} {
    srect $layer [expr {$x-$w/2.}] [expr {$y-$h/2.}] [expr {$x+$w/2.}] [expr {$y+$h/2.}]
}

# Wire of width w between two points, horizontal or vertical.
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w/2.}]
    if {$x1 == $x2} {
        srect $layer [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}]
    } else {
        srect $layer [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}]
    }
}

# Via stack between two metal levels (1 = metal1 ... 5 = metal5, 0 = local interconnect).
proc stack {x y from to} {
    set metal {li m1 m2 m3 m4 m5}
    set pads {0.29 0.32 0.40 0.50 0.50 1.60}
    set cut {mcon via1 via2 via3 via4}
    set cutsize {0.17 0.26 0.28 0.32 1.18}
    for {set level $from} {$level <= $to} {incr level} {
        set size [lindex $pads $level]
        if {$to == 5 && $level == 4} { set size 1.6 }
        spad [lindex $metal $level] $x $y $size $size
    }
    for {set level $from} {$level < $to} {incr level} {
        set size [lindex $cutsize $level]
        spad [lindex $cut $level] $x $y $size $size
    }
}

proc label_at {name layer x y} {
    global side
    box values [fmt [expr {$side*$x}]] [fmt $y] [fmt [expr {$side*$x}]] [fmt $y]
    label $name c $layer
}

# SAMPLER DEVICE CELLS
# Each device is drawn once by the kit's generator into its own cell, and a second cell holds
# its mirror image for the p side, so S1p and S1n are true mirror copies.
proc device {name kind params} {
    global pin
    set cell fesk_sampler_$name
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
    save $cell.mag
    set pin($name) [rects $cell.mag]
    lassign [dict get $pin($name) fixed] x1 y1 x2 y2

    load ${cell}_mirror
    box values [expr {round($x1/0.005)}] [expr {round($y1/0.005)}] [expr {round($x1/0.005)}] [expr {round($y1/0.005)}]
    getcell $cell
    sideways
    select clear
    property FIXED_BBOX "[expr {round(-$x2/0.005)}] [expr {round($y1/0.005)}] [expr {round(-$x1/0.005)}] [expr {round($y2/0.005)}]"
    save ${cell}_mirror.mag
    load fesk_sampler
}

# Place a device with its origin at (x, y) of the current side frame.
proc place {name x y} {
    global pin side
    lassign [dict get $pin($name) fixed] x1 y1 x2 y2
    if {$side > 0} {
        set cell fesk_sampler_$name
        set left [expr {$x + $x1}]
    } else {
        set cell fesk_sampler_${name}_mirror
        set left [expr {-$x - $x2}]
    }
    box values [fmt $left] [fmt [expr {$y + $y1}]] [fmt $left] [fmt [expr {$y + $y1}]]
    getcell $cell
}

proc bbox {name layer} {
    global pin
    set all [dict get $pin($name) $layer]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $all {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# MOS HOOKUP
# Even diffusion strips form net E (bar at +w/4), odd strips net O (bar at -w/4), both on metal2.
# E is reached at the left end of its bar, O at the right end, the gate on its top or bottom bar,
# all lifted to metal3. The well tap joins E unless tie is "apart".
proc mos {name x y {gateside top} {tie E}} {
    global pin
    place $name $x $y
    set p $pin($name)
    set diffc [expr {[dict exists $p ndiffc] ? "ndiffc" : "pdiffc"}]
    set tapc [expr {[dict exists $p psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
    set strips [lsort -real -index 0 [dict get $p $diffc]]
    set xs {}
    foreach r $strips { lappend xs [expr {([lindex $r 0]+[lindex $r 2])/2.}] }
    set hh [lindex [lindex $strips 0] 3]
    set yE [expr {$y + $hh/2.}]
    set yO [expr {$y - $hh/2.}]
    set first [lindex $xs 0]
    set last [lindex $xs end]

    # strips to bars
    set i 0
    set even {}
    set odd {}
    foreach sx $xs {
        set ax [expr {$x + $sx}]
        set yy [expr {$i % 2 == 0 ? $yE : $yO}]
        # On a short finger the two bars would nearly touch, so the vias step outward on metal1.
        if {$hh < 0.5} {
            set vx [expr {$ax + ($i % 2 == 0 ? -0.55 : 0.55)}]
            wire m1 0.29 $ax $yy $vx $yy
            set ax $vx
        }
        if {$i % 2 == 0} { lappend even $ax } else { lappend odd $ax }
        spad m1 $ax $yy 0.29 0.35
        spad via1 $ax $yy 0.26 0.26
        incr i
    }
    set eleft [expr {$x + $first - 0.9}]
    set oright [expr {$x + $last + 0.9}]
    wire m2 0.3 [expr {$eleft - 0.2}] $yE [expr {[lindex $even end] + 0.01}] $yE
    wire m2 0.3 [expr {[lindex $odd 0] - 0.01}] $yO [expr {$oright + 0.2}] $yO
    stack $eleft $yE 2 3
    stack $oright $yO 2 3

    # gate bars; alternating contacts also need the riser on the right
    set tops {}
    set bottoms {}
    foreach r [dict get $p polycont] {
        lassign $r a b c d
        if {$b > 0} { lappend tops [list [expr {($a+$c)/2.}] [expr {($b+$d)/2.}]] } else { lappend bottoms [list [expr {($a+$c)/2.}] [expr {($b+$d)/2.}]] }
    }
    set gx1 1e9; set gx2 -1e9
    foreach c [concat $tops $bottoms] { set gx1 [expr {min($gx1,[lindex $c 0])}]; set gx2 [expr {max($gx2,[lindex $c 0])}] }
    set riser [expr {$last + 0.46}]
    set ytop [expr {$y + [lindex [lindex $tops 0] 1]}]
    set ybot [expr {$y + [lindex [lindex $bottoms 0] 1]}]
    set alternate [expr {[llength $tops] != [llength $bottoms] || [llength $tops] < [llength $xs] - 1}]
    srect m1 [expr {$x+$gx1-0.145}] [expr {$ytop-0.115}] [expr {$x+$gx2+0.145}] [expr {$ytop+0.2}]
    srect m1 [expr {$x+$gx1-0.145}] [expr {$ybot-0.2}] [expr {$x+$gx2+0.145}] [expr {$ybot+0.115}]
    if {$alternate} {
        srect m1 [expr {$x+$gx1-0.145}] [expr {$ytop-0.115}] [expr {$x+$riser+0.15}] [expr {$ytop+0.115}]
        srect m1 [expr {$x+$gx1-0.145}] [expr {$ybot-0.115}] [expr {$x+$riser+0.15}] [expr {$ybot+0.115}]
        srect m1 [expr {$x+$riser-0.15}] [expr {$ybot-0.115}] [expr {$x+$riser+0.15}] [expr {$ytop+0.115}]
    }
    set gy [expr {$gateside eq "top" ? $ytop + 0.2 : $ybot - 0.2}]
    set gx [expr {$x + ($gx1+$gx2)/2.}]
    spad m1 $gx $gy 0.32 0.32
    stack $gx $gy 1 3

    # well tap on the left side of the guard ring
    set ring [lindex [lsort -real -index 0 [dict get $p $tapc]] 0]
    set rx [expr {$x + ([lindex $ring 0]+[lindex $ring 2])/2.}]
    if {$tie eq "E"} {
        spad mcon $rx $yE 0.17 0.17
        spad m1 $rx $yE 0.29 0.35
        spad via1 $rx $yE 0.26 0.26
        set tap [list $eleft $yE]
    } else {
        spad mcon $rx $yO 0.17 0.17
        spad m1 $rx $yO 0.29 0.35
        spad via1 $rx $yO 0.26 0.26
        set tx [expr {$x + $first - 1.8}]
        wire m2 0.35 $rx $yO $tx $yO
        stack $tx $yO 2 3
        set tap [list $tx $yO]
    }
    return [dict create E [list $eleft $yE] O [list $oright $yO] G [list $gx $gy] T $tap]
}

# Place a MOS and hook its terminals to channel tracks: nets lists the nets of E, O, G and T in
# that order, as many as are hooked up.
proc mos_on {name x y nets {gateside top} {tie E}} {
    set m [mos $name $x $y $gateside $tie]
    foreach key [lrange {E O G T} 0 [llength $nets]-1] net $nets {
        hookup $net [dict get $m $key]
    }
}

# deep n-well with the kit's n-well ring and ring tap
proc isolate {x1 y1 x2 y2} {
    global side
    set a [expr {min($side*$x1,$side*$x2)}]
    set b [expr {max($side*$x1,$side*$x2)}]
    box values [fmt $a] [fmt $y1] [fmt $b] [fmt $y2]
    sky130::deep_nwell_draw
}

# metal3 riser from a point to a metal4 track
proc drop {point ytrack} {
    lassign $point x y
    wire m3 0.4 $x $y $x $ytrack
    stack $x $ytrack 3 4
}

load fesk_sampler

# DEVICES
# Generator widths are per finger: W/nf of the schematic.
device ms1 sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 8}
device mdm sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 8}
device min sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1}
device mck sky130_fd_pr__nfet_01v8 {w 0.6 l 0.15 nf 1}
device mch sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1}
device mbp sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1}
device mdc sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1}
device mds sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1}
device mtg sky130_fd_pr__pfet_01v8_lvt {w 5 l 0.35 nf 2}
device mcp sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1}
device mrc sky130_fd_pr__pfet_01v8 {w 8 l 0.15 nf 2}
device mcu sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1}
device rdm sky130_fd_pr__res_high_po_0p35 {w 0.35 l 2}
device rds sky130_fd_pr__res_high_po_0p35 {w 0.35 l 17}
device rmcu sky130_fd_pr__res_high_po_0p35 {w 0.35 l 15}
device cb sky130_fd_pr__cap_mim_m3_1 {w 16 l 16}
device cbot sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
device unit sky130_fd_pr__cap_mim_m3_1 {w 11.03 l 11.03}
device s2 sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 4}
device s3n sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 2}
device s3p sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 4}

# FLOORPLAN
# The cell spans x = -130.4 to 130.4 and y = -55.25 to 40. Top edge, for the followers above:
# b_p at x = -45.5 and b_n at x = 45.5 on metal5 (2 um wide, ending at y = 40), the avss rail
# on metal4 at y = 39.2 to 40.0 and the avdd rail on metal4 at y = 37.8 to 38.6, both across
# the cell width.
set top_edge 40.0
set avdd_y 38.2
set avss_y 39.6
set atrunk 43.5
set phi1_y -52.0
set phi1b_y -54.0
set bottom_edge -55.0
set array_pitch_x 14.2
set array_pitch_y 13.0

# SAMPLING CAPACITOR ARRAY
# 6 x 4 units, the outer ring dummies. Rows 1 and 2 hold p n n p over n p p n, so each side's
# centroid is the array centre and the n units are the p units turned through 180 degrees.
set pattern {{d d d d d d} {d p n n p d} {d n p p n d} {d d d d d d}}
set side 1
lassign [bbox unit mimcap] capx1 capy1 capx2 capy2
set capcx [expr {($capx1+$capx2)/2.}]
lassign [bbox unit metal3] m3x1 m3y1 m3x2 m3y2
set strip {1e9 1e9 -1e9 -1e9}
foreach r [dict get $pin(unit) metal4] {
    if {[lindex $r 0] > $capx2} {
        lassign $strip a b c d
        set strip [list [expr {min($a,[lindex $r 0])}] [expr {min($b,[lindex $r 1])}] [expr {max($c,[lindex $r 2])}] [expr {max($d,[lindex $r 3])}]]
    }
}
lassign $strip sx1 sy1 sx2 sy2
set ring_y [expr {1.5*$array_pitch_y + $sy2 + 1.0}]
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 6} {incr col} {
        set ux [expr {($col-2.5)*$array_pitch_x}]
        set uy [expr {(1.5-$row)*$array_pitch_y}]
        place unit $ux $uy
        if {[lindex [lindex $pattern $row] $col] ne "d"} continue

        # Dummy: the top plate can only leave through via4, so it is strapped on metal5 to the
        # bottom plate's metal4 strip, widened into the gap for the via.
        srect m4 [expr {$ux+$sx1}] [expr {$uy+$sy1}] [expr {$ux+$sx1+1.3}] [expr {$uy+$sy2}]
        stack [expr {$ux+$capcx}] $uy 4 5
        stack [expr {$ux+$sx1+0.65}] $uy 4 5
        wire m5 1.6 [expr {$ux+$capcx}] $uy [expr {$ux+$sx1+0.65}] $uy

        # avss ring on metal4 through the strips of the outer columns and rows
        if {$row == 0} { srect m4 [expr {$ux+$sx1}] [expr {$uy+$sy2-0.1}] [expr {$ux+$sx1+1.3}] $ring_y }
        if {$row == 3} { srect m4 [expr {$ux+$sx1}] [expr {-$ring_y}] [expr {$ux+$sx1+1.3}] [expr {$uy+$sy1+0.1}] }
    }
}
foreach col {0 5} {
    set ux [expr {($col-2.5)*$array_pitch_x}]
    srect m4 [expr {$ux+$sx1}] [expr {-$ring_y}] [expr {$ux+$sx1+1.3}] $ring_y
}
set ring_left [expr {-2.5*$array_pitch_x+$sx1}]
set ring_right [expr {2.5*$array_pitch_x+$sx1+1.3}]
srect m4 $ring_left [expr {$ring_y-0.8}] $ring_right $ring_y
srect m4 $ring_left [expr {-$ring_y}] $ring_right [expr {-$ring_y+0.8}]
# The riser to the avss rail is metal3 to cross the avdd rail, and starts 1.34 um clear of
# the capacitors (Magic's capm.11).
wire m4 1.0 0.0 $ring_y 0.0 [expr {$ring_y+1.2}]
stack 0.0 [expr {$ring_y+1.2}] 3 4
wire m3 0.5 0.0 [expr {$ring_y+1.2}] 0.0 $avss_y
stack 0.0 $avss_y 3 4

# B straps on metal5. Each leaves its trunk along a gap between unit rows and drops onto its own
# units, so no strap crosses a plate of the other B or of a dummy. The middle gap carries one lane
# from each side, so the second inner unit is joined over the plates. Each side's straps are the
# other's turned through 180 degrees, and both trunks are mirror images with equal length.
set btrunk 45.5
set bstrap {
    p 13.0 10.0 {1 0.0 4 0.0}
    p 0.0 -3.0 {2 -4.0 3 0.0}
    n 0.0 3.0 {3 4.0 2 0.0}
    n -13.0 -10.0 {4 0.0 1 0.0}
}
set trunk_bottom -34.0
foreach {net lane row units} $bstrap {
    set sign [expr {$net eq "p" ? -1 : 1}]
    set xs {}
    foreach {col offset} $units {
        set vx [expr {($col-2.5)*$array_pitch_x + $capcx + $offset}]
        stack $vx $row 4 5
        lappend xs $vx
    }
    if {$lane == 0.0} {
        set end [lindex $xs 0]
        wire m5 1.6 $end $lane $end $row
        wire m5 1.6 $end $row [lindex $xs 1] $row
    } else {
        set end [lindex $xs end]
        foreach vx $xs { wire m5 1.6 $vx $lane $vx $row }
    }
    wire m5 1.6 [expr {$sign*$btrunk}] $lane $end $lane
}
foreach sign {-1 1} {
    wire m5 2.0 [expr {$sign*$btrunk}] $trunk_bottom [expr {$sign*$btrunk}] [expr {$top_edge-1.0}]
    srect m5 [expr {$sign*$btrunk-1.0}] [expr {$top_edge-1.0}] [expr {$sign*$btrunk+1.0}] $top_edge
}
label_at b_p metal5 -$btrunk [expr {$top_edge-0.5}]
label_at b_n metal5 $btrunk [expr {$top_edge-0.5}]

# A straps on metal2 under rows 1 and 2, through via2 at the right margin of each bottom plate
set astrap {p 1 8.5 {1 4} n 1 4.5 {2 3} p 2 -4.5 {2 3} n 2 -8.5 {1 4}}
set amargin [expr {($capx2+$m3x2)/2.}]
foreach {net row yy cols} $astrap {
    set sign [expr {$net eq "p" ? -1 : 1}]
    set far [expr {$sign*100}]
    foreach col $cols {
        set ux [expr {($col-2.5)*$array_pitch_x}]
        stack [expr {$ux+$amargin}] $yy 2 3
        set far [expr {$sign < 0 ? max($far, $ux+$amargin) : min($far, $ux+$amargin)}]
    }
    wire m2 0.5 [expr {$sign*$atrunk}] $yy $far $yy
}

# PLATE SWITCHES
# S2p and S2n mirrored about the axis, S3 on the axis below them.
set sw_y -38.0
set bh_y -31.0
set side -1
set s2p [mos s2 8.0 $sw_y bottom apart]
set side 1
set s2n [mos s2 8.0 $sw_y bottom apart]
foreach sw [list $s2p $s2n] sign {-1 1} {
    set side $sign
    # drain to B through metal5
    lassign [dict get $sw O] ox oy
    wire m3 0.4 $ox $oy $ox $bh_y
    stack $ox $bh_y 3 5
    wire m5 1.6 $ox $bh_y $btrunk $bh_y
    # own-A shield on metal4 under the line, so the line's field ends on A (which adds to the
    # sampling capacitance) and not on avss (which divides the held charge)
    srect m4 [expr {$ox + 1.6}] [expr {$bh_y - 1.2}] $btrunk [expr {$bh_y + 1.2}]
    # source to vcmi, gate to phi2, tap to avss
    lassign [dict get $sw E] ex ey
    wire m3 0.4 $ex $ey $ex -44.0
    stack $ex -44.0 3 4
    lassign [dict get $sw G] gx gy
    wire m3 0.4 $gx $gy $gx -45.5
    stack $gx -45.5 3 4
    lassign [dict get $sw T] tx ty
    wire m3 0.4 $tx $ty $tx -47.0
    stack $tx -47.0 3 4
}
set side 1
wire m4 0.5 -20.0 -44.0 20.0 -44.0
wire m4 0.5 -20.0 -45.5 20.0 -45.5

# S3 on the axis, with A_p from the left and A_n from the right on metal4
set s3n [mos s3n 0.0 -38.5 bottom apart]
set s3p [mos s3p 0.0 -30.5 top apart]
drop [dict get $s3n E] -35.0
drop [dict get $s3p E] -35.0
drop [dict get $s3n O] -35.0
drop [dict get $s3p O] -35.0
wire m4 0.5 -$atrunk -35.0 [lindex [dict get $s3n E] 0] -35.0
wire m4 0.5 $atrunk -35.0 [lindex [dict get $s3n O] 0] -35.0
drop [dict get $s3n G] -50.0
wire m4 0.5 -3.0 -50.0 3.0 -50.0
drop [dict get $s3n T] -47.0
lassign [dict get $s3p G] gx gy
wire m3 0.4 $gx $gy $gx -27.0
stack $gx -27.0 3 4
wire m4 0.5 $gx -27.0 3.2 -27.0
stack 3.2 -27.0 3 4
wire m3 0.4 3.2 -27.0 3.2 $bottom_edge
lassign [dict get $s3p T] tx ty
wire m3 0.4 $tx $ty $tx -48.5
stack $tx -48.5 3 4

# A trunks on metal2, down to the S3 line. Under each B trunk runs its own A on metal4 as a
# shield, so the trunk's field ends on A, which adds to the sampling capacitance, and not on
# avss, which divides the held charge. The shield stops short of the switches' metal4 tracks
# (y = -4.7 to 15.7) and of the avdd rail; its upper piece hangs from the A trunk, which rises
# past the tracks on metal2.
foreach sign {-1 1} {
    set side $sign
    wire m2 0.6 $atrunk 17.0 $atrunk -35.0
    stack $atrunk -35.0 2 4
    stack $atrunk 17.0 2 4
    wire m4 0.5 $atrunk -35.0 $btrunk -35.0
    srect m4 [expr {$btrunk - 1.3}] -35.25 [expr {$btrunk + 1.3}] -5.2
    srect m4 $atrunk 16.7 $btrunk 17.3
    srect m4 [expr {$btrunk - 1.3}] 16.2 [expr {$btrunk + 1.3}] [expr {$avdd_y - 0.4 - 0.45}]
    set side 1
}

# BOTTOM LINES
wire m4 0.5 -130.0 -47.0 130.0 -47.0
wire m4 0.5 -130.0 -48.5 130.0 -48.5
wire m4 0.5 -130.0 $phi1_y 130.0 $phi1_y
wire m4 0.5 -130.0 $phi1b_y 130.0 $phi1b_y
# avss shield between phi1 and phi1b, which otherwise couple 27 fF along the cell
set shield_y [expr {($phi1_y + $phi1b_y)/2.}]
wire m4 0.3 -130.0 $shield_y 130.0 $shield_y
set side 1
label_at vcmi metal4 0.0 -44.0
label_at phi2 metal4 0.0 -45.5
label_at phi3 metal4 -2.0 -50.0
label_at phi3b metal3 3.2 [expr {$bottom_edge+0.2}]
label_at phi1 metal4 0.0 $phi1_y
label_at phi1b metal4 0.0 $phi1b_y
label_at a_p metal2 -$atrunk 0.0
label_at a_n metal2 $atrunk 0.0

# TOP RAILS
wire m4 0.8 -130.0 $avdd_y 130.0 $avdd_y
wire m4 0.8 -130.0 $avss_y 130.0 $avss_y
label_at avdd metal4 10.0 $avdd_y
label_at avss metal4 10.0 $avss_y
foreach sign {-1 1} {
    set side $sign
    wire m3 0.5 129.0 $avdd_y 129.0 -48.5
    stack 129.0 $avdd_y 3 4
    stack 129.0 -48.5 3 4
    wire m3 0.5 127.5 $avss_y 127.5 $shield_y
    stack 127.5 $avss_y 3 4
    stack 127.5 -47.0 3 4
    stack 127.5 $shield_y 3 4
}

# BOOTSTRAPPED SWITCHES
# Drawn in the n-side frame (x outward from the axis) and mirrored for the p side. NMOS sit in
# a row below a channel of metal4 tracks, PMOS and the boost capacitors above it, so the boosted
# nets (gate, top) stay outside the B trunks and never come near the other side's A.
# NMOS drop up to their own channel and PMOS and capacitors down to theirs, so no riser of one
# row can meet a riser of the other; the channels are joined at the outer end.
# gate and ctl move in opposite directions at a track start, and so do phi1 and phi1b, so a
# quiet track sits between each pair. ctl takes the outer track of each channel, away from gate
# and phi1, because any coupling from their edges lifts it above avdd.
set tracks {
    n {ctl -4.5 avss -3.5 bot -2.5 gate -1.5 mid -0.5 delayed 0.5 dummy 1.5 in 2.5 phi1 3.5 avdd 4.5 phi1b 5.5 out 6.5}
    p {gate 9.5 top 10.5 phi1 11.5 avdd 12.5 bot 13.5 avss 14.5 ctl 15.5}
}
set channel n

# Centres of a row of devices, from the edges of their wells, with a gap between wells.
proc chain {names start gap layer} {
    global pin
    set result {}
    set x $start
    foreach name $names {
        lassign [bbox $name $layer] x1 y1 x2 y2
        lappend result [expr {$x - $x1}]
        set x [expr {$x - $x1 + $x2 + $gap}]
    }
    return [list $result $x]
}

proc track {net} {
    global tracks channel
    return [dict get [dict get $tracks $channel] $net]
}

proc hookup {net point} {
    global taps channel
    drop $point [track $net]
    dict lappend taps "$channel $net" [lindex $point 0]
}

# As mos_on, but the gate is carried on metal2 to a riser beside the anchor terminal (E, O or G)
# at the offset given, so that a quiet drain does not run beside its own gate's riser.
proc mos_jog {name x y nets jog {gateside top} {tie E}} {
    set m [mos $name $x $y $gateside $tie]
    lassign $jog anchor offset
    lassign [dict get $m G] gx gy
    set jx [expr {[lindex [dict get $m $anchor] 0] + $offset}]
    wire m2 0.3 $gx $gy $jx $gy
    stack $jx $gy 2 3
    dict set m G [list $jx $gy]
    foreach key [lrange {E O G T} 0 [llength $nets]-1] net $nets {
        hookup $net [dict get $m $key]
    }
}

proc well_box {names centres y grow} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $names cx $centres {
        lassign [bbox $name pwell] a b c d
        set x1 [expr {min($x1,$cx+$a)}]; set x2 [expr {max($x2,$cx+$c)}]
        set y1 [expr {min($y1,$y+$b)}]; set y2 [expr {max($y2,$y+$d)}]
    }
    return [list [expr {$x1-$grow}] [expr {$y1-$grow}] [expr {$x2+$grow}] [expr {$y2+$grow}]]
}

proc bootstrap {sign inport} {
    global side tracks channel taps pin avdd_y avss_y phi1_y phi1b_y bottom_edge atrunk
    set side $sign
    set taps [dict create]
    set channel n
    set ny -12.0
    set py 26.0
    set grow 1.65

    # Isolated p-wells: out (MDM), bot (S1, MIN, MCH, MCK), mid (MDC), 6.4 um apart for the
    # deep n-well spacing. MDM goes nearest the array because all its terminals are A, and S1
    # opens the bot well on the same side.
    lassign [chain {mdm} [expr {47.0+$grow}] 1.6 pwell] xout end
    lassign [chain {ms1 min mch mck} [expr {$end-1.6+$grow+6.4+$grow}] 1.6 pwell] xbot end
    lassign [chain {mdc} [expr {$end-1.6+$grow+6.4+$grow}] 1.6 pwell] xmid end
    lassign [chain {mds mbp rdm} [expr {$end-1.6+$grow+3.0}] 1.6 pwell] xsub end
    # 3 um between the resistors, for the risers beside each
    lassign [chain {rds} [expr {$end+1.4}] 1.6 pwell] xrds end
    foreach names {{mdm} {ms1 min mch mck} {mdc}} centres [list $xout $xbot $xmid] {
        lassign [well_box $names $centres $ny $grow] x1 y1 x2 y2
        isolate $x1 $y1 $x2 $y2
        # ring tap taken out to the left, clear of the devices' risers
        set ringx [expr {$x1-0.03}]
        set ringy [expr {($y1+$y2)/2.}]
        stack $ringx $ringy 0 2
        wire m2 0.35 $ringx $ringy [expr {$ringx-1.0}] $ringy
        stack [expr {$ringx-1.0}] $ringy 2 3
        hookup avdd [list [expr {$ringx-1.0}] $ringy]
    }
    set inx [expr {[lindex $xout 0] + 7.7}]

    mos_on mdm [lindex $xout 0] $ny {out out dummy}
    mos_on ms1 [lindex $xbot 0] $ny {in out gate bot} top apart
    mos_on min [lindex $xbot 1] $ny {bot in gate}
    # ctl risers keep clear of gate and phi1, whose edges lift ctl above avdd at a track start:
    # MCH's gate joins MIN's riser, and MCK's phi1 rises 3.9 um beyond its ctl riser.
    mos_jog mch [lindex $xbot 2] $ny {bot ctl gate} [list G [expr {[lindex $xbot 1] - [lindex $xbot 2]}]]
    mos_jog mck [lindex $xbot 3] $ny {bot ctl phi1} {O 3.9}
    mos_on mdc [lindex $xmid 0] $ny {mid gate avdd}
    mos_on mds [lindex $xsub 0] $ny {avss mid delayed}
    mos_on mbp [lindex $xsub 1] $ny {avss bot phi1b}

    # Gate resistors: top end to MDM's gate (RDM) or MDS's gate (RDS), bottom end to phi1b,
    # guard ring to avss. RDS hangs below the row with its top level with RDM's.
    lassign [bbox rdm pwell] a b c top_rdm
    lassign [bbox rds pwell] a b c top_rds
    set xs [list [lindex $xsub 2] [lindex $xrds 0]]
    set ys [list $ny [expr {$ny + $top_rdm - $top_rds}]]
    foreach name {rdm rds} rx $xs ry $ys net {dummy delayed} {
        place $name $rx $ry
        lassign [bbox $name xpolycontact] a b c d
        stack $rx [expr {$ry+$d-0.3}] 1 3
        hookup $net [list $rx [expr {$ry+$d-0.3}]]
        stack $rx [expr {$ry+$b+0.3}] 1 2
        wire m2 0.35 $rx [expr {$ry+$b+0.3}] [expr {$rx+1.5}] [expr {$ry+$b+0.3}]
        stack [expr {$rx+1.5}] [expr {$ry+$b+0.3}] 2 3
        hookup phi1b [list [expr {$rx+1.5}] [expr {$ry+$b+0.3}]]
        set ring [lindex [lsort -real -index 0 [dict get $pin($name) psubdiffcont]] 0]
        set ringx [expr {$rx + ([lindex $ring 0]+[lindex $ring 2])/2.}]
        set ringy [expr {$ry + 2.5}]
        stack $ringx $ringy 0 2
        wire m2 0.35 $ringx $ringy [expr {$rx-1.5}] $ringy
        stack [expr {$rx-1.5}] $ringy 2 3
        hookup avss [list [expr {$rx-1.5}] $ringy]
    }

    # Upper row: the bottom-plate capacitor, the boost capacitor over S1, then the PMOS (MTG and
    # MRC on the top well, MCP and MCU on avdd, every well 18 um clear of the deep n-wells) and
    # RMCU, which feeds MCU's gate from phi1.
    set channel p
    lassign [bbox cb metal3] a b c d
    set cbx [expr {62.0 - $a}]
    place cb $cbx $py
    lassign [bbox cbot metal3] a2 b2 c2 d2
    set cbot_x [expr {62.0 - 2.0 - $c2}]
    place cbot $cbot_x $py
    # The same for ctl here: MTG's ctl riser goes left of its top riser and MCP's gate rises
    # between two avdd risers.
    lassign [chain {mtg mrc} [expr {$cbx + $c + 2.0}] 1.6 nwell] xp end
    lassign [chain {mcp mcu} [expr {$end + 0.6}] 1.6 nwell] xq end
    mos_jog mtg [lindex $xp 0] $py {top gate ctl} {E -1.0} bottom
    mos_on mrc [lindex $xp 1] $py {top avdd gate} bottom
    mos_jog mcp [lindex $xq 0] $py {avdd ctl gate} {E -1.035} bottom
    set mu [mos mcu [lindex $xq 1] $py bottom]
    hookup avdd [dict get $mu E]
    hookup ctl [dict get $mu O]

    # RMCU stands upright beside MCU: its lower head drops to phi1, its upper head takes MCU's
    # gate over a metal3 riser 1.2 um clear of MCU's ctl riser, and its ring goes to avss.
    lassign [chain {rmcu} [expr {$end + 1.6}] 1.6 pwell] xr end
    set rx [lindex $xr 0]
    lassign [bbox rmcu pwell] a3 b3 c3 d3
    set ry [expr {16.0 - $b3}]
    place rmcu $rx $ry
    lassign [bbox rmcu xpolycontact] a3 b3 c3 d3
    set head [expr {$ry + $d3 - 0.3}]
    set foot [expr {$ry + $b3 + 0.3}]
    lassign [dict get $mu G] gx gy
    set jx [expr {[lindex [dict get $mu O] 0] + 1.2}]
    wire m2 0.3 $gx $gy $jx $gy
    stack $jx $gy 2 3
    wire m3 0.4 $jx $gy $jx $head
    wire m3 0.4 $jx $head $rx $head
    stack $rx $head 1 3
    stack $rx $foot 1 3
    hookup phi1 [list $rx $foot]
    set ring [lindex [lsort -real -index 0 [dict get $pin(rmcu) psubdiffcont]] end]
    set ringx [expr {$rx + ([lindex $ring 0]+[lindex $ring 2])/2.}]
    stack $ringx $foot 0 2
    wire m2 0.35 $ringx $foot [expr {$rx+1.5}] $foot
    stack [expr {$rx+1.5}] $foot 2 3
    hookup avss [list [expr {$rx+1.5}] $foot]

    # Top plates leave through metal5 and land on metal3 clear of the capacitor.
    foreach cell {cb cbot} cx [list $cbx $cbot_x] net {top bot} bottom [list $b $b2] {
        set cc [bbox $cell mimcapcontact]
        set ccx [expr {$cx + ([lindex $cc 0]+[lindex $cc 2])/2.}]
        set land [expr {$py + $bottom - 2.0}]
        stack $ccx [expr {$py - 2.0}] 4 5
        wire m5 1.6 $ccx [expr {$py - 2.0}] $ccx $land
        stack $ccx $land 3 5
        hookup $net [list $ccx $land]
    }
    foreach cx [list $cbx $cbot_x] right [list $c $c2] bottom [list $b $b2] net {bot avss} {
        set plate [expr {$cx + $right - 1.0}]
        hookup $net [list $plate [expr {$py + $bottom + 0.3}]]
    }

    # channels joined beyond the last riser
    set xmax 0
    dict for {key xs} $taps { foreach x $xs { set xmax [expr {max($xmax,$x)}] } }
    set joint [expr {$xmax + 1.5}]
    foreach net {gate avdd phi1 avss bot ctl} {
        set yn [dict get [dict get $tracks n] $net]
        set yp [dict get [dict get $tracks p] $net]
        wire m3 0.4 $joint $yn $joint $yp
        stack $joint $yn 3 4
        stack $joint $yp 3 4
        dict lappend taps "n $net" $joint
        dict lappend taps "p $net" $joint
        set joint [expr {$joint + 1.0}]
    }

    # tracks, and the ends that leave the block
    set channel n
    dict lappend taps "n out" $atrunk
    stack $atrunk [track out] 2 4
    dict lappend taps "n in" $inx
    wire m3 0.5 $inx [track in] $inx $bottom_edge
    stack $inx [track in] 3 4
    label_at $inport metal3 $inx [expr {$bottom_edge+0.3}]
    foreach {net x y} [list avdd 129.0 $avdd_y avss 127.5 $avss_y phi1 125.5 $phi1_y phi1b 121.0 $phi1b_y] {
        dict lappend taps "n $net" $x
        stack $x [track $net] 3 4
        if {$net eq "phi1" || $net eq "phi1b"} {
            wire m3 0.5 $x [track $net] $x $y
            stack $x $y 3 4
        }
    }
    dict for {key xs} $taps {
        lassign $key channel net
        set xs [lsort -real $xs]
        wire m4 0.4 [lindex $xs 0] [track $net] [lindex $xs end] [track $net]
    }
}

bootstrap -1 inp
bootstrap 1 inn

set side 1
select top cell
puts "CELL fesk_sampler [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
save fesk_sampler.mag

# FLOORPLAN RULES
set ROW_GAP 1.6         ;# between rows; also keeps n-wells of other nets 1.27 apart
set GROUP_GAP 3.0       ;# between the shift group and the main column
set TRUNK_WIDTH 0.8
set TRUNK_PITCH 1.6
# Innermost last: out faces the axis of fesk_followers.
set TRUNKS {avss avdd vbn vbp g x out}

# FOLLOWER HELPERS
proc u {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Square via stack centred on (x, y) from one metal to another.
proc stack_metals {x y from to} {
    set metals {locali metal1 metal2 metal3 metal4}
    set cuts {viali via1 via2 via3}
    set halves {0.085 0.13 0.15 0.16}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level < $last} {incr level} {
        set half [lindex $halves $level]
        set pad [expr {$half + 0.09}]
        rect [lindex $metals $level] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $metals [expr {$level + 1}]] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Bounding box of a layer in the cell being edited, in um.
proc extent {layer} {
    select top cell
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $index
}

proc cell_box {} {
    select top cell
    set found [box values]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

proc fresh {name} {
    load $name
    select top cell
    erase *
    select clear
}

proc put_cell {name x y {flip ""} {instance ""}} {
    if {$flip eq ""} {
        getcell $name child 0 0 parent [u $x] [u $y]
    } else {
        getcell $name $flip child 0 0 parent [u $x] [u $y]
    }
    if {$instance ne ""} {identify $instance}
    select clear
}

# MOS ROW
# One generator device with its own wiring: gates joined by a metal1 rail under
# the fingers, drains taken up to a metal1 rail over them, sources strapped on
# metal2 across the middle, and taps tied to the sources. Every net leaves on
# metal2 at the right end. End dummies are shorted to the source net, which
# needs an even nf so that both end columns are sources.
proc mos_row {name model w l nf dummies pwell {drain_metal full}} {
    if {$dummies > 0 && $nf % 2} {error "$name: end dummies need an even nf"}
    fresh $name
    set total [expr {$nf + 2 * $dummies}]
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $total
    dict set params guard 0
    dict set params topc 0
    dict set params botc 1
    if {$drain_metal eq "top"} { dict set params viadrn -25 }
    sky130::sky130_fd_pr__${model}_draw $params

    if {$pwell} {
        set contact ndiffc
        set tap psubdiff
        set tapcontact psubdiffcont
    } else {
        set contact pdiffc
        set tap nsubdiff
        set tapcontact nsubdiffcont
    }
    lassign [extent $contact] cx1 cy1 cx2 cy2
    lassign [extent polycont] px1 py1 px2 py2
    lassign [cell_box] bx1 by1 bx2 by2
    set pitch [expr {($cx2 - $cx1 - 0.17) / $total}]
    set first [expr {$cx1 + 0.085}]
    set top [expr {$cy2 + 0.06}]
    set bottom [expr {$cy1 - 0.06}]
    set middle [expr {($top + $bottom) / 2.0}]
    set height [expr {$top - $bottom}]
    set gate_y [expr {($py1 + $py2) / 2.0}]
    set right [expr {$bx2 + 1.0}]

    # source strap
    set strap [expr {min(0.3 * $height, 1.0)}]
    set via [expr {$strap - 0.1}]
    set tap_x [expr {$first - 0.145 - 0.45 - 0.3}]
    hwire metal2 [expr {$tap_x - 0.2}] $right $middle [expr {2 * $strap}]

    # columns
    set drains {}
    for {set column 0} {$column <= $total} {incr column} {
        set x [expr {$first + $column * $pitch}]
        set active [expr {$column - $dummies}]
        if {$column < $dummies || $column > $total - $dummies || $active % 2 == 0} {
            rect metal1 [expr {$x - 0.16}] [expr {$middle - $via - 0.06}] [expr {$x + 0.16}] [expr {$middle + $via + 0.06}]
            rect via1 [expr {$x - 0.13}] [expr {$middle - $via}] [expr {$x + 0.13}] [expr {$middle + $via}]
            # the end columns keep their contacts only at the top, like the drains
            if {$drain_metal eq "top" && ($column == 0 || $column == $total)} {
                vwire metal1 $x $middle [expr {$top - 0.1}] 0.23
            }
        } else {
            lappend drains $x
            if {$drain_metal eq "top"} {
                vwire metal1 $x [expr {$top - 0.25 * $height}] [expr {$top + 0.5}] 0.23
            } else {
                vwire metal1 $x $middle [expr {$top + 0.5}] 0.23
            }
        }
    }

    # drain rail
    set drain_y [expr {$top + 0.4}]
    hwire metal1 [expr {[lindex $drains 0] - 0.115}] $right $drain_y 0.4
    stack_metals [expr {$right - 0.25}] $drain_y metal1 metal2
    hwire metal2 [expr {$right - 0.5}] $right $drain_y 0.48

    # gate rail
    set half_pad [expr {$l / 2.0 - 0.02}]
    set gate_x1 [expr {$first + ($dummies + 0.5) * $pitch - $half_pad}]
    set gate_x2 [expr {$first + ($total - $dummies - 0.5) * $pitch + $half_pad}]
    set gate_rail [expr {$gate_y - 0.1}]
    if {$dummies == 0} {
        hwire metal1 $gate_x1 $right $gate_rail 0.43
        stack_metals [expr {$right - 0.25}] $gate_rail metal1 metal2
        hwire metal2 [expr {$right - 0.5}] $right $gate_rail 0.48
    } else {
        hwire metal1 $gate_x1 $gate_x2 $gate_rail 0.43
    }

    # dummy gates to their outer column
    for {set index 0} {$index < $dummies} {incr index} {
        foreach {column finger} [list $index $index [expr {$total - $index}] [expr {$total - $index - 1}]] {
            set x [expr {$first + $column * $pitch}]
            set xf [expr {$first + ($finger + 0.5) * $pitch}]
            vwire metal1 $x [expr {$gate_y - 0.115}] $middle 0.23
            hwire metal1 $x $xf [expr {$gate_y}] 0.23
        }
    }

    # tap strips
    # A strip under the gate pads keeps every finger within the 15 um latch-up
    # reach of a tap; the short strip at the left end ties it to the sources.
    set strip_top [expr {$gate_y - 0.415}]
    set strip_bottom [expr {$strip_top - 0.5}]
    set strip_end [expr {$first + $total * $pitch + 0.145}]
    rect $tap [expr {$tap_x - 0.3}] $strip_bottom $strip_end $strip_top
    rect $tapcontact [expr {$tap_x - 0.18}] [expr {$strip_bottom + 0.165}] [expr {$strip_end - 0.12}] [expr {$strip_top - 0.165}]
    rect locali [expr {$tap_x - 0.26}] [expr {$strip_bottom + 0.165}] [expr {$strip_end - 0.04}] [expr {$strip_top - 0.165}]
    rect $tap [expr {$tap_x - 0.3}] $strip_bottom [expr {$tap_x + 0.3}] $top
    rect $tapcontact [expr {$tap_x - 0.085}] [expr {$bottom + 0.12}] [expr {$tap_x + 0.085}] [expr {$top - 0.12}]
    rect locali [expr {$tap_x - 0.085}] [expr {$strip_bottom + 0.165}] [expr {$tap_x + 0.085}] [expr {$top - 0.04}]
    rect viali [expr {$tap_x - 0.085}] [expr {$bottom + 0.2}] [expr {$tap_x + 0.085}] [expr {$top - 0.2}]
    rect metal1 [expr {$tap_x - 0.16}] [expr {$bottom + 0.14}] [expr {$tap_x + 0.16}] [expr {$top - 0.14}]
    rect via1 [expr {$tap_x - 0.13}] [expr {$middle - $via}] [expr {$tap_x + 0.13}] [expr {$middle + $via}]

    # well
    if {!$pwell} {
        rect nwell [expr {$tap_x - 0.6}] [expr {$strip_bottom - 0.25}] [expr {$bx2 + 0.2}] [expr {$top + 0.2}]
    }

    save $name
    lassign [cell_box] x1 y1 x2 y2
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 gate $gate_rail source $middle drain $drain_y \
        gate_x [expr {($gate_x1 + $gate_x2) / 2.0}] right $right]
}

# Draw one kit device into its own cell and return its box.
proc kit_cell {name model params} {
    fresh $name
    set values [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} $params {dict set values $key $value}
    sky130::sky130_fd_pr__${model}_draw $values
    catch {property FIXED_BBOX {}}
    save $name
    return [cell_box]
}

# Split nf fingers into rows of nearly equal count, longest first.
proc split_rows {nf rows} {
    set counts {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend counts [expr {$nf / $rows + ($row < $nf % $rows ? 1 : 0)}]
    }
    return $counts
}

# FOLLOWER DEVICE CELLS
set rows(m1) [mos_row fesk_ssf_m1 pfet_01v8_lvt [expr {double($M1_W) / $M1_NF}] $M1_L $M1_NF $M1_DUMMIES 0 top]
set rows(m2) [mos_row fesk_ssf_m2 nfet_01v8_lvt [expr {double($M2_W) / $M2_NF}] $M2_L $M2_NF 0 1]
set rows(msh) [mos_row fesk_ssf_msh pfet_01v8 [expr {double($MSH_W) / $MSH_NF}] $MSH_L $MSH_NF 0 0]
set i1_rows {}
foreach count [split_rows $I1_NF $I1_ROWS] {
    if {![info exists rows(i1_$count)]} {
        set rows(i1_$count) [mos_row fesk_ssf_i1_$count pfet_01v8 [expr {double($I1_W) / $I1_NF}] $I1_L $count 0 0]
    }
    lappend i1_rows i1_$count
}
set i2_rows {}
foreach count [split_rows $I2_NF $I2_ROWS] {
    if {![info exists rows(i2_$count)]} {
        set rows(i2_$count) [mos_row fesk_ssf_i2_$count nfet_01v8 [expr {double($I2_W) / $I2_NF}] $I2_L $count 0 1]
    }
    lappend i2_rows i2_$count
}

# RSA and RSH are folds of one leg, so the ratio sees one shape. Magic extracts 14 and 16
# folds of it as 1327.5 and 1517.8 um, and the schematic carries those lengths.
if {$RSA_W != $RSH_W} {error "RSA and RSH must share one leg"}
if {$RSA_LEGS % 2 || $RSH_LEGS % 2} {error "an even fold count keeps both heads at the bottom"}
set leg_l $SHIFT_LEG

proc shift_leg_cell {name legs} {
    global RSH_W leg_l
    set box [kit_cell $name res_high_po_0p35 [list w $RSH_W l $leg_l nx $legs snake 1 guard 0]]
    set heads [extent xpc]
    lassign $heads hx1 hy1 hx2 hy2
    # The folded PCell leaves its heads on local interconnect, so they get mcon and metal1 here.
    foreach x [list [expr {$hx1 + $RSH_W / 2.0}] [expr {$hx2 - $RSH_W / 2.0}]] {
        rect viali [expr {$x - 0.095}] [expr {$hy1 + 0.09}] [expr {$x + 0.095}] [expr {$hy2 - 0.09}]
        rect metal1 [expr {$x - 0.125}] [expr {$hy1 + 0.03}] [expr {$x + 0.125}] [expr {$hy2 - 0.03}]
    }
    save $name
    return [concat $box $heads]
}
lassign [shift_leg_cell fesk_ssf_rsa $RSA_LEGS] ax1 ay1 ax2 ay2 gx1 gy1 gx2 gy2
lassign [shift_leg_cell fesk_ssf_rs $RSH_LEGS] lx1 ly1 lx2 ly2 hx1 hy1 hx2 hy2

# end dummies
# One straight leg as tall as the folded cell, drawn twice to find its l.
lassign [kit_cell fesk_ssf_rsd res_high_po_0p35 [list w $RSH_W l $leg_l guard 0]] dx1 dy1 dx2 dy2
set dummy_l [expr {$leg_l - ($dy2 - $dy1) + ($ly2 - $ly1)}]
set dummy_box [kit_cell fesk_ssf_rsd res_high_po_0p35 [list w $RSH_W l $dummy_l guard 0]]
lassign $dummy_box dx1 dy1 dx2 dy2
set dummy_body [extent ppolyres]
rect metal1 -0.125 [expr {$dy1 + 0.03}] 0.125 [expr {$dy2 - 0.03}]
save fesk_ssf_rsd

# The kit has no generic high_po generator. The 1p41 one draws any wider leg with the same rules.
set rz_box [kit_cell fesk_ssf_rz res_high_po_1p41 [list w $RZ_W l $RZ_L guard 0]]
set rz_body [extent ppolyres]
set rd_box [kit_cell fesk_ssf_rd res_high_po_1p41 [list w $RD_W l $RD_L guard 0]]
set rd_body [extent ppolyres]

# MD, diode-connected, its guard ring the substrate tap
if {$MD_NF != 1} {error "MD is drawn as one finger"}
kit_cell fesk_ssf_md nfet_01v8_lvt [list w $MD_W l $MD_L nf 1 guard 1 topc 0 botc 1]
lassign [extent ndiffc] contact_x1 contact_y1 contact_x2 contact_y2
lassign [extent polycont] poly_x1 poly_y1 poly_x2 poly_y2
set md_source [expr {$contact_x1 + 0.085}]
set md_drain [expr {$contact_x2 - 0.085}]
set md_pin_y $contact_y2
rect metal1 [expr {$poly_x2 - 0.2}] [expr {$poly_y1 - 0.03}] [expr {$md_drain + 0.145}] [expr {$contact_y2 + 0.06}]
stack_metals $md_source $md_pin_y metal1 metal4
stack_metals $md_drain $md_pin_y metal1 metal4
save fesk_ssf_md
set md_box [cell_box]

set csh_box [kit_cell fesk_ssf_csh cap_mim_m3_1 [list w $CSH_W l $CSH_L]]
set csh_plate [extent mimcap]
set csh_strip [extent via3]
set cc_box [kit_cell fesk_ssf_cc cap_mim_m3_1 [list w $CC_W l $CC_L]]
set cc_plate [extent mimcap]
set cc_strip [extent via3]
set cd_box [kit_cell fesk_ssf_cd cap_mim_m3_1 [list w $CD_W l $CD_L]]
set cd_plate [extent mimcap]
set cd_strip [extent via3]

fresh fesk_ssf
set pins {}                 ;# net, layer, x, y: ends that go to a trunk
set base 1.5                ;# room under the rows for the b entry

# SHIFT GROUP
# CSH at the bottom of the left column, the shift legs above it with their heads
# down, then MSH and MD. Nets leave on metal4, and h climbs a lane on the left.
lassign $csh_box sx1 sy1 sx2 sy2
# The legs are wider than CSH, so CSH moves right until the h lane left of them clears x = 0.
set legs_half [expr {0.24 + $ax2 - $ax1 + 0.48 + $dx2 - $dx1 + 1.25}]
set csh_x [expr {max(-$sx1, $legs_half - ([lindex $csh_plate 0] + [lindex $csh_plate 2]) / 2.0)}]
set csh_y [expr {$base - $sy1}]
put_cell fesk_ssf_csh $csh_x $csh_y
set group_right [expr {$csh_x + $sx2}]
set strip_x [expr {$csh_x + ([lindex $csh_strip 0] + [lindex $csh_strip 2]) / 2.0}]   ;# bottom plate strip
set plate_mid [expr {$csh_x + ([lindex $csh_plate 0] + [lindex $csh_plate 2]) / 2.0}]
set csh_top [expr {$csh_y + $sy2}]
lappend pins [list x metal4 $strip_x [expr {$csh_top - 1.0}]]

# shift legs
# RSA left of RSH, both in one orientation with their g heads over the CSH plate's
# middle, and a dummy leg outside each at the PCell's own leg spacing.
set legs_y [expr {$csh_top + 2.5 - $ly1}]
set rsa_x [expr {$plate_mid - 0.24 - $ax2}]
set rsh_x [expr {$plate_mid + 0.24 - $lx1}]
put_cell fesk_ssf_rsa $rsa_x $legs_y
put_cell fesk_ssf_rs $rsh_x $legs_y
set dummy_y [expr {$legs_y + $ly1 - $dy1}]
set dummies [list [expr {$rsa_x + $ax1 - 0.48 - $dx2}] [expr {$rsh_x + $lx2 + 0.48 - $dx1}]]
set group_right [expr {max($group_right, [lindex $dummies 1] + $dx2)}]
foreach x $dummies {put_cell fesk_ssf_rsd $x $dummy_y}

# heads: h on the left, g joined in the middle, x on the right
set head_y [expr {$legs_y + ($hy1 + $hy2) / 2.0}]
set head_h [expr {$rsa_x + $gx1 + $RSH_W / 2.0}]
set head_x [expr {$rsh_x + $hx2 - $RSH_W / 2.0}]
set head_g1 [expr {$rsa_x + $gx2 - $RSH_W / 2.0}]
set head_g2 [expr {$rsh_x + $hx1 + $RSH_W / 2.0}]
rect metal1 [expr {$head_g1 - 0.125}] [expr {$head_y - 0.3}] [expr {$head_g2 + 0.125}] [expr {$head_y + 0.3}]
foreach x [list $head_h $plate_mid $head_x] {stack_metals $x $head_y metal1 metal4}
vwire metal4 $plate_mid [expr {$csh_top - 1.0}] $head_y 0.5
lappend pins [list g metal4 $plate_mid [expr {$csh_top + 1.0}]]
lappend pins [list x metal4 $head_x $head_y]
set lane_x [expr {[lindex $dummies 0] + $dx1 - 1.0}]
hwire metal4 $lane_x $head_h $head_y 0.5

# dummies to avss, over the top of the legs
set dummy_tie_y [expr {$legs_y + $ly2 + 0.7}]
foreach x $dummies {
    set y [expr {$dummy_y + ($dy2 + [lindex $dummy_body 3]) / 2.0}]
    stack_metals $x $y metal1 metal4
    vwire metal4 $x $y $dummy_tie_y 0.5
}
hwire metal4 [lindex $dummies 0] [lindex $dummies 1] $dummy_tie_y 0.5
lappend pins [list avss metal4 [lindex $dummies 0] $dummy_tie_y]

# MSH, its drain down to the h join
set msh [dict get $rows(msh)]
set column_x [expr {$lane_x + 0.8}]
set join_y [expr {$dummy_tie_y + 1.0}]
set msh_x [expr {$column_x - [dict get $msh x1]}]
set msh_y [expr {$join_y + 1.0 - [dict get $msh y1]}]
put_cell fesk_ssf_msh $msh_x $msh_y
set msh_right [expr {$msh_x + [dict get $msh right]}]
set drain_x [expr {$msh_right + 0.6}]
foreach {key net offset} {drain h 0 source avdd 1.0 gate vbp 2.0} {
    set y [expr {$msh_y + [dict get $msh $key]}]
    set x [expr {$drain_x + $offset}]
    hwire metal2 $msh_right $x $y 0.48
    stack_metals $x $y metal2 metal4
    if {$net eq "h"} {
        vwire metal4 $x $join_y $y 0.5
        hwire metal4 $lane_x $x $join_y 0.5
    } else {
        lappend pins [list $net metal4 $x $y]
    }
    set group_right [expr {max($group_right, $x + 0.3)}]
}

# MD above MSH, mirrored so that its drain faces the lane
lassign $md_box mx1 my1 mx2 my2
set md_x [expr {$column_x + $mx2}]
set md_y [expr {$msh_y + [dict get $msh y2] + $ROW_GAP - $my1}]
put_cell fesk_ssf_md $md_x $md_y h
set pin_y [expr {$md_y + $md_pin_y}]
vwire metal4 $lane_x $head_y $pin_y 0.5
hwire metal4 $lane_x [expr {$md_x - $md_drain}] $pin_y 0.5
lappend pins [list x metal4 [expr {$md_x - $md_source}] $pin_y]
set group_right [expr {max($group_right, $md_x - $mx1)}]
set group_top [expr {$md_y + $my2}]

# MAIN COLUMN
# M1 sits lowest, next to the b entry, in its own n-well on out. M2 keeps the
# avdd well of I1 apart from it. I2 follows in rows, and CC caps the column
# with nothing drawn under it.
set main_x [expr {$group_right + $GROUP_GAP}]
set y $base
set order [concat m1 m2 $i1_rows $i2_rows]
set nets(m1) {gate b source out drain x}
set nets(m2) {gate g source avss drain out}
foreach name $i1_rows {set nets($name) {gate vbp source avdd drain out}}
foreach name $i2_rows {set nets($name) {gate vbn source avss drain x}}
set column_right 0
foreach name $order {
    set row [dict get $rows($name)]
    set x [expr {$main_x - [dict get $row x1]}]
    set cy [expr {$y - [dict get $row y1]}]
    put_cell fesk_ssf_$name $x $cy
    foreach {key net} $nets($name) {
        if {$net eq "b"} {
            set b_x [expr {$x + [dict get $row gate_x]}]
            set b_y [expr {$cy + [dict get $row gate]}]
            stack_metals $b_x $b_y metal1 metal2
            vwire metal2 $b_x 0 $b_y 0.4
        } else {
            lappend pins [list $net metal2 [expr {$x + [dict get $row right]}] [expr {$cy + [dict get $row $key]}]]
        }
    }
    set column_right [expr {max($column_right, $x + [dict get $row x2])}]
    set y [expr {$cy + [dict get $row y2] + $ROW_GAP}]
}
# CC must clear the metal4 leaving the shift group.
set y [expr {max($y, $group_top + $ROW_GAP)}]

# Bias and supply ties of fesk_followers cross here, under CC.
set tie_y [expr {$y + 0.5}]
set y [expr {$y + 5.0}]
# A MIM capacitor whose bottom edge sits at y, with its resistor to the left: the resistor's
# lower head onto the top plate, its upper head to x on metal4, the bottom plate to avss.
# Returns the capacitor's top edge.
proc series_rc {cap res y} {
    global main_x column_right pins
    lassign [dict get $cap box] cx1 cy1 cx2 cy2
    set cap_x [expr {$main_x - $cx1}]
    set cap_y [expr {$y - $cy1}]
    put_cell [dict get $cap cell] $cap_x $cap_y
    set column_right [expr {max($column_right, $cap_x + $cx2)}]
    set cap_top [expr {$cap_y + $cy2}]
    set plate_x [expr {$cap_x + [lindex [dict get $cap plate] 0] + 1.0}]
    lassign [dict get $res box] rx1 ry1 rx2 ry2
    set body [dict get $res body]
    set res_x [expr {$main_x - 2.0 - $rx2}]
    set res_y [expr {$cap_y + $cy1 - $ry1}]
    put_cell [dict get $res cell] $res_x $res_y
    set low [expr {$res_y + ($ry1 + [lindex $body 1]) / 2.0}]
    set high [expr {$res_y + ($ry2 + [lindex $body 3]) / 2.0}]
    stack_metals $res_x $low metal1 metal4
    stack_metals $res_x $high metal1 metal4
    hwire metal4 $res_x $plate_x $low 0.5
    vwire metal4 $res_x $high [expr {$cap_top + 1.0}] 0.5
    lappend pins [list x metal4 $res_x [expr {$cap_top + 1.0}]]
    set strip [dict get $cap strip]
    lappend pins [list avss metal4 [expr {$cap_x + ([lindex $strip 0] + [lindex $strip 2]) / 2.0}] $cap_y]
    return $cap_top
}

# RZ left of CC: xz from its lower head onto the top plate, x from its upper head
set cc_top [series_rc [dict create cell fesk_ssf_cc box $cc_box plate $cc_plate strip $cc_strip] \
    [dict create cell fesk_ssf_rz box $rz_box body $rz_body] $y]

# DAMPING BRANCH
# CD above CC and RD left of it, wired as CC and RZ
set cd_top [series_rc [dict create cell fesk_ssf_cd box $cd_box plate $cd_plate strip $cd_strip] \
    [dict create cell fesk_ssf_rd box $rd_box body $rd_body] [expr {$cc_top + 2.5}]]
set top [expr {$cd_top + 2.5}]

# TRUNKS
set trunk_start [expr {$column_right + 1.5}]
foreach entry $pins {
    lassign $entry net layer x y
    set trunk_start [expr {max($trunk_start, $x + 1.0)}]
}
set index 0
foreach net $TRUNKS {
    set trunk($net) [expr {$trunk_start + $TRUNK_WIDTH / 2.0 + $index * $TRUNK_PITCH}]
    set low($net) $top
    incr index
}
foreach entry $pins {
    lassign $entry net layer x y
    set tx $trunk($net)
    set width [expr {$layer eq "metal2" ? 0.48 : 0.5}]
    hwire $layer $x $tx $y $width
    stack_metals $tx $y metal3 $layer
    if {$layer eq "metal2"} {stack_metals $tx $y metal2 metal3}
    set low($net) [expr {min($low($net), $y - 0.4)}]
}
foreach net $TRUNKS {
    vwire metal3 $trunk($net) $low($net) $top $TRUNK_WIDTH
}

# PORTS
port_label b metal2 [expr {$b_x - 0.2}] 0 [expr {$b_x + 0.2}] 0.4 1
set index 2
foreach net {out x vbp vbn avdd avss} {
    set tx $trunk($net)
    port_label $net metal3 [expr {$tx - 0.4}] [expr {$top - 0.8}] [expr {$tx + 0.4}] $top $index
    incr index
}
catch {property FIXED_BBOX {}}
save fesk_ssf
set ssf_box [cell_box]
puts "CELL fesk_ssf [lindex $ssf_box 2] x [lindex $ssf_box 3] um"

# FOLLOWER PAIR
# fesk_ssf on the left drives outn, its mirror on the right drives outp. The
# two outputs swap sides once, above the axis: outn on metal3, outp on metal4,
# each wire the mirror of the other. B enters from below on metal2, so neither
# metal of the crossing carries B.
set axis_gap 2.0
set width [lindex $ssf_box 2]
set left [expr {-$axis_gap / 2.0 - $width}]
fresh fesk_followers
put_cell fesk_ssf $left 0 "" xfp
put_cell fesk_ssf [expr {-$left}] 0 h xfn

set cross_x 1.0
set out_x [expr {$left + $trunk(out)}]
set cross_y [expr {$top + 1.5}]
set port_y [expr {$cross_y + 3.0}]
vwire metal3 $out_x [expr {$top - 0.8}] [expr {$cross_y + 0.4}] 0.8
hwire metal3 $out_x $cross_x $cross_y 0.8
vwire metal3 $cross_x [expr {$cross_y - 0.4}] $port_y 0.8
stack_metals [expr {-$out_x}] [expr {$top - 0.4}] metal3 metal4
vwire metal4 [expr {-$out_x}] [expr {$top - 0.8}] [expr {$cross_y + 0.4}] 0.8
hwire metal4 [expr {-$out_x}] [expr {-$cross_x}] $cross_y 0.8
vwire metal4 [expr {-$cross_x}] [expr {$cross_y - 0.4}] $port_y 0.8

# bias and supply ties
set index 0
foreach net {vbp vbn avdd avss} {
    set y [expr {$tie_y + $index * 1.0}]
    set tx [expr {$left + $trunk($net)}]
    hwire metal4 $tx [expr {-$tx}] $y 0.5
    stack_metals $tx $y metal3 metal4
    stack_metals [expr {-$tx}] $y metal3 metal4
    incr index
}

set b_left [expr {$left + $b_x}]
port_label b_p metal2 [expr {$b_left - 0.2}] 0 [expr {$b_left + 0.2}] 0.4 1
port_label b_n metal2 [expr {-$b_left - 0.2}] 0 [expr {-$b_left + 0.2}] 0.4 2
port_label outp metal4 [expr {-$cross_x - 0.4}] [expr {$port_y - 0.8}] [expr {-$cross_x + 0.4}] $port_y 3
port_label outn metal3 [expr {$cross_x - 0.4}] [expr {$port_y - 0.8}] [expr {$cross_x + 0.4}] $port_y 4
set x_left [expr {$left + $trunk(x)}]
port_label x_p metal3 [expr {$x_left - 0.4}] [expr {$top - 0.8}] [expr {$x_left + 0.4}] $top 5
port_label x_n metal3 [expr {-$x_left - 0.4}] [expr {$top - 0.8}] [expr {-$x_left + 0.4}] $top 6
set index 7
foreach net {vbp vbn avdd avss} offset {0 1 2 3} {
    set y [expr {$tie_y + $offset * 1.0}]
    port_label $net metal4 -0.4 [expr {$y - 0.25}] 0.4 [expr {$y + 0.25}] $index
    incr index
}
save fesk_followers
set pair_box [cell_box]
puts "CELL fesk_followers [expr {[lindex $pair_box 2] - [lindex $pair_box 0]}] x [expr {[lindex $pair_box 3] - [lindex $pair_box 1]}] um"

# CORE
# The followers sit above the sampler, both centred on x = 0. Follower positions are taken
# from the pair as drawn above, so a resized follower needs no edit here.
set side 1
set core_gap 6.0
set followers_y [expr {$top_edge + $core_gap}]
set b_turn [expr {$top_edge + 3.0}]
fresh fesk_core
put_cell fesk_sampler 0 0 "" xsampler
put_cell fesk_followers 0 $followers_y "" xfollowers

# B WIRES
# Each metal5 trunk rises past the rails, drops to metal2 and turns inward to its follower
# entry. The two wires are mirror images, and no boosted gate wire comes near the gap.
set b_entry [expr {abs($b_left)}]
foreach sign {-1 1} {
    set trunk_x [expr {$sign * $btrunk}]
    set entry_x [expr {$sign * $b_entry}]
    srect m5 [expr {$trunk_x - 1.0}] [expr {$top_edge - 0.5}] [expr {$trunk_x + 1.0}] [expr {$b_turn + 0.8}]
    stack $trunk_x $b_turn 2 5
    wire m2 0.4 $trunk_x $b_turn $entry_x $b_turn
    wire m2 0.4 $entry_x $b_turn $entry_x [expr {$followers_y + 0.2}]
}

# SUPPLIES
# avss and avdd run up between the two followers on metal3, under the bias ties. avss lands
# on the sampler's metal3 riser at the axis, so avdd steps aside to reach its own rail.
set avss_x -0.4
set avdd_x 0.4
set avdd_step 2.0
set supply_turn [expr {$top_edge + 2.0}]
set avdd_tie [expr {$followers_y + $tie_y + 2.0}]
set avss_tie [expr {$followers_y + $tie_y + 3.0}]
wire m3 0.5 $avss_x $avss_y $avss_x $avss_tie
stack $avss_x $avss_tie 3 4
wire m3 0.5 $avdd_x $supply_turn $avdd_x $avdd_tie
stack $avdd_x $avdd_tie 3 4
wire m3 0.5 $avdd_x $supply_turn $avdd_step $supply_turn
wire m3 0.5 $avdd_step $supply_turn $avdd_step $avdd_y
stack $avdd_step $avdd_y 3 4

# PORTS
# Each label sits on a patch drawn inside the child's own wire, so no shape changes.
set pair_top [expr {$followers_y + $port_y}]
set ssf_top [expr {$followers_y + $top}]
set x_entry [expr {abs($x_left)}]
set ports [list \
    inp metal3 -59.355 -55.2 -58.855 -54.2 \
    inn metal3 58.855 -55.2 59.355 -54.2 \
    outp metal4 [expr {-$cross_x - 0.4}] [expr {$pair_top - 0.8}] [expr {-$cross_x + 0.4}] $pair_top \
    outn metal3 [expr {$cross_x - 0.4}] [expr {$pair_top - 0.8}] [expr {$cross_x + 0.4}] $pair_top \
    phi1 metal4 -0.5 [expr {$phi1_y - 0.25}] 0.5 [expr {$phi1_y + 0.25}] \
    phi1b metal4 -0.5 [expr {$phi1b_y - 0.25}] 0.5 [expr {$phi1b_y + 0.25}] \
    phi2 metal4 -0.5 -45.75 0.5 -45.25 \
    phi3 metal4 -2.5 -50.25 -1.5 -49.75 \
    phi3b metal3 3.0 -55.2 3.4 -54.2 \
    vcmi metal4 -0.5 -44.25 0.5 -43.75 \
    vbp metal4 -0.4 [expr {$followers_y + $tie_y - 0.25}] 0.4 [expr {$followers_y + $tie_y + 0.25}] \
    vbn metal4 -0.4 [expr {$followers_y + $tie_y + 0.75}] 0.4 [expr {$followers_y + $tie_y + 1.25}] \
    x_p metal3 [expr {-$x_entry - 0.4}] [expr {$ssf_top - 0.8}] [expr {-$x_entry + 0.4}] $ssf_top \
    x_n metal3 [expr {$x_entry - 0.4}] [expr {$ssf_top - 0.8}] [expr {$x_entry + 0.4}] $ssf_top \
    avdd metal3 [expr {$avdd_step - 0.25}] [expr {$avss_y - 0.5}] [expr {$avdd_step + 0.25}] [expr {$avss_y + 0.5}] \
    avss metal3 [expr {$avss_x - 0.25}] [expr {$supply_turn - 0.5}] [expr {$avss_x + 0.25}] [expr {$supply_turn + 0.5}]]
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    port_label $name $layer $x1 $y1 $x2 $y2 $index
    incr index
}

# internal nets named for the benches
foreach {name layer x1 y1 x2 y2} [list \
    a_p metal2 [expr {-$atrunk - 0.3}] -0.5 [expr {-$atrunk + 0.3}] 0.5 \
    a_n metal2 [expr {$atrunk - 0.3}] -0.5 [expr {$atrunk + 0.3}] 0.5 \
    b_p metal2 [expr {-$b_entry - 0.2}] [expr {$b_turn + 1.0}] [expr {-$b_entry + 0.2}] [expr {$b_turn + 2.0}] \
    b_n metal2 [expr {$b_entry - 0.2}] [expr {$b_turn + 1.0}] [expr {$b_entry + 0.2}] [expr {$b_turn + 2.0}]] {
    rect $layer $x1 $y1 $x2 $y2
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}
save fesk_core
set core_box [cell_box]
puts "CELL fesk_core [expr {[lindex $core_box 2] - [lindex $core_box 0]}] x [expr {[lindex $core_box 3] - [lindex $core_box 1]}] um"

# OUTPUT
gds write fesk_core.gds
quit -noprompt
