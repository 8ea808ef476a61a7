# StrongARM comparator layout

# Work in a clean folder, since Magic writes every generated device beside the top cell
set root [pwd]
set work [file join $root build layout comparator_mag]
file delete -force $work
file mkdir $work
cd $work
units microns
load comparator -silent

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a via between metal 1 and metal 2, its metal stretched north and south
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Draw a vertical wire of width 0.26 um centred on x
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Draw a horizontal wire of width 0.26 um centred on y
proc hwire {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Draw a horizontal metal 2 track of width 0.32 um, the height of a via's metal 2
proc track {x1 x2 y} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# Draw a tap row with its contacts under a metal 1 rail 0.5 um high
proc tap_rail {diffusion contact x1 x2 y} {
    rect $diffusion [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.24}] [expr {$y - 0.165}] [expr {$x2 - 0.24}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Draw a via between metal 2 and metal 3, its metal 2 stretched north and south
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Rise on metal 3 from a metal 2 track to a metal 1 strip, with stacked vias at the strip
# Every riser reaches down to the lowest track, so each crosses the same tracks below the pair.
proc riser {x y1 y2} {
    global dn_y
    via2 $x $y1
    rect metal3 [expr {$x - 0.15}] [expr {$dn_y - 0.165}] [expr {$x + 0.15}] $y2
    via2 $x $y2
    via1 $x $y2
}

# Draw a drain riser 0.14 um beside a gate pad of 0.29 um, over the edge of the strip next to it
proc riser_right {column y1 y2} {
    global fc
    set x [expr {$fc($column) + 0.415}]
    vwire metal1 $x $y1 $y2
    return $x
}
proc riser_left {column y1 y2} {
    global fc
    set x [expr {$fc($column) - 0.415}]
    vwire metal1 $x $y1 $y2
    return $x
}

# Place a kit transistor by the centre of its first finger and the bottom of its cell
# The generator puts the cell's lower left corner on the box. Its strips lie 0.145 um (NMOS) or
# 0.325 um (PMOS, inside its well) from that corner, one pitch of L + 0.29 um apart.
proc device {name type w l nf fc y args} {
    global dev
    if {$type eq "nfet"} {set edge 0.145} else {set edge 0.325}
    set pitch [expr {$l + 0.29}]
    set x [expr {$fc - $edge - $pitch / 2.0}]
    box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0 {*}$args
    set dev($name,x) [expr {$x + $edge}]
    set dev($name,pitch) $pitch
    puts "comparator: placed $name ($type w $w l $l nf $nf)"
}

# Find the centre of a device's strip k, counted from the left
proc strip {name k} {
    global dev
    return [expr {$dev($name,x) + $k * $dev($name,pitch)}]
}

# Extend a source strip to a supply rail
proc to_rail {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Floor plan
# Rows from the bottom: a VSS rail, the input pair, a second VSS rail, the NMOS row, a routing
# channel with the gate pads of both rows, the PMOS row and the VDD rail.
set width 16.7
set pair_y 1.05
set nmos_top 9.77
set pmos_y 11.625
set pad_n [expr {$nmos_top - 0.165}]
set pad_p [expr {$pmos_y + 0.18}]

# Input pair and dummies
# M1 and M2 share one diffusion of 16 fingers of 4 um in the order A BB AA BB AA BB AA BB A, so both
# centroids sit in the middle. Odd strips are drains, even strips the tail.
puts "comparator: input pair"
set pair_x 2.0
device pair nfet 4 0.5 16 [expr {$pair_x + 0.54}] $pair_y
device dummy_left nfet 4 0.5 1 [expr {$pair_x - 0.89}] $pair_y
device dummy_right nfet 4 0.5 1 [expr {$pair_x + 13.82}] $pair_y
set fingers_p {0 1 6 7 8 9 14 15}
set fingers_n {2 3 4 5 10 11 12 13}
set drains_p {1 7 9 15}
set drains_n {3 5 11 13}

# Columns, by the centre of each gate
# The columns mirror about the pair's centre line, so DP and DN, XA and XB, and SET and RESET see
# the same wiring. M3 and M4 stand 1.45 um apart, which keeps the drain of M3 away from the
# source of M4. An NMOS and a PMOS in one column share the gate net, and a poly bridge joins
# their pads.
set columns {
    nor_qb2 1.005
    nor_qb1 2.185
    set     3.365
    pre_dp  4.865
    pre_xa  6.045
    latch_a 7.3
    latch_b 9.63
    pre_xb  10.885
    pre_dn  12.065
    reset   13.565
    nor_q1  14.745
    nor_q2  15.925
}
array set fc $columns

# NMOS row, gate contacts on top only, tops aligned
# The tail device is split in two halves, one under each precharge device of DP and DN.
puts "comparator: NMOS row"
set nmos {
    M22 nor_qb2 0.5 0.15
    M21 nor_qb1 0.5 0.15
    M12 set     0.5 0.15
    M0a pre_dp  0.5 1
    M3  latch_a 2   0.3
    M4  latch_b 2   0.3
    M0b pre_dn  0.5 1
    M14 reset   0.5 0.15
    M17 nor_q1  0.5 0.15
    M18 nor_q2  0.5 0.15
}
foreach {name column w l} $nmos {
    device $name nfet $w $l 1 $fc($column) [expr {$nmos_top - $w - 0.57}] topc 1 botc 0
    set strip_lo($name) [expr {$nmos_top - $w - 0.44}]
    set strip_mid($name) [expr {$nmos_top - 0.44 - $w / 2.0}]
}

# PMOS row, gate contacts at the bottom only, bottoms aligned
puts "comparator: PMOS row"
set pmos {
    M20 nor_qb2 2 0.15
    M19 nor_qb1 2 0.15
    M11 set     1 0.15
    M9  pre_dp  1 0.15
    M7  pre_xa  1 0.15
    M5  latch_a 2 0.3
    M6  latch_b 2 0.3
    M8  pre_xb  1 0.15
    M10 pre_dn  1 0.15
    M13 reset   1 0.15
    M15 nor_q1  2 0.15
    M16 nor_q2  2 0.15
}
foreach {name column w l} $pmos {
    device $name pfet $w $l 1 $fc($column) $pmos_y topc 0 botc 1
    set strip_hi($name) [expr {$pmos_y + 0.5 + $w}]
    set strip_mid($name) [expr {$pmos_y + 0.5 + $w / 2.0}]
}

# Supply rails and taps
puts "comparator: rails"
set vdd_y 14.8
set vss_pair_y 0.25
set vss_core_y 6.73
tap_rail psubdiff psubdiffcont 0 $width $vss_pair_y
tap_rail psubdiff psubdiffcont 0 $width $vss_core_y
rect nwell 0 11.5 $width 15.35
tap_rail nsubdiff nsubdiffcont 0 $width $vdd_y

# Tie the dummies to VSS
# Metal 1 covers each dummy whole, so gate, source and drain join the two VSS rails.
foreach name {dummy_left dummy_right} {
    set x [expr {$dev($name,x) - 0.145}]
    rect metal1 $x [expr {$vss_pair_y + 0.05}] [expr {$x + 1.08}] [expr {$vss_core_y - 0.05}]
}

# Join the pair's gates
# INP runs under the pair and INN over it, each on metal 1 with a stub to its own gate pads. Both
# buses span the pair and sit 0.2 um from a VSS rail, so the inputs see equal wiring.
puts "comparator: input pair wiring"
set finger0 [expr {[strip pair 0] + 0.395}]
set bus_p [expr {$pair_y - 0.22}]
set bus_n [expr {$pair_y + 5.1}]
hwire metal1 [expr {$finger0 - 0.23}] [expr {$finger0 + 15 * 0.79 + 0.23}] $bus_p
foreach i $fingers_p {
    set x [expr {$finger0 + $i * 0.79}]
    rect metal1 [expr {$x - 0.23}] $bus_p [expr {$x + 0.23}] [expr {$pair_y + 0.2}]
}
hwire metal1 [expr {$finger0 - 0.23}] [expr {$finger0 + 15 * 0.79 + 0.23}] $bus_n
foreach i $fingers_n {
    set x [expr {$finger0 + $i * 0.79}]
    rect metal1 [expr {$x - 0.23}] [expr {$pair_y + 4.7}] [expr {$x + 0.23}] $bus_n
}

# Collect the pair's strips on metal 2 tracks over the diffusion
# The three tracks run the full width of the pair with TAIL in the middle, so DP and DN see equal
# wiring.
set dn_y 2.29
set tail_y 3.49
set dp_y 4.69
set track_lo [expr {[strip pair 0] - 0.13}]
set track_hi [expr {[strip pair 16] + 0.13}]
for {set k 0} {$k <= 16} {incr k 2} {via1 [strip pair $k] $tail_y}
foreach k $drains_p {via1 [strip pair $k] $dp_y}
foreach k $drains_n {via1 [strip pair $k] $dn_y}
foreach y [list $tail_y $dn_y $dp_y] {track $track_lo $track_hi $y}

# Lead TAIL, DP and DN up on metal 3 to the strips they feed
puts "comparator: metal 3 risers"
riser [strip M0a 1] $tail_y $strip_mid(M0a)
riser [strip M0b 0] $tail_y $strip_mid(M0b)
riser [strip M3 0] $dp_y [expr {$strip_lo(M3) + 0.3}]
riser [strip M9 0] $dp_y $strip_mid(M9)
riser [strip M4 0] $dn_y [expr {$strip_lo(M4) + 0.3}]
riser [strip M10 1] $dn_y $strip_mid(M10)

# Extend sources to the rails
puts "comparator: supplies"
set rail_vss_top [expr {$vss_core_y + 0.15}]
set rail_vdd_bottom [expr {$vdd_y - 0.15}]
foreach {name k} {M22 0 M21 1 M12 1 M0a 0 M0b 1 M14 0 M17 0 M18 1} {
    to_rail [strip $name $k] $rail_vss_top [expr {$strip_lo($name) + 0.1}]
}
foreach {name k} {M19 1 M11 1 M9 1 M7 0 M5 0 M6 0 M8 1 M10 0 M13 0 M15 0} {
    to_rail [strip $name $k] [expr {$strip_hi($name) - 0.1}] $rail_vdd_bottom
}

# Grow every small gate pad toward the channel to the minimum metal 1 area
foreach column {nor_qb2 nor_qb1 set latch_a latch_b reset nor_q1 nor_q2} {
    rect metal1 [expr {$fc($column) - 0.145}] [expr {$pad_n - 0.115}] [expr {$fc($column) + 0.145}] [expr {$pad_n + 0.195}]
}
foreach column [dict keys $columns] {
    rect metal1 [expr {$fc($column) - 0.145}] [expr {$pad_p - 0.195}] [expr {$fc($column) + 0.145}] [expr {$pad_p + 0.115}]
}

# Bridge each column's gates in poly across the channel
foreach column [dict keys $columns] {
    if {$column eq "pre_xa" || $column eq "pre_xb"} continue
    rect poly [expr {$fc($column) - 0.165}] [expr {$nmos_top - 0.1}] [expr {$fc($column) + 0.165}] [expr {$pmos_y + 0.1}]
}

# Channel levels
# From the bottom: the XB crossing at the NMOS pads, the metal 1 spans, the Q crossing, the
# clock, and the QB crossing at the PMOS pads. Drain risers run 0.14 um beside the gate pads.
set cross_n [expr {$pad_n + 0.03}]
set span_y [expr {$pad_n + 0.55}]
set span_lo [expr {$span_y - 0.13}]
set span_hi [expr {$span_y + 0.13}]
set q_y [expr {$pad_n + 1.0}]
set clk_y [expr {$pad_n + 1.5}]
set cross_p $pad_p

# Drain risers, offset outward from the strips past the pads
# Each joins an NMOS strip to the PMOS strip above it, or a strip to its channel span. A riser
# overlaps its strips by 0.3 um only, which keeps it short beside the neighbouring strips.
puts "comparator: latch wiring"
set riser_n [expr {$nmos_top - 0.74}]
set riser_p [expr {$pmos_y + 0.8}]
set set_x [riser_left set $riser_n $riser_p]
set xa_x [riser_right latch_a $riser_n $riser_p]
set xb_x [riser_right latch_b $riser_n $riser_p]
set reset_x [riser_right reset $riser_n $riser_p]
riser_right pre_xa $span_lo $riser_p
riser_left pre_xb $span_lo $riser_p
set q_x [riser_right nor_q2 $span_lo $riser_p]
set qb_x [riser_left nor_qb2 $span_lo $riser_p]

# Join the parallel pull-downs and the series pull-ups of each NOR
# The pull-down joint fills up to the strip tops, which leaves no notch beside its riser.
foreach {left right} {M22 M21 M17 M18} {
    rect metal1 [expr {[strip $left 1] - 0.115}] [expr {$strip_mid($left) - 0.115}] [expr {[strip $right 0] + 0.115}] [expr {$nmos_top - 0.44}]
}
foreach {left right} {M20 M19 M15 M16} {
    hwire metal1 [expr {[strip $left 1] - 0.115}] [expr {[strip $right 0] + 0.115}] $strip_mid($left)
}
set qb_gap [expr {($fc(nor_qb2) + $fc(nor_qb1)) / 2.0}]
set q_gap [expr {($fc(nor_q1) + $fc(nor_q2)) / 2.0}]
vwire metal1 $qb_gap $strip_mid(M22) $span_hi
vwire metal1 $q_gap $strip_mid(M17) $span_hi

# Gate stubs from the NMOS pads up to the spans
foreach column {nor_qb1 set latch_b reset nor_q1} {
    vwire metal1 $fc($column) [expr {$pad_n - 0.1}] $span_hi
}

# Metal 1 spans: QB, SET, XA, XB, RESET, Q
hwire metal1 [expr {$qb_x - 0.13}] [expr {$qb_gap + 0.13}] $span_y
hwire metal1 [expr {$fc(nor_qb1) - 0.13}] [expr {$set_x + 0.13}] $span_y
hwire metal1 [expr {$fc(set) - 0.13}] [expr {$fc(latch_b) + 0.13}] $span_y
hwire metal1 [expr {$xb_x - 0.13}] [expr {$fc(reset) + 0.13}] $span_y
hwire metal1 [expr {$reset_x - 0.13}] [expr {$fc(nor_q1) + 0.13}] $span_y
hwire metal1 [expr {$q_gap - 0.13}] [expr {$q_x + 0.13}] $span_y

# Cross XB over XA to the gate of M3 and M5 at the NMOS pads
via1 $fc(latch_a) $cross_n
via1 $xb_x $cross_n
track [expr {$fc(latch_a) - 0.13}] [expr {$xb_x + 0.13}] $cross_n

# Cross Q to the gate of M22 and M20 above the spans
vwire metal1 $fc(nor_qb2) [expr {$q_y - 0.16}] [expr {$pad_p + 0.05}]
via1 $fc(nor_qb2) $q_y
via1 $q_x $q_y
track [expr {$fc(nor_qb2) - 0.13}] [expr {$q_x + 0.13}] $q_y

# Cross QB to the gate of M18 and M16 at the PMOS pads
via1 $qb_x $cross_p
via1 $fc(nor_q2) $cross_p
track [expr {$qb_x - 0.13}] [expr {$fc(nor_q2) + 0.13}] $cross_p

# Carry CLK to the precharge gates, and through the bridges to the tail halves
puts "comparator: clock"
foreach column {pre_dp pre_xa pre_xb pre_dn} {
    vwire metal1 $fc($column) [expr {$clk_y - 0.16}] [expr {$pad_p + 0.05}]
    via1 $fc($column) $clk_y
}
track [expr {$fc(pre_dp) - 0.13}] [expr {$fc(pre_dn) + 0.13}] $clk_y

# Ports and probed nets
puts "comparator: labels"
proc pin {name layer x y index} {
    box $x $y $x $y
    label $name c $layer
    if {$index > 0} {port make $index}
}
pin INP metal1 [expr {$finger0 + 7.5 * 0.79}] $bus_p 1
pin INN metal1 [expr {$finger0 + 7.5 * 0.79}] $bus_n 2
pin CLK metal2 [expr {($fc(latch_a) + $fc(latch_b)) / 2.0}] $clk_y 3
pin Q metal1 [expr {$q_gap + 0.4}] $span_y 4
pin QB metal1 [expr {$qb_x + 0.4}] $span_y 5
pin VDD metal1 [expr {$width / 2.0}] $vdd_y 6
pin VSS metal1 [expr {$width / 2.0}] $vss_pair_y 7
pin XA metal1 [expr {$fc(pre_xa) + 0.6}] $span_y 0
pin XB metal1 [expr {$fc(pre_xb) - 0.6}] $span_y 0

# Write the cell
puts "comparator: writing GDS"
writeall force
gds write [file join $root build layout comparator.gds]
puts "comparator: done"
quit -noprompt
