# DEVICE SIZES
# Widths are totals in um, as in xschem/fesk_ssf.sch.
set M1_W 200;   set M1_L 0.65;  set M1_NF 40;   set M1_DUMMIES 1
set I1_W 380;   set I1_L 0.5;   set I1_NF 95;   set I1_ROWS 2
set I2_W 180;   set I2_L 2;     set I2_NF 180;  set I2_ROWS 10
set M2_W 12;    set M2_L 0.5;   set M2_NF 3
set MSH_W 4;    set MSH_L 0.5;  set MSH_NF 1
set RSH_W 0.35; set RSH_L 38
set CSH_W 20;   set CSH_L 20
set CC_W 40;    set CC_L 40

# FLOORPLAN RULES
set ROW_GAP 1.6         ;# between rows; also keeps n-wells of other nets 1.27 apart
set GROUP_GAP 3.0       ;# between the shift group and the main column
set TRUNK_WIDTH 0.8
set TRUNK_PITCH 1.6
# Innermost last: out faces the axis of fesk_followers.
set TRUNKS {avss avdd vbn vbp g x out}

# HELPERS
proc u {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Square via stack centred on (x, y) from one metal to another.
proc stack {x y from to} {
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

proc place {name x y {flip ""}} {
    if {$flip eq ""} {
        getcell $name child 0 0 parent [u $x] [u $y]
    } else {
        getcell $name $flip child 0 0 parent [u $x] [u $y]
    }
    select clear
}

# MOS ROW
# One generator device with its own wiring: gates joined by a metal1 rail under
# the fingers, drains taken up to a metal1 rail over them, sources strapped on
# metal2 across the middle, and taps tied to the sources. Every net leaves on
# metal2 at the right end. End dummies are shorted to the source net, which
# needs an even nf so that both end columns are sources.
proc mos_row {name model w l nf dummies pwell} {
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
        } else {
            lappend drains $x
            vwire metal1 $x $middle [expr {$top + 0.5}] 0.23
        }
    }

    # drain rail
    set drain_y [expr {$top + 0.4}]
    hwire metal1 [expr {[lindex $drains 0] - 0.115}] $right $drain_y 0.4
    stack [expr {$right - 0.25}] $drain_y metal1 metal2
    hwire metal2 [expr {$right - 0.5}] $right $drain_y 0.48

    # gate rail
    set half_pad [expr {$l / 2.0 - 0.02}]
    set gate_x1 [expr {$first + ($dummies + 0.5) * $pitch - $half_pad}]
    set gate_x2 [expr {$first + ($total - $dummies - 0.5) * $pitch + $half_pad}]
    set gate_rail [expr {$gate_y - 0.1}]
    if {$dummies == 0} {
        hwire metal1 $gate_x1 $right $gate_rail 0.43
        stack [expr {$right - 0.25}] $gate_rail metal1 metal2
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

# SETUP
file mkdir build/layout
cd build/layout
# Stale cells would be read back on load.
foreach old [glob -nocomplain *.mag] {file delete $old}
drc off
snap internal
crashbackups stop

# DEVICE CELLS
set rows(m1) [mos_row fesk_ssf_m1 pfet_01v8_lvt [expr {double($M1_W) / $M1_NF}] $M1_L $M1_NF $M1_DUMMIES 0]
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
set rsh_box [kit_cell fesk_ssf_rsh res_high_po_0p35 [list w $RSH_W l $RSH_L guard 0]]
set rsh_body [extent ppolyres]
set csh_box [kit_cell fesk_ssf_csh cap_mim_m3_1 [list w $CSH_W l $CSH_L]]
set csh_plate [extent mimcap]
set csh_strip [extent via3]
set cc_box [kit_cell fesk_ssf_cc cap_mim_m3_1 [list w $CC_W l $CC_L]]
set cc_plate [extent mimcap]
set cc_strip [extent via3]

fresh fesk_ssf
set pins {}                 ;# net, layer, x, y: ends that go to a trunk
set base 1.5                ;# room under the rows for the b entry

# SHIFT GROUP
# MSH, RSH and CSH sit together in the left column, so the level shift can be
# redrawn without moving the main column. Their nets leave on metal4.
lassign $csh_box sx1 sy1 sx2 sy2
set csh_x [expr {-$sx1}]
set csh_y [expr {$base - $sy1}]
place fesk_ssf_csh $csh_x $csh_y
set group_right [expr {$csh_x + $sx2}]
set strip_x [expr {$csh_x + ([lindex $csh_strip 0] + [lindex $csh_strip 2]) / 2.0}]   ;# bottom plate strip
set csh_top [expr {$csh_y + $sy2}]

lassign $rsh_box rx1 ry1 rx2 ry2
lassign $rsh_body bx1 by1 bx2 by2
set rsh_x $csh_x
set rsh_y [expr {$csh_top + 2.5 - $ry1}]
place fesk_ssf_rsh $rsh_x $rsh_y
set head_bottom [expr {$rsh_y + ($ry1 + $by1) / 2.0}]
set head_top [expr {$rsh_y + ($ry2 + $by2) / 2.0}]
stack $rsh_x $head_bottom metal1 metal4
stack $rsh_x $head_top metal1 metal4

# x: RSH bottom head to the CSH bottom plate
vwire metal4 $strip_x $csh_y $head_bottom 0.48
hwire metal4 $rsh_x $strip_x $head_bottom 0.5
lappend pins [list x metal4 $strip_x $head_bottom]

# g: CSH top plate up to the RSH top head
set plate_x [expr {$csh_x + [lindex $csh_plate 0] + 1.0}]
vwire metal4 $plate_x $csh_y $head_top 0.5
hwire metal4 $plate_x $rsh_x $head_top 0.5

set msh [dict get $rows(msh)]
set msh_x [expr {-[dict get $msh x1]}]
set msh_y [expr {$rsh_y + $ry2 + $ROW_GAP - [dict get $msh y1]}]
place fesk_ssf_msh $msh_x $msh_y
set msh_right [expr {$msh_x + [dict get $msh right]}]
set drain_x [expr {$msh_right + 0.6}]
foreach {key net offset} {drain g 0 source avdd 1.0 gate vbp 2.0} {
    set y [expr {$msh_y + [dict get $msh $key]}]
    set x [expr {$drain_x + $offset}]
    hwire metal2 $msh_right $x $y 0.48
    stack $x $y metal2 metal4
    if {$net eq "g"} {
        vwire metal4 $x $head_top $y 0.5
        hwire metal4 $rsh_x $x $head_top 0.5
        lappend pins [list g metal4 $x $head_top]
    } else {
        lappend pins [list $net metal4 $x $y]
    }
    set group_right [expr {max($group_right, $x + 0.3)}]
}
set group_top [expr {$msh_y + [dict get $msh y2]}]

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
    place fesk_ssf_$name $x $cy
    foreach {key net} $nets($name) {
        if {$net eq "b"} {
            set b_x [expr {$x + [dict get $row gate_x]}]
            set b_y [expr {$cy + [dict get $row gate]}]
            stack $b_x $b_y metal1 metal2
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
lassign $cc_box cx1 cy1 cx2 cy2
set cc_x [expr {$main_x - $cx1}]
set cc_y [expr {$y - $cy1}]
place fesk_ssf_cc $cc_x $cc_y
set column_right [expr {max($column_right, $cc_x + $cx2)}]
set cc_top [expr {$cc_y + $cy2}]
set top_plate_x [expr {$cc_x + [lindex $cc_plate 0] + 1.0}]
vwire metal4 $top_plate_x $cc_y [expr {$cc_top + 1.0}] 0.5
lappend pins [list x metal4 $top_plate_x [expr {$cc_top + 1.0}]]
lappend pins [list avss metal4 [expr {$cc_x + ([lindex $cc_strip 0] + [lindex $cc_strip 2]) / 2.0}] $cc_y]
set top [expr {$cc_top + 2.5}]

# TRUNKS
set channel [expr {$column_right + 1.5}]
foreach pin $pins {
    lassign $pin net layer x y
    set channel [expr {max($channel, $x + 1.0)}]
}
set index 0
foreach net $TRUNKS {
    set trunk($net) [expr {$channel + $TRUNK_WIDTH / 2.0 + $index * $TRUNK_PITCH}]
    set low($net) $top
    incr index
}
foreach pin $pins {
    lassign $pin net layer x y
    set tx $trunk($net)
    set width [expr {$layer eq "metal2" ? 0.48 : 0.5}]
    hwire $layer $x $tx $y $width
    stack $tx $y metal3 $layer
    if {$layer eq "metal2"} {stack $tx $y metal2 metal3}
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
gds write fesk_ssf.gds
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
place fesk_ssf $left 0
place fesk_ssf [expr {-$left}] 0 h

set side 1.0
set out_x [expr {$left + $trunk(out)}]
set cross_y [expr {$top + 1.5}]
set port_y [expr {$cross_y + 3.0}]
vwire metal3 $out_x [expr {$top - 0.8}] [expr {$cross_y + 0.4}] 0.8
hwire metal3 $out_x $side $cross_y 0.8
vwire metal3 $side [expr {$cross_y - 0.4}] $port_y 0.8
stack [expr {-$out_x}] [expr {$top - 0.4}] metal3 metal4
vwire metal4 [expr {-$out_x}] [expr {$top - 0.8}] [expr {$cross_y + 0.4}] 0.8
hwire metal4 [expr {-$out_x}] [expr {-$side}] $cross_y 0.8
vwire metal4 [expr {-$side}] [expr {$cross_y - 0.4}] $port_y 0.8

# bias and supply ties
set index 0
foreach net {vbp vbn avdd avss} {
    set y [expr {$tie_y + $index * 1.0}]
    set tx [expr {$left + $trunk($net)}]
    hwire metal4 $tx [expr {-$tx}] $y 0.5
    stack $tx $y metal3 metal4
    stack [expr {-$tx}] $y metal3 metal4
    incr index
}

set b_left [expr {$left + $b_x}]
port_label b_p metal2 [expr {$b_left - 0.2}] 0 [expr {$b_left + 0.2}] 0.4 1
port_label b_n metal2 [expr {-$b_left - 0.2}] 0 [expr {-$b_left + 0.2}] 0.4 2
port_label outp metal4 [expr {-$side - 0.4}] [expr {$port_y - 0.8}] [expr {-$side + 0.4}] $port_y 3
port_label outn metal3 [expr {$side - 0.4}] [expr {$port_y - 0.8}] [expr {$side + 0.4}] $port_y 4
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
# A cell written to GDS a second time in one session loses its rpm layer
# (86/20), so the resistor reads as res_generic_po. Reloading the cells from
# disk first avoids it.
foreach name [cellname list allcells] {
    if {$name ne "fesk_followers" && [string match fesk_ssf* $name]} {flush $name}
}
gds write fesk_followers.gds
set pair_box [cell_box]
puts "CELL fesk_followers [expr {[lindex $pair_box 2] - [lindex $pair_box 0]}] x [expr {[lindex $pair_box 3] - [lindex $pair_box 1]}] um"
quit -noprompt
