# ------------------------------------------------------------------------------
# rf_core.tcl - Magic layout of the LNA core, bias and bank
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Sizes (um), as in the schematics
# ------------------------------------------------------------------------------

set finger_w       2.5     ;# M1, M2 and replica finger
set finger_l       0.13
set m1_fingers     74
set m2_fingers     64
set cdc_side       51.6    ;# DC block
set cex_side       7.52
set cout_side      14.28
set ccas_side      63.25   ;# vcas decoupling in lna_core
set r_w            0.5     ;# every rppd
set r_gate_l       11.54   ;# vbias to gate
set r_out_l        9.6     ;# rfout to vss
set r_ref_l        9.62    ;# iref to vbias
set r_top_l        3.62    ;# vdd to vcas
set r_bottom_l     60.0    ;# vcas to vss
set cbias_side     36.51   ;# vbias filter
set cvcas_side     36.51   ;# vcas filter in lna_bias
set unit_side      6.06    ;# bank unit
set switch_w       6.25    ;# bank switch finger
set switch_fingers 4
set pull_w         0.15
set pull_l         2.0
set control_side   11.55   ;# one a unit, on its bit line
set diode_side     0.78    ;# antenna diode on vcas

# ------------------------------------------------------------------------------
# Design currents (mA)
# ------------------------------------------------------------------------------
# The amplifier's is the most M1 drain current that r1_m1_current allows at
# any corner.

set amp_ma         7.0
set iref_ma        0.1
set vcas_ma        0.04    ;# R_top and R_bottom

# ------------------------------------------------------------------------------
# Kit geometry (um)
# ------------------------------------------------------------------------------
# Offsets of the generators' own shapes from a device centre, and the rules
# that set the spacing of what is added here.

set pitch         0.51    ;# finger pitch at l = 0.13
set mim_margin    0.6     ;# Metal5 plate beyond MIM
set ring_width    0.3
set tm1_width     2.0     ;# TopMetal1 is 1.64 at least, wide and far apart
set gap           1.0     ;# between blocks
set strap_width   4.2     ;# Metal3 of d1 and drain, for amp_ma

set out_gds build/gds/rf_core.gds

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Cut arrays that Magic writes into a via area: border, size, space, and the
# wider space of an area larger than the last figure both ways
array set cut_rule {
    contact {0.0   0.16 0.18 0.20 1.51}
    via1    {0.005 0.19 0.22 0.29 1.42}
    via2    {0.005 0.19 0.22 0.29 1.42}
    via3    {0.005 0.19 0.22 0.29 1.42}
    via4    {0.005 0.19 0.22 0.29 1.42}
    via5    {0.1   0.42 0.42 0.42 1e9}
    via6    {0.5   0.9  1.06 1.06 1e9}
}

proc cuts {layer width height} {
    lassign $::cut_rule($layer) border size space wide large
    if {min($width, $height) > $large} {set space $wide}
    set count 1
    foreach length [list $width $height] {
        set count [expr {$count * int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    }
    return $count
}

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
    if {[string match metal* $layer]} {
        lappend ::drawn [list $layer $xa $ya $xb $yb]
    }
    if {[info exists ::cut_rule($layer)]} {
        return [cuts $layer [expr {$xb - $xa}] [expr {$yb - $ya}]]
    }
}

# Metals lo to hi over the box, with vias between them; returns the cuts of
# each via level. TopVia1 needs 0.42 um of TopMetal1 around it, so it is drawn
# well inside the box.
proc stack {lo hi x1 y1 x2 y2} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    set counts {}
    for {set level $lo} {$level < $hi} {incr level} {
        set inset [expr {$level == 5 ? 0.36 : 0.06}]
        lappend counts [rect via$level [expr {min($x1,$x2) + $inset}] [expr {min($y1,$y2) + $inset}] \
            [expr {max($x1,$x2) - $inset}] [expr {max($y1,$y2) - $inset}]]
    }
    return $counts
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    label $name c $layer
    port make
}

# A kit device with its own origin at x, y
proc place {generator x y args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    load rf_core
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
    if {$generator eq "cap_cmim"} {
        set half [expr {[dict get $args w] / 2.0 + 0.6}]
        lappend ::drawn [list metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    return $cell
}

# ------------------------------------------------------------------------------
# Multi-finger MOS geometry (device centre cx, cy)
# ------------------------------------------------------------------------------
# Column j (0 to nf) is a drain when even and a source when odd. By default
# the generator gives each column a Metal2 stub and each gate a Metal2 pad
# above and below.

proc column_x {cx nf j} {
    global pitch
    return [expr {$cx + ($j - $nf / 2.0) * $pitch}]
}

proc gate_x {cx nf k} {
    global pitch
    return [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
}

# Outer half-width of the guard ring
proc ring_half {nf} {
    global pitch
    return [expr {$nf * $pitch / 2.0 + 0.66}]
}

# Via2 from chosen columns' stubs to a Metal3 strap from y1 to y2
proc strap_columns {cx nf w cy parity y1 y2} {
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set x [column_x $cx $nf $j]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Contacts on 30% of the finger width and each column's Metal2 stub on one
# half only. Drains and sources then face each other on short Metal1 columns
# and not at all on Metal2, which keeps the drain and gate wiring capacitance
# low. Returns the contacts, Via1 and Via2 cuts of a column.
set contact_cover 30

proc half_columns {cx nf w cy parity half} {
    global contact_cover
    set stub  [expr {$w / 2.0 - 0.135}]
    set metal [expr {($w / 2.0 - 0.07) * $contact_cover / 100.0}]
    set sign  [expr {$half eq "up" ? 1 : -1}]
    for {set j $parity} {$j <= $nf} {incr j 2} {
        set x [column_x $cx $nf $j]
        rect metal2 [expr {$x - 0.1}] [expr {$cy + $sign * 0.05}] [expr {$x + 0.1}] [expr {$cy + $sign * $stub}]
        set via1 [rect via1 [expr {$x - 0.1}] [expr {$cy + $sign * 0.1}] [expr {$x + 0.1}] [expr {$cy + $sign * ($metal - 0.05)}]]
        set via2 [rect via2 [expr {$x - 0.1}] [expr {$cy + $sign * 0.5}] [expr {$x + 0.1}] [expr {$cy + $sign * 0.9}]]
    }
    return [list [cuts contact 0.16 [expr {2 * $metal - 0.1}]] $via1 $via2]
}

# Metal2 buses over the gate pads above and below, or over one row of them
# (buses top or bottom), and a strap at one end (side left or right, or none)
# that joins them. With the bottom row only, the strap rises 1.5 um above the
# centre to meet the feed.
proc gate_buses {cx nf w cy side {buses both}} {
    global pitch
    set top1 [expr {$cy + $w / 2.0 + 0.075}]
    set top2 [expr {$cy + $w / 2.0 + 0.365}]
    set first [expr {[gate_x $cx $nf 0] - 0.1}]
    set last  [expr {[gate_x $cx $nf [expr {$nf - 1}]] + 0.1}]
    if {$side eq "left"} {
        set x1 [expr {[column_x $cx $nf 0] - 0.61}]
        set x2 [expr {$x1 + 0.3}]
        set first $x1
    } elseif {$side eq "right"} {
        set x2 [expr {[column_x $cx $nf $nf] + 0.61}]
        set x1 [expr {$x2 - 0.3}]
        set last $x2
    } else {
        set x1 $first
        set x2 $last
    }
    set low  [expr {2 * $cy - $top2}]
    set high $top2
    if {$buses ne "bottom"} {
        rect metal2 $first $top1 $last $top2
    } else {
        set high [expr {$cy + 1.5}]
    }
    if {$buses ne "top"} {
        rect metal2 $first [expr {2 * $cy - $top1}] $last [expr {2 * $cy - $top2}]
    } else {
        set low $top1
    }
    if {$side ne "none"} {
        rect metal2 $x1 $low $x2 $high
    }
    return [list $x1 $x2]
}

# Metal1 pad from a ring's 0.16 um bar outward, with a via1 to Metal2
proc ring_via {x y direction} {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set y1 [expr {$y - $sign * 0.08}]
    set y2 [expr {$y + $sign * 0.52}]
    rect metal1 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect metal2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect via1 [expr {$x - 0.15}] [expr {$y + $sign * 0.07}] [expr {$x + 0.15}] [expr {$y + $sign * 0.42}]
}

# Metal1 link along guard ring bars that share one edge
proc ring_link {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
}

# Metal2 riser up to a channel line, with a via stack onto it
set riser_half 0.18

proc riser {x y net} {
    global line line_w riser_half
    rect metal2 [expr {$x - $riser_half}] $y [expr {$x + $riser_half}] [expr {$line($net) + $line_w}]
    stack 2 4 [expr {$x - 0.25}] $line($net) [expr {$x + 0.25}] [expr {$line($net) + $line_w}]
}

# TopMetal1 drop from a top plate to a channel line
proc top_drop {x y net} {
    global line line_w tm1_width
    set lc [expr {$line($net) + $line_w / 2}]
    set half [expr {$tm1_width / 2}]
    rect metal6 [expr {$x - $half}] $lc [expr {$x + $half}] $y
    stack 4 6 [expr {$x - $half}] [expr {$lc - $half}] [expr {$x + $half}] [expr {$lc + $half}]
}

# ------------------------------------------------------------------------------
# Records for the kit-rule margins
# ------------------------------------------------------------------------------
# N+ areas outside a well and substrate ties, from the placement. Every drawn
# wire is kept by rect, and the capacitor plates and full MOS stubs are
# added by place and nmos_area.

set drawn {}
set diffs {}
set ties  {}

proc nmos_area {cx cy nf w {yo ""} {stubs full} {ring_cy ""}} {
    global pitch
    set first [column_x $cx $nf 0]
    set last  [column_x $cx $nf $nf]
    lappend ::diffs [list [expr {$first - 0.15}] [expr {$cy - $w / 2}] [expr {$last + 0.15}] [expr {$cy + $w / 2}]]
    set xo [ring_half $nf]
    set xi [expr {$xo - 0.3}]
    if {$yo eq ""} {set yo [expr {$w / 2 + 0.74}]}
    set yi [expr {$yo - 0.3}]
    if {$ring_cy eq ""} {set ring_cy $cy}
    foreach bar [list [list -$xo -$yo $xo -$yi] [list -$xo $yi $xo $yo] \
                     [list -$xo -$yo -$xi $yo] [list $xi -$yo $xo $yo]] {
        lassign $bar x1 y1 x2 y2
        lappend ::ties [list [expr {$cx + $x1}] [expr {$ring_cy + $y1}] [expr {$cx + $x2}] [expr {$ring_cy + $y2}]]
        ring_metal [lindex $::ties end]
    }
    if {$stubs ne "full"} return
    set stub [expr {$w / 2 - 0.135}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [column_x $cx $nf $j]
        lappend ::drawn [list metal2 [expr {$x - 0.1}] [expr {$cy - $stub}] [expr {$x + 0.1}] [expr {$cy + $stub}]]
    }
}

proc resistor_area {cx cy length} {
    set yo [expr {$length / 2 + 1.14}]
    set yi [expr {$yo - 0.3}]
    foreach bar [list [list -0.96 -$yo 0.96 -$yi] [list -0.96 $yi 0.96 $yo] \
                     [list -0.96 -$yo -0.66 $yo] [list 0.66 -$yo 0.96 $yo]] {
        lassign $bar x1 y1 x2 y2
        lappend ::ties [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
        ring_metal [lindex $::ties end]
    }
}

# A ring bar's Metal1, 0.16 um along the middle of its 0.3 um diffusion
proc ring_metal {bar} {
    lassign $bar x1 y1 x2 y2
    if {$x2 - $x1 < $y2 - $y1} {
        set x1 [expr {$x1 + 0.07}]
        set x2 [expr {$x2 - 0.07}]
    } else {
        set y1 [expr {$y1 + 0.07}]
        set y2 [expr {$y2 - 0.07}]
    }
    lappend ::drawn [list metal1 $x1 $y1 $x2 $y2]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

drc off
units microns
cellname rename (UNNAMED) rf_core
load rf_core

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The amplifier runs along the bottom edge, with the DC block at the rfin pin
# on the left, the bias block above M1 and the bank to the right of M2. The
# filter capacitors stand in a row on top, over a channel of Metal4 lines.

# M1 and M2 keep their ring 1 um further out than the generator would, so
# the gate's Metal1 bar does not run beside a vss bar 0.185 um away.
set w         $finger_w
set ring_gap  1.0
set ring_y    [expr {$w / 2.0 + 0.425 + $ring_gap}]
set rep_ring_y [expr {$w / 2.0 + 0.74}]
set stub_y    [expr {$w / 2.0 - 0.135}]
set pad_hi    [expr {$w / 2.0 + 0.365}]
set dc_plate  [expr {$cdc_side + 2 * $mim_margin}]
set ex_plate  [expr {$cex_side + 2 * $mim_margin}]
set out_plate [expr {$cout_side + 2 * $mim_margin}]
set core_y    [expr {max($ring_y + 3.0, $ex_plate / 2.0 + 1.0)}]

# With gate contacts on one side only, the generator centres its cell and so
# shifts the fingers by half a poly contact: M1's up and M2's down.
set shift     0.095
set m1_cy     [expr {$core_y + $shift}]
set m2_cy     [expr {$core_y - $shift}]

set upper1  [expr {$core_y + 0.2}]
set upper2  [expr {$core_y + $stub_y - $shift}]
set lower1  [expr {$m1_cy - $stub_y}]
set lower2  [expr {$m1_cy - 0.2}]
set drain1  [expr {$m2_cy - $stub_y}]
set drain2  [expr {$m2_cy - 0.2}]

# ------------------------------------------------------------------------------
# DC block and Cex
# ------------------------------------------------------------------------------
# Cdc's bottom plate faces the rfin pin, so its plate capacitance loads the
# pad and not the gate.

set dc_x1 1.0
set dc_y1 1.0
set dc_x2 [expr {$dc_x1 + $dc_plate}]
set dc_y2 [expr {$dc_y1 + $dc_plate}]
place cap_cmim [expr {($dc_x1 + $dc_x2) / 2}] [expr {($dc_y1 + $dc_y2) / 2}] \
    w $cdc_side l $cdc_side
pin rfin metal5 0 [expr {$dc_y1 + 2.0}] [expr {$dc_x1 + 0.3}] [expr {$dc_y1 + 6.0}]

set ex_x1 [expr {$dc_x2 + $gap}]
set ex_x2 [expr {$ex_x1 + $ex_plate}]
place cap_cmim [expr {($ex_x1 + $ex_x2) / 2}] $core_y w $cex_side l $cex_side

# Cex bottom plate to the src strap
stack 3 5 $ex_x2 $lower1 [expr {$ex_x2 + 0.8}] $lower2

# Column of the gate resistor, between Cex and M1
set rg_x [expr {$ex_x2 + 1.1 + $tm1_width / 2}]

# ------------------------------------------------------------------------------
# M1 and M2
# ------------------------------------------------------------------------------
# Both arrays share the guard ring bar between them. M1's gate is fed at its
# centre and its drain strap runs right into M2's sources. Each gate is
# contacted on one side only, M1's on the src side and M2's on the d1 side,
# which keeps the gates away from the nodes they would load. Straps are
# Metal3 over the columns' Metal2 stubs, d1 above the centre line and src and
# drain below it. The d1 and drain straps spread away from the centre line,
# over the rings, to carry amp_ma.

set m1_x [expr {$rg_x + $tm1_width / 2 + $gap + [ring_half $m1_fingers]}]
set m2_x [expr {$m1_x + [ring_half $m1_fingers] + [ring_half $m2_fingers] - $ring_width}]
set split "viasrc 0 viadrn 0 diffcov $contact_cover set_y_to_guard $ring_gap"
place sg13_lv_nmos $m1_x $core_y w $w l $finger_l nf $m1_fingers guard 1 conn_gates 1 topc 0 {*}$split
place sg13_lv_nmos $m2_x $core_y w $w l $finger_l nf $m2_fingers guard 1 conn_gates 1 botc 0 {*}$split
nmos_area $m1_x $m1_cy $m1_fingers $w $ring_y split $core_y
nmos_area $m2_x $m2_cy $m2_fingers $w $ring_y split $core_y

set m1_first [column_x $m1_x $m1_fingers 0]
set m1_last  [column_x $m1_x $m1_fingers $m1_fingers]
set m2_first [column_x $m2_x $m2_fingers 0]
set m2_last  [column_x $m2_x $m2_fingers $m2_fingers]

set d1_top [expr {$upper1 + $strap_width}]
rect metal3 [expr {$m1_first - 0.1}] $upper1 [expr {$m2_last - $pitch + 0.1}] $d1_top
set m1_drain_cuts  [half_columns $m1_x $m1_fingers $w $m1_cy 0 up]
set m2_source_cuts [half_columns $m2_x $m2_fingers $w $m2_cy 1 up]

rect metal3 $ex_x2 $lower1 [expr {$m1_last - $pitch + 0.1}] $lower2
set m1_source_cuts [half_columns $m1_x $m1_fingers $w $m1_cy 1 down]

set m1_gate [gate_buses $m1_x $m1_fingers $w $m1_cy none bottom]
set m2_gate [gate_buses $m2_x $m2_fingers $w $m2_cy right top]
set bus_y1 [expr {$m1_cy - $w / 2.0 - 0.365}]
set bus_y2 [expr {$m1_cy - $w / 2.0 - 0.075}]

# src: a Metal4 band from Cex over M1's lower half and ring, down to the pin
# through two legs around a window for the gate's drop
set src_x1   [expr {$m1_first + $pitch - 0.1}]
set src_x2   [expr {$m1_last - $pitch + 0.1}]
set band_low 1.0
set neck     4.0
set window   1.6
set window_top [expr {$core_y - $ring_y}]
rect metal4 $ex_x2 $band_low [expr {$m1_x - $window}] $lower2
rect metal4 [expr {$m1_x + $window}] $band_low $src_x2 $lower2
rect metal4 [expr {$m1_x - $window}] $window_top [expr {$m1_x + $window}] $lower2
set src_via3 [rect via3 [expr {$src_x1 + 0.06}] [expr {$lower1 + 0.06}] [expr {$src_x2 - 0.06}] [expr {$lower2 - 0.06}]]
foreach side {-1 1} {
    rect metal4 [expr {$m1_x + $side * $window}] 0 [expr {$m1_x + $side * $neck}] $band_low
}
pin src metal4 [expr {$m1_x - $neck}] 0 [expr {$m1_x + $neck}] 0.5

# Gate node: a TopMetal1 strip from the top plates of Cdc and Cex along the
# middle of the src band to a drop in its window, and a Metal2 tap up to the
# centre of the gate bus. The band keeps the strip's fringe off the
# substrate, and gate to source wiring only adds to Cex.
set feed_half 0.85
set feed_y    [expr {($band_low + $lower2) / 2}]
set drop_half 1.5
set drop_y    [expr {($window_top + 0.5) / 2}]
rect metal6 [expr {($dc_x1 + $dc_x2) / 2}] [expr {$feed_y - $feed_half}] [expr {$m1_x + $drop_half}] [expr {$feed_y + $feed_half}]
rect metal6 [expr {$m1_x - $drop_half}] [expr {$drop_y - $drop_half}] [expr {$m1_x + $drop_half}] $feed_y

# Drop: four TopVia1 and pads below them that fill the window between the
# src pin and band. The cuts of a 0.8 um stack put about 9 ohm in series
# with the gate.
stack 2 5 [expr {$m1_x - $window + 0.4}] 0.8 [expr {$m1_x + $window - 0.4}] [expr {$window_top - 0.3}]
rect via5 [expr {$m1_x - 0.73}] [expr {$drop_y - 0.73}] [expr {$m1_x + 0.73}] [expr {$drop_y + 0.73}]
rect metal2 [expr {$m1_x - 0.25}] $drop_y [expr {$m1_x + 0.25}] $bus_y2

# ------------------------------------------------------------------------------
# Gate resistor
# ------------------------------------------------------------------------------

# Metal2 down to the left end of M1's gate bus
set rg_y [expr {$core_y + 2.5 + $gap + $r_gate_l / 2 + 1.14}]
place rppd $rg_x $rg_y w $r_w l $r_gate_l bar 0
set rg_bottom [expr {$rg_y - $r_gate_l / 2 - 0.425}]
set rg_top    [expr {$rg_y + $r_gate_l / 2 + 0.425}]
rect metal2 [expr {$rg_x - 0.18}] $bus_y1 [expr {$rg_x + 0.18}] $rg_bottom
rect metal2 [expr {$rg_x - 0.18}] $bus_y1 [lindex $m1_gate 0] $bus_y2
set core_top [expr {max($dc_y2, $rg_y + $r_gate_l / 2 + 1.45)}]

# ------------------------------------------------------------------------------
# Bias block above M1
# ------------------------------------------------------------------------------
# The replica is one finger of M1's size, orientation and contacts between
# two dummy fingers, each device in its own ring with the bars shared. The ring
# bottoms of the bias block line up, where one Metal1 link joins them and two
# short ones reach M1's ring.

set bias_x0 [expr {$m1_x - [ring_half $m1_fingers] + 1.0}]
set bias_y0 [expr {$core_y + $ring_y + $gap}]
set rep_step [expr {2 * [ring_half 1] - $ring_width}]
set tie_half 0.5
set rep_y [expr {$bias_y0 + $rep_ring_y}]
for {set i 0} {$i < 3} {incr i} {
    set x [expr {$bias_x0 + [ring_half 1] + $i * $rep_step}]
    place sg13_lv_nmos $x $rep_y w $w l $finger_l nf 1 guard 1 viasrc 0 viadrn 0 diffcov $contact_cover
    nmos_area $x $rep_y 1 $w
    set drain  [expr {$x - $pitch / 2}]
    set source [expr {$x + $pitch / 2}]
    set bar [expr {[ring_half 1] - 0.15}]
    rect metal1 $source [expr {$rep_y - $tie_half}] [expr {$x + $bar + 0.08}] [expr {$rep_y + $tie_half}]
    rect metal2 [expr {$x - 0.1}] [expr {$rep_y + $w / 2 + 0.075}] [expr {$x + 0.1}] [expr {$rep_y + $w / 2 + 0.8}]
    rect metal2 [expr {$x - 0.1}] [expr {$rep_y - $w / 2 - 0.075}] [expr {$x + 0.1}] [expr {$rep_y - $w / 2 - 0.8}]
    if {$i == 1} {
        set rep_x $x
        continue
    }
    # Dummy: drain, source and gate on the ring
    rect metal1 [expr {$x - $bar - 0.08}] [expr {$rep_y - 0.5}] $drain [expr {$rep_y + 0.5}]
    rect metal1 [expr {$x - 0.1}] [expr {$rep_y + $w / 2 + 0.3}] [expr {$x + 0.1}] [expr {$rep_y + $w / 2 + 0.55}]
}

# Replica drain and gate to iref on Metal3
set rep_drain [expr {$rep_x - $pitch / 2}]
set rep_drain_cuts [half_columns $rep_x 1 $w $rep_y 0 up]
rect via2 [expr {$rep_x - 0.1}] [expr {$rep_y + $w / 2 + 0.085}] [expr {$rep_x + 0.1}] [expr {$rep_y + $w / 2 + 0.355}]
set iref_x1 [expr {$rep_drain - 0.1}]
set iref_x2 [expr {$rep_x + 0.1}]
rect metal3 $iref_x1 [expr {$rep_y + 0.5}] $iref_x2 [expr {$rep_y + $pad_hi}]

# Resistors, ring bottoms on the same line
set res_x0 [expr {$bias_x0 + 2 * [ring_half 1] + 2 * $rep_step + $gap + 0.96}]
set res_step 3.5
set bias_top $bias_y0
set index 0
foreach {name length} [list ref $r_ref_l top $r_top_l bottom $r_bottom_l] {
    set x [expr {$res_x0 + $index * $res_step}]
    set y [expr {$bias_y0 + $length / 2 + 1.14}]
    place rppd $x $y w $r_w l $length bar 0
    resistor_area $x $y $length
    set res($name,x) $x
    set res($name,top) [expr {$y + $length / 2 + 0.24}]
    set res($name,bottom) [expr {$y - $length / 2 - 0.24}]
    set bias_top [expr {max($bias_top, $y + $length / 2 + 1.45)}]
    incr index
}
set res_x_end [expr {$res_x0 + 2 * $res_step + 0.96}]
set vss_x [expr {$res_x_end + 1.0}]
ring_link $bias_x0 [expr {$bias_y0 + 0.07}] [expr {$vss_x + 0.5}] [expr {$bias_y0 + 0.23}]
foreach x [list [expr {$bias_x0 + 0.5}] [expr {$res_x_end - 0.5}]] {
    rect metal1 [expr {$x - 0.25}] [expr {$core_y + $ring_y - 0.23}] [expr {$x + 0.25}] [expr {$bias_y0 + 0.23}]
}

# R_ref: iref at the top, vbias at the bottom
set x $res(ref,x)
rect metal2 $iref_x1 [expr {$res(ref,top) - 0.18}] [expr {$x + 0.18}] [expr {$res(ref,top) + 0.18}]
rect via2 [expr {$iref_x1 + 0.03}] [expr {$res(ref,top) - 0.12}] [expr {$iref_x2 - 0.03}] [expr {$res(ref,top) + 0.12}]
rect metal2 [expr {$x - 0.18}] [expr {$res(ref,bottom) - 0.18}] [expr {$x + 0.93}] [expr {$res(ref,bottom) + 0.18}]

# R_top: vdd at the top, vcas at the bottom
set x $res(top,x)
rect metal2 [expr {$x - 0.18}] [expr {$res(top,bottom) - 0.18}] [expr {$x + 0.93}] [expr {$res(top,bottom) + 0.18}]

# R_bottom: vss at the bottom, vcas at the top
set x $res(bottom,x)
rect metal2 [expr {$x - 0.18}] [expr {$res(bottom,bottom) + 0.1}] [expr {$x + 0.18}] [expr {$bias_y0 + 0.1}]
set bottom_via1 [ring_via $x [expr {$bias_y0 + 0.15}] down]

set core_top [expr {max($core_top, $bias_top)}]

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Metal4 lines between the amplifier and the capacitor row. Risers from
# below are Metal2, drops from above are Metal5 and TopMetal1.

set ch_y0  [expr {$core_top + $gap}]
set line_w 0.8
set line_step 3.7
set lines {vss iref vbias vcas vdd}

# Filter capacitors' places, so that the lines reach their drops. The bank
# starts right of the row, so a narrower M1 or M2 only lengthens the drain
# strap.
set top_caps {}
set x 1.0
set line_end [lindex $m2_gate 1]
foreach {side net} [list $ccas_side vcas $cvcas_side vcas $cbias_side vbias] {
    set plate [expr {$side + 2 * $mim_margin}]
    set cx [expr {$x + $plate / 2}]
    lappend top_caps [list $cx $side $net]
    set line_end [expr {max($line_end, $cx + 4.5)}]
    set x [expr {$x + $plate + 2.0}]
}
set bank_x1  [expr {max($m2_x + [ring_half $m2_fingers] + $gap + $tm1_width + 2.0, $x - 1.0)}]
set tank_x2  [expr {$bank_x1 - 2.0}]
set tank_x1  [expr {$tank_x2 - $tm1_width}]
set vdd_link [expr {$tank_x2 + 0.5}]

set index 0
foreach net $lines {
    set y1 [expr {$ch_y0 + $index * $line_step}]
    set line($net) $y1
    set x2 [expr {$net eq "vdd" ? max($vdd_link + 0.3, $line_end) : $line_end}]
    if {$net in {vss iref vdd}} {
        rect metal4 0 $y1 $x2 [expr {$y1 + $line_w}]
        pin $net metal4 0 $y1 0.5 [expr {$y1 + $line_w}]
    } else {
        rect metal4 1.0 $y1 $x2 [expr {$y1 + $line_w}]
    }
    incr index
}
set ch_top [expr {$ch_y0 + ($index - 1) * $line_step + $line_w}]

# Risers
riser $rg_x $rg_top vbias
riser [expr {$res(ref,x) + 0.75}] $res(ref,bottom) vbias
riser [expr {$res(top,x) + 0.75}] $res(top,bottom) vcas
set vdd_cuts [riser $res(top,x) $res(top,top) vdd]
riser $res(bottom,x) $res(bottom,top) vcas
set vcas_x [expr {([lindex $m2_gate 0] + [lindex $m2_gate 1]) / 2}]
riser $vcas_x [expr {$m2_cy + $w / 2 + 0.1}] vcas
rect metal3 $iref_x1 [expr {$rep_y + 0.5}] $iref_x2 [expr {$line(iref) + $line_w}]
set iref_via3 [rect via3 $iref_x1 [expr {$line(iref) + 0.06}] $iref_x2 [expr {$line(iref) + $line_w - 0.06}]]
set vss_via1  [ring_via $vss_x [expr {$bias_y0 + 0.15}] up]
set vss_cuts  [riser $vss_x [expr {$bias_y0 + 0.15}] vss]

# Antenna diode on vcas
# The filter plates on vcas would charge M2's gates far beyond Ant.b while the
# top metals are etched, so a dpantenna joins the riser on Metal2 just above
# M2's ring, its N-well tied to vdd. A dantenna's transit time (0.7 us in the
# kit's model) slowed the whole-circuit transient about fourfold. The
# generator leaves out the via to Metal2 at this size and ends its ring's
# Metal1 flush with the outer contacts, so both are drawn here (M1.c1).
set diode_y [expr {$core_y + $ring_y + 1.8}]
set diode_ring [expr {$diode_side / 2 + 0.44}]
place dpantenna $vcas_x $diode_y w $diode_side l $diode_side
rect via1 [expr {$vcas_x - 0.1}] [expr {$diode_y - 0.1}] [expr {$vcas_x + 0.1}] [expr {$diode_y + 0.1}]
set outer [expr {$diode_ring + 0.05}]
set inner [expr {$diode_ring - 0.21}]
foreach {x1 y1 x2 y2} [list -$outer -$outer $outer -$inner  -$outer $inner $outer $outer \
                           -$outer -$outer -$inner $outer  $inner -$outer $outer $outer] {
    rect metal1 [expr {$vcas_x + $x1}] [expr {$diode_y + $y1}] [expr {$vcas_x + $x2}] [expr {$diode_y + $y2}]
}

# Well tie up to the vdd line
set tie_x [expr {$vcas_x + $outer + 0.4}]
rect metal1 [expr {$vcas_x + $inner}] [expr {$diode_y - 0.3}] [expr {$tie_x + 0.3}] [expr {$diode_y + 0.3}]
rect via1 [expr {$tie_x - 0.1}] [expr {$diode_y - 0.1}] [expr {$tie_x + 0.1}] [expr {$diode_y + 0.1}]
riser $tie_x [expr {$diode_y - 0.3}] vdd

# ------------------------------------------------------------------------------
# Tank bank
# ------------------------------------------------------------------------------
# Nine columns, a dummy at each end, the bits placed symmetrically. From the
# bottom: pull-up, switch, unit capacitor. The TopMetal1 tank bus runs just
# above the units, each of which reaches it through an equal short stub, since
# TopMetal1's fringe to the substrate is most of the drain's wiring load. The
# bit lines lie above the bus between two rows of their filter capacitors.

set bits       {dummy 2 1 2 0 2 1 2 dummy}
set unit_plate [expr {$unit_side + 2 * $mim_margin}]
set ctrl_plate [expr {$control_side + 2 * $mim_margin}]
set sw_ring_y  [expr {$switch_w / 2.0 + 0.74}]
set sw_stub    [expr {$switch_w / 2.0 - 0.135}]
set bank_step  [expr {max($unit_plate, 2 * [ring_half $switch_fingers] + 0.6, 4.4) + $gap}]
set bank_x2    [expr {$bank_x1 + 9 * $bank_step}]
set pull_y     [expr {1.0 + 1.135}]
set sw_y       [expr {$pull_y + 1.135 + $gap + $sw_ring_y}]
set unit_y1    [expr {$sw_y + $sw_ring_y + $gap}]
set unit_y     [expr {$unit_y1 + $unit_plate / 2}]
set ladder_y   [expr {$sw_y - $sw_ring_y}]
set trunk_y1   [expr {$pull_y + 0.69}]
set trunk_y2   [expr {$pull_y + 1.09}]

# Bit lines, between two rows of filter capacitors
set tank_y1   [expr {$unit_y1 + $unit_plate + 0.9}]
set tank_y2   [expr {$tank_y1 + 3.0}]
set ctrl_y1   [expr {$tank_y2 + 1.5}]
set bline_y0  [expr {$ctrl_y1 + $ctrl_plate + $gap + 0.6}]
set ctrl_y2   [expr {$bline_y0 + 2 * $line_step + $line_w + 1.6}]
set index 0
foreach net {b0 b1 b2} {
    set bit_y($net) [expr {$bline_y0 + $index * $line_step + $line_w}]
    incr index
}

# Drain strap to the tank bus, through a stack that reaches back over the
# gap to M2's ring
set drain_low  [expr {$drain2 - $strap_width}]
set tank_stack [expr {$tank_x2 - 2 * $tm1_width}]
rect metal3 [expr {$m2_first - 0.1}] $drain_low $tank_x2 $drain2
set m2_drain_cuts [half_columns $m2_x $m2_fingers $w $m2_cy 0 down]
set tank_cuts [stack 3 6 $tank_stack $drain_low $tank_x2 $drain2]
rect metal6 $tank_x1 $drain_low $tank_x2 $tank_y2

# vdd from the channel down to the pull-ups
rect metal2 $vdd_link $trunk_y1 [expr {$vdd_link + 0.3}] [expr {$line(vdd) + $line_w}]
stack 2 4 [expr {$vdd_link - 0.1}] $line(vdd) [expr {$vdd_link + 0.4}] [expr {$line(vdd) + $line_w}]
rect metal2 $vdd_link $trunk_y1 [expr {$bank_x2 - $bank_step + 2.0}] $trunk_y2

# Metal1 link along the switch rings' bottom bars, from M2's ring to the
# output resistor's ring, drawn with the latter
set ladder_x1 [expr {$m2_x + [ring_half $m2_fingers] - $ring_width}]

set index 0
foreach bit $bits {
    set x [expr {$bank_x1 + ($index + 0.5) * $bank_step}]
    place cap_cmim $x $unit_y w $unit_side l $unit_side
    incr index
    if {$bit eq "dummy"} {
        # Both plates on vss, tied down to the ladder
        stack 5 6 [expr {$x - 1.0}] [expr {$unit_y1 - 2.0}] [expr {$x + 1.0}] [expr {$unit_y1 + 0.1}]
        rect metal6 [expr {$x - 1.0}] [expr {$unit_y1 - 2.0}] [expr {$x + 1.0}] [expr {$unit_y1 + $mim_margin + 1.2}]
        stack 1 5 [expr {$x - 0.4}] [expr {$unit_y1 - 1.6}] [expr {$x + 0.4}] [expr {$unit_y1 - 0.8}]
        rect metal1 [expr {$x - 0.4}] $ladder_y [expr {$x + 0.4}] [expr {$unit_y1 - 0.8}]
        continue
    }
    set net b$bit

    # Unit top plate to the tank bus
    rect metal6 [expr {$x - $tm1_width / 2}] [expr {$unit_y1 + $unit_plate - $mim_margin - 1.2}] [expr {$x + $tm1_width / 2}] $tank_y1

    # Switch: x node above the centre line, vss below
    place sg13_lv_nmos $x $sw_y w $switch_w l $finger_l nf $switch_fingers guard 1 conn_gates 1
    nmos_area $x $sw_y $switch_fingers $switch_w
    set first [column_x $x $switch_fingers 0]
    set last  [column_x $x $switch_fingers $switch_fingers]
    rect metal3 [expr {$first - 0.1}] [expr {$sw_y + 0.2}] [expr {$last + 0.1}] [expr {$sw_y + $sw_stub}]
    strap_columns $x $switch_fingers $switch_w $sw_y 0 [expr {$sw_y + 0.5}] [expr {$sw_y + 0.9}]
    set tap [expr {$first - 0.93}]
    rect metal3 $tap [expr {$sw_y - $sw_stub}] [expr {$last - $pitch + 0.1}] [expr {$sw_y - 0.2}]
    strap_columns $x $switch_fingers $switch_w $sw_y 1 [expr {$sw_y - 0.9}] [expr {$sw_y - 0.5}]
    stack 1 3 $tap [expr {$sw_y - 0.9}] [expr {$tap + 0.5}] [expr {$sw_y - 0.4}]
    set gate [gate_buses $x $switch_fingers $switch_w $sw_y right]

    # x node: unit bottom plate, switch drain strap and pull-up drain on Metal4
    rect metal5 [expr {$x - 0.4}] [expr {$unit_y1 - 0.8}] [expr {$x + 0.4}] $unit_y1
    rect via4 [expr {$x - 0.3}] [expr {$unit_y1 - 0.7}] [expr {$x + 0.3}] [expr {$unit_y1 - 0.1}]
    rect metal4 [expr {$x - 0.2}] [expr {$pull_y - 0.2}] [expr {$x + 0.2}] [expr {$unit_y1 - 0.1}]
    rect via3 [expr {$x - 0.12}] [expr {$sw_y + 0.3}] [expr {$x + 0.12}] [expr {$sw_y + $sw_stub - 0.1}]

    # Pull-up
    place sg13_lv_pmos $x $pull_y w $pull_w l $pull_l nf 1 guard 1 polycov 50 viagate 0
    rect metal1 [expr {$x - 1.45}] [expr {$pull_y - 0.12}] [expr {$x - 1.07}] [expr {$pull_y + 0.12}]
    rect metal1 [expr {$x + 1.07}] [expr {$pull_y - 0.12}] [expr {$x + 1.45}] [expr {$pull_y + 0.12}]
    rect metal2 [expr {$x - 1.5}] [expr {$pull_y - 0.2}] [expr {$x - 1.12}] [expr {$pull_y + 0.2}]
    rect via2 [expr {$x - 1.42}] [expr {$pull_y - 0.1}] [expr {$x - 1.18}] [expr {$pull_y + 0.1}]
    rect metal3 [expr {$x - 1.48}] [expr {$pull_y - 0.125}] [expr {$x + 0.2}] [expr {$pull_y + 0.125}]
    rect via3 [expr {$x - 0.12}] [expr {$pull_y - 0.1}] [expr {$x + 0.12}] [expr {$pull_y + 0.1}]
    rect metal2 [expr {$x + 1.12}] $pull_y [expr {$x + 1.32}] $trunk_y2
    rect metal1 [expr {$x + 1.05}] [expr {$pull_y + 0.595}] [expr {$x + 1.45}] $trunk_y2
    rect via1 [expr {$x + 1.1}] [expr {$pull_y + 0.7}] [expr {$x + 1.4}] [expr {$trunk_y2 - 0.05}]

    # Bit line down to the switch gate and the pull-up gate
    set bx1 [expr {[lindex $gate 0] + 0.05}]
    set bx2 [expr {[lindex $gate 1] + 0.05}]
    rect via2 [expr {$bx1 + 0.02}] [expr {$sw_y - 0.3}] [expr {$bx1 + 0.22}] [expr {$sw_y + 0.3}]
    rect metal3 $bx1 [expr {$pull_y + 0.45}] $bx2 $bit_y($net)
    rect via3 [expr {$bx1 + 0.05}] [expr {$bit_y($net) - $line_w + 0.06}] [expr {$bx2 - 0.05}] [expr {$bit_y($net) - 0.06}]
    rect metal3 [expr {$x + 0.45}] [expr {$pull_y + 0.45}] $bx2 [expr {$pull_y + 0.85}]
    rect metal3 [expr {$x + 0.45}] [expr {$pull_y + 0.16}] [expr {$x + 0.85}] [expr {$pull_y + 0.85}]
    rect metal1 [expr {$x + 0.3}] [expr {$pull_y + 0.2}] [expr {$x + 0.8}] [expr {$pull_y + 0.41}]
    rect metal2 [expr {$x - 0.4}] [expr {$pull_y + 0.2}] [expr {$x + 0.85}] [expr {$pull_y + 0.41}]
    rect via1 [expr {$x + 0.35}] [expr {$pull_y + 0.205}] [expr {$x + 0.75}] [expr {$pull_y + 0.405}]
    rect via2 [expr {$x + 0.5}] [expr {$pull_y + 0.205}] [expr {$x + 0.8}] [expr {$pull_y + 0.405}]
}

# Filter capacitors of the bit lines, plates joined on vss. Their top plates
# need TopMetal1's 1.64 um space, so the plates do not quite abut.
set ctrl_step [expr {$ctrl_plate + 0.5}]
foreach y [list $ctrl_y1 $ctrl_y2] count {4 3} {
    rect metal5 $bank_x1 $y [expr {$bank_x1 + $count * $ctrl_step}] [expr {$y + $ctrl_plate}]
}
set index 0
foreach {row net} {0 b0 0 b1 0 b1 0 b2 1 b2 1 b2 1 b2} {
    if {$index == 4} {set index 0}
    set cx [expr {$bank_x1 + ($index + 0.5) * $ctrl_step}]
    set lc [expr {$bit_y($net) - $line_w / 2}]
    if {$row == 0} {
        set cy [expr {$ctrl_y1 + $ctrl_plate / 2}]
        set y_plate [expr {$cy + $control_side / 2 - 1.0}]
    } else {
        set cy [expr {$ctrl_y2 + $ctrl_plate / 2}]
        set y_plate [expr {$cy - $control_side / 2 + 1.0}]
    }
    place cap_cmim $cx $cy w $control_side l $control_side
    rect metal6 [expr {$cx - $tm1_width / 2}] $y_plate [expr {$cx + $tm1_width / 2}] $lc
    stack 4 6 [expr {$cx - $tm1_width / 2}] [expr {$lc - $tm1_width / 2}] [expr {$cx + $tm1_width / 2}] [expr {$lc + $tm1_width / 2}]
    incr index
}
set x [expr {$bank_x1 + 0.5}]
rect metal5 $x [expr {$ctrl_y1 + $ctrl_plate - 0.1}] [expr {$x + 1.0}] [expr {$ctrl_y2 + 0.1}]
set x [expr {$bank_x1 + 0.5 * $bank_step}]
rect metal5 [expr {$x - 0.5}] [expr {$unit_y1 + $unit_plate - 0.1}] [expr {$x + 0.5}] [expr {$ctrl_y1 + 0.1}]

# ------------------------------------------------------------------------------
# Output match and its DC path
# ------------------------------------------------------------------------------

set rout_x [expr {$bank_x2 + $gap + 0.96}]
set rout_y [expr {$ladder_y + $r_out_l / 2 + 1.14}]
place rppd $rout_x $rout_y w $r_w l $r_out_l bar 0
resistor_area $rout_x $rout_y $r_out_l
ring_link $ladder_x1 [expr {$ladder_y + 0.07}] [expr {$rout_x + 0.96}] [expr {$ladder_y + 0.23}]
set rout_top    [expr {$rout_y + $r_out_l / 2 + 0.24}]
set rout_bottom [expr {$rout_y - $r_out_l / 2 - 0.24}]
rect metal2 [expr {$rout_x - 0.18}] [expr {$ladder_y + 0.1}] [expr {$rout_x + 0.18}] $rout_bottom
ring_via $rout_x [expr {$ladder_y + 0.15}] down

set cout_x1 [expr {$rout_x + 0.96 + 2.5}]
set cout_y1 [expr {max($tank_y1 - 1.0 - $out_plate, 0.5)}]
set cout_x2 [expr {$cout_x1 + $out_plate}]
set cout_cx [expr {($cout_x1 + $cout_x2) / 2}]
set cout_cy [expr {$cout_y1 + $out_plate / 2}]
place cap_cmim $cout_cx $cout_cy w $cout_side l $cout_side
rect metal6 [expr {$cout_cx - $tm1_width / 2}] [expr {$cout_y1 + $out_plate - $mim_margin - 1.2}] [expr {$cout_cx + $tm1_width / 2}] $tank_y1
rect metal2 [expr {$rout_x - 0.18}] [expr {$rout_top - 0.18}] [expr {$rout_x + 1.6}] [expr {$rout_top + 0.18}]
stack 2 5 [expr {$rout_x + 1.0}] [expr {$rout_top - 0.3}] [expr {$rout_x + 1.6}] [expr {$rout_top + 0.3}]
rect metal5 [expr {$rout_x + 1.0}] [expr {$rout_top - 0.3}] [expr {$cout_x1 + 0.1}] [expr {$rout_top + 0.3}]

# ------------------------------------------------------------------------------
# Filter capacitors
# ------------------------------------------------------------------------------

set top_y0 [expr {$ch_top + 1.5}]
foreach cap $top_caps {
    lassign $cap cx side net
    set plate [expr {$side + 2 * $mim_margin}]
    place cap_cmim $cx [expr {$top_y0 + $plate / 2}] w $side l $side
    top_drop $cx [expr {$top_y0 + $mim_margin + 1.2}] $net
    rect metal5 [expr {$cx + 3.0}] $line(vss) [expr {$cx + 4.0}] [expr {$top_y0 + 0.1}]
    rect via4 [expr {$cx + 3.06}] [expr {$line(vss) + 0.06}] [expr {$cx + 3.94}] [expr {$line(vss) + $line_w - 0.06}]
}

# ------------------------------------------------------------------------------
# Pins on the right edge
# ------------------------------------------------------------------------------

set x_right [expr {$cout_x2 + 0.5}]
rect metal6 $tank_x1 $tank_y1 $x_right $tank_y2
pin drain metal6 [expr {$x_right - 0.5}] $tank_y1 $x_right $tank_y2
pin rfout metal5 [expr {$cout_x2 - 0.1}] [expr {$cout_cy - 1.0}] $x_right [expr {$cout_cy + 1.0}]
foreach net {b0 b1 b2} {
    rect metal4 [expr {$bank_x1 - 0.5}] [expr {$bit_y($net) - $line_w}] $x_right $bit_y($net)
    pin $net metal4 [expr {$x_right - 0.5}] [expr {$bit_y($net) - $line_w}] $x_right $bit_y($net)
}

# ------------------------------------------------------------------------------
# Fill keep-out
# ------------------------------------------------------------------------------
# The amplifier, the bank and their RF wiring lie below the channel, and fill
# there would load the gate, drain and tank, so every fill layer is blocked
# over that band, in a cell of its own that goes into its own GDS and joins
# rf_core only where the chip is assembled.
# Kept out of rf_core.gds on purpose: Magic reads nofill as obstruction types
# on the planes of the layers they block. Over the devices they erase poly,
# diffusion and rppd, which fails LVS, and on the metal planes they shield
# the substrate, which took the extracted gate from 37 fF to 8 fF. The tech
# keeps these types locked, so they are unlocked to paint.

set nofill_gds [file join [file dirname $out_gds] rf_core_nofill.gds]
set nofill_box [list 0 0 $x_right [expr {max($dc_y2, $tank_y2, $rep_y + $rep_ring_y)}]]
load rf_core_nofill
box values {*}[lmap value $nofill_box {format %sum [on_grid $value]}]
tech unlock *
foreach type {obsactive obspoly obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
    paint $type
}
tech revert
load rf_core
puts "nofill_box_um = [lmap value $nofill_box {format %.2f $value}]"

# ------------------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------------------
# Limits at 105 C over 11 years, per um of width (held at the narrow width's
# figure below it) or per cut. A strap that gathers the columns carries the
# whole current at its end; an inner column carries two fingers' share.

array set em_limit {
    Metal1  {1.0 0.36}  Metal2  {2.0 0.3}  Metal3    {2.0 0.3}  Metal4  {2.0 0.3}
    Metal5  {2.0 0.3}   rppd    {1.2 0}    TopMetal1 {15.0 0}   Cont    0.3
    Via1    0.4         Via2    0.4        Via3      0.4        Via4    0.4
    TopVia1 1.4
}
set em_paths {}

# A wire's amount is its width in um, a via's its number of cuts
proc em_path {name layer amount current} {
    lassign $::em_limit($layer) per narrow
    if {$narrow eq ""} {
        set size "vias=$amount"
        set limit [expr {$per * $amount}]
    } else {
        set size "width_um=[format %.3f $amount]"
        set limit [expr {$per * max($amount, $narrow)}]
    }
    lappend ::em_paths [list $name $layer $size $current $limit]
}

# Amplifier
set m1_column [expr {2 * $amp_ma / $m1_fingers}]
set m2_column [expr {2 * $amp_ma / $m2_fingers}]
foreach {name cuts current} [list m1_drain $m1_drain_cuts $m1_column m1_source $m1_source_cuts $m1_column \
                                 m2_source $m2_source_cuts $m2_column m2_drain $m2_drain_cuts $m2_column] {
    foreach layer {Cont Via1 Via2} count $cuts {
        em_path ${name}_column $layer $count $current
    }
}
em_path d1_strap       Metal3    [expr {$d1_top - $upper1}] $amp_ma
em_path drain_strap    Metal3    [expr {$drain2 - $drain_low}] $amp_ma
foreach layer {Via3 Via4 TopVia1} count $tank_cuts {
    em_path drain_stack $layer $count $amp_ma
}
em_path drain_riser    TopMetal1 [expr {$tank_x2 - $tank_x1}] $amp_ma
em_path tank_bus       TopMetal1 [expr {$tank_y2 - $tank_y1}] $amp_ma
em_path src_band       Via3      $src_via3 $amp_ma
em_path src_band       Metal4    [expr {$lower2 - $window_top}] [expr {$amp_ma / 2}]
em_path src_neck       Metal4    [expr {2 * ($neck - $window)}] $amp_ma

# Bias and supplies
set vss_ma [expr {$iref_ma + $vcas_ma}]
em_path iref_line      Metal4    $line_w $iref_ma
em_path iref_line      Via3      $iref_via3 $iref_ma
em_path iref_strap     Metal3    [expr {$iref_x2 - $iref_x1}] $iref_ma
foreach layer {Cont Via1 Via2} count $rep_drain_cuts {
    em_path replica_drain $layer $count $iref_ma
}
em_path replica_source Metal1    [expr {2 * $tie_half}] $iref_ma
em_path vss_ring       Metal1    [expr {$ring_width - 0.14}] $vss_ma
em_path vss_riser      Via1      $vss_via1 $vss_ma
em_path vss_riser      Metal2    [expr {2 * $riser_half}] $vss_ma
foreach layer {Via2 Via3} count $vss_cuts {
    em_path vss_riser $layer $count $vss_ma
}
em_path vss_line       Metal4    $line_w $vss_ma
em_path vdd_line       Metal4    $line_w $vcas_ma
foreach layer {Via2 Via3} count $vdd_cuts {
    em_path vdd_riser $layer $count $vcas_ma
}
em_path vdd_riser      Metal2    [expr {2 * $riser_half}] $vcas_ma
em_path r_top          rppd      $r_w $vcas_ma
em_path r_bottom       rppd      $r_w $vcas_ma
em_path r_bottom       Via1      $bottom_via1 $vcas_ma

set em_file [file join [file dirname $out_gds] rf_core_rules.txt]
file mkdir [file dirname $em_file]
set em_out [open $em_file w]
set em_max 0.0
foreach path $em_paths {
    lassign $path name layer size current limit
    set ratio [expr {$current / $limit}]
    set em_max [expr {max($em_max, $ratio)}]
    set text [format "path %s layer=%s %s current_ma=%.3f limit_ma=%.3f ratio=%.3f" $name $layer $size $current $limit $ratio]
    puts $em_out $text
    puts $text
}
puts $em_out [format "em_ratio_max = %.3f" $em_max]
close $em_out
puts [format "em_ratio_max = %.3f" $em_max]

# ------------------------------------------------------------------------------
# Kit-rule margins
# ------------------------------------------------------------------------------
# LU.b: every N+ area outside a well within 20 um of a substrate tie. The
# areas are sampled on a 0.25 um grid, edges included.

proc rect_distance {x y box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

set lu_worst 0.0
foreach area $diffs {
    lassign $area x1 y1 x2 y2
    set nx [expr {int(ceil(($x2 - $x1) / 0.25))}]
    set ny [expr {int(ceil(($y2 - $y1) / 0.25))}]
    for {set i 0} {$i <= $nx} {incr i} {
        set x [expr {$x1 + ($x2 - $x1) * $i / $nx}]
        for {set j 0} {$j <= $ny} {incr j} {
            set y [expr {$y1 + ($y2 - $y1) * $j / $ny}]
            set nearest 1e9
            foreach tie $ties {
                set nearest [expr {min($nearest, [rect_distance $x $y $tie])}]
            }
            set lu_worst [expr {max($lu_worst, $nearest)}]
        }
    }
}
if {[llength $diffs] == 0 || [llength $ties] == 0} {
    error "no N+ area or substrate tie recorded"
}
puts "lu_b_max_distance_um = [format %.2f $lu_worst]"
puts "lu_b_margin_um = [format %.2f [expr {20.0 - $lu_worst}]]"

# Wide-metal space: the least space from a wide drawn line to another shape
# on its layer over a parallel run above 1 um. Shapes joined through others
# that touch form one polygon and are not compared.
proc wide_rule {layer width run} {
    switch $layer {
        metal1 {return [expr {$width > 0.3 && $run > 1.0 ? 0.22 : 0}]}
        metal7 {return [expr {$width > 5.0 && $run > 50.0 ? 5.0 : 0}]}
        default {
            if {$width > 10.0 && $run > 10.0} {return 0.6}
            return [expr {$width > 0.39 && $run > 1.0 ? 0.24 : 0}]
        }
    }
}

foreach {layer name} {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4 metal5 Metal5 metal7 TopMetal2} {
    set shapes [lsearch -all -inline -index 0 $drawn $layer]
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {set group($i) $i}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] - ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] - bx1 by1 bx2 by2
            if {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2} continue
            set old $group($j)
            set new $group($i)
            if {$old == $new} continue
            for {set k 0} {$k < $count} {incr k} {
                if {$group($k) == $old} {set group($k) $new}
            }
        }
    }
    set least ""
    set margin ""
    set wide 0
    set pairs 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] - ax1 ay1 ax2 ay2
        set width [expr {min($ax2 - $ax1, $ay2 - $ay1)}]
        if {[wide_rule $layer $width 1e9] == 0} continue
        incr wide
        for {set j 0} {$j < $count} {incr j} {
            if {$group($j) == $group($i)} continue
            lassign [lindex $shapes $j] - bx1 by1 bx2 by2
            set run_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set run_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$run_x >= 0 && $run_y >= 0} continue
            if {$run_x > 1.0} {
                set space [expr {max($by1 - $ay2, $ay1 - $by2)}]
                set run $run_x
            } elseif {$run_y > 1.0} {
                set space [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set run $run_y
            } else {
                continue
            }
            set rule [wide_rule $layer $width $run]
            incr pairs
            if {$least eq "" || $space < $least} {set least $space}
            if {$margin eq "" || $space - $rule < $margin} {set margin [expr {$space - $rule}]}
        }
    }
    puts "wide_lines_$name = $wide"
    puts "wide_pairs_$name = $pairs"
    if {$least ne ""} {
        puts "wide_space_min_um_$name = [format %.3f $least]"
        puts "wide_space_margin_um_$name = [format %.3f [expr {round($margin * 1000) / 1000.0}]]"
    }
}
# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "layout_width_um = [format %.2f [expr {[lindex [box values] 2] - [lindex [box values] 0]}]]"
puts "layout_height_um = [format %.2f [expr {[lindex [box values] 3] - [lindex [box values] 1]}]]"
file mkdir [file dirname $out_gds]
gds write $out_gds
load rf_core_nofill
gds write $nofill_gds
quit -noprompt
