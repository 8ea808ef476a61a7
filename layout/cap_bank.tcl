# Capacitor bank

# Start from an empty work folder, which keeps Magic's own files out of the source tree
file delete -force build/layout/cap_bank
file mkdir build/layout/cap_bank
cd build/layout/cap_bank
load cap_bank
cellname delete (UNNAMED)

# Unit outline from the kit's generator at 13.54 um (bottom plate, top plate, bottom-plate contact strip)
set unit_width 15.4
set unit_height 13.94
set plate_low 0.395
set plate_high 13.545
set plate_center 6.97
set strip_center 15.14

# Array pitch and wiring
# The gap between columns keeps every capacitor 1.34 um from metal 3 of another net (capm.11)
# and holds a metal 4 shield 0.4 um from the plates (met4.5a, the dummies make the shield wide).
set pitch_x 17.0
set gap_shield_low 15.8
set gap_shield_high 16.99
set wire 0.5
set stub_width 0.48
set shield 0.4
set track_pitch 0.8
set shield_pitch 1.2
set channel_clearance 1.75
set bus_clearance 2.0
set bus_pitch 0.9
set via 0.32

# Units, common centroid inside a dummy ring
# Each row below is the 180 degree turn of its partner with P and N exchanged. C0, C1 and C2 of
# both sides have their centroids at the array's centre, and the single units C2CP and C2CN sit
# diagonally next to it, in the rows of their own C1. The outer rows of C2 hold two dummies each,
# since three units a side in a row of six cannot share the array's centre.
set plan {
    {D D    D    D    D    D    D    D}
    {D C2P  C2N  D    D    C2N  C2P  D}
    {D C0N  C0N  C0P  C0P  C0N  C0P  D}
    {D C0P  C2N  C2P  C2P  C2N  C0N  D}
    {D C1N  C1P  C2CP C1P  C1N  D    D}
    {D D    C1P  C1N  C2CN C1N  C1P  D}
    {D C0P  C2P  C2N  C2N  C2P  C0N  D}
    {D C0N  C0P  C0N  C0N  C0P  C0P  D}
    {D C2N  C2P  D    D    C2P  C2N  D}
    {D D    D    D    D    D    D    D}
}
set rows [llength $plan]
set columns [llength [lindex $plan 0]]
set array_width [expr {($columns - 1) * $pitch_x + $unit_width}]

# Keep the summing-node plates apart from the others
# In calibration the tops of C1 and C2c and both plates of C0 form a side's summing node, and the
# top of C2 floats on the output beside the bottoms of C2 and C2c. A coupling between the two adds
# to C2c and lowers the gain, so a VSS shield goes wherever a summing-node wire meets another
# wire, including the other side's summing node, whose coupling adds to the noise gain twice.
proc summing_side {net} {
    if {[string match C0* $net] || [string match C1?_T $net] || [string match C2C?_T $net]} {
        return [expr {[string index $net end-2] eq "P" ? 1 : 2}]
    }
    return 0
}

# Track order in a channel
set track_order {C2CP C2CN C2P C2N C1P C1N C0P C0N}

# Bus lines outward from the array, S for a VSS wall
set bus_order {S C2C_T C1_T C0_T C0_B S C2_T S C2_B C2C_B C1_B S}
set left_end [expr {-$bus_clearance - ([llength $bus_order] - 1) * $bus_pitch - $wire}]
set right_end [expr {$array_width - $left_end}]

# Plan the lines of each channel, from the row above down to the row below
# Bottom plates of the row above and top plates of the row below share a channel, each group
# with its summing-node tracks toward the middle, and VSS shields at both edges.
proc channel_lines {row} {
    set upper {}
    set lower {}
    foreach name $::track_order {
        if {$name in [lindex $::plan [expr {$row - 1}]]} { lappend upper [list $name B] }
        if {$name in [lindex $::plan $row]} { lappend lower [list $name T] }
    }
    set order [concat [lsort -command by_side $upper] [lreverse [lsort -command by_side $lower]]]
    set lines {S}
    set last ""
    foreach item $order {
        set kind [summing_side [join $item _]]
        if {$last ne "" && $kind != $last} { lappend lines S }
        lappend lines $item
        set last $kind
    }
    lappend lines S
    return $lines
}

proc by_side {a b} { expr {[summing_side [join $a _]] - [summing_side [join $b _]]} }

proc line_offsets {lines} {
    set offsets {}
    set offset 0
    set previous ""
    foreach line $lines {
        if {$previous ne ""} {
            set offset [expr {$offset + ($line eq "S" || $previous eq "S" ? $::shield_pitch : $::track_pitch)}]
        }
        lappend offsets $offset
        set previous $line
    }
    return $offsets
}

# Size the row pitch for the fullest channel
set span 0
for {set row 1} {$row < $rows} {incr row} {
    set span [expr {max($span, [lindex [line_offsets [channel_lines $row]] end])}]
}
set pitch_y [expr {ceil(($unit_height + 2 * $channel_clearance + $span) * 20) / 20.0}]
set array_height [expr {($rows - 1) * $pitch_y + $unit_height}]
puts "cap_bank: row pitch $pitch_y um"

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via3_at {x y} {
    set half [expr {$::via / 2.0}]
    rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc unit_x {column} { expr {$column * $::pitch_x} }
proc unit_y {row} { expr {($::rows - 1 - $row) * $::pitch_y} }

proc bus_line_x {side line} {
    set offset [expr {$::bus_clearance + $line * $::bus_pitch}]
    if {$side eq "P"} { return [expr {-$offset}] }
    return [expr {$::array_width + $offset}]
}

proc bus_x {net} {
    set line [lsearch $::bus_order [string replace $net end-2 end-2]]
    return [bus_line_x [string index $net end-2] $line]
}

# Place the units
puts "cap_bank: placing [expr {$rows * $columns}] units"
box 0um [unit_y 0]um 0um [unit_y 0]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_0_0 w 13.54 l 13.54
set unit_cell [instance list celldef unit_0_0]
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == 0 && $column == 0} continue
        set x [unit_x $column]
        set y [unit_y $row]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $unit_cell
        identify unit_${row}_${column}
    }
}

# Tie the dummies to one another and to VSS
puts "cap_bank: tying the dummy ring"
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $plan $row $column] ne "D"} continue
        set x [unit_x $column]
        set y [unit_y $row]

        # Short the top plate to the bottom-plate strip
        rect m4 [expr {$x + $plate_low}] [expr {$y + $plate_low}] [expr {$x + $unit_width - 0.02}] [expr {$y + $plate_high}]

        # Join the dummy to its right and lower neighbours
        if {$column + 1 < $columns && [lindex $plan $row [expr {$column + 1}]] eq "D"} {
            rect m4 [expr {$x + $plate_high}] [expr {$y + $plate_low}] [expr {$x + $pitch_x + $plate_low + 1}] [expr {$y + $plate_high}]
        }
        if {$row + 1 < $rows && [lindex $plan [expr {$row + 1}] $column] eq "D"} {
            rect m4 [expr {$x + $plate_low}] [expr {$y - $pitch_y + $plate_high - 1}] [expr {$x + $plate_high}] [expr {$y + $plate_low}]
        }
    }
}

# Wall the columns and the bus groups with VSS on metal 4
# Every unit then has the same surroundings, and the channel shields tie to each wall.
puts "cap_bank: drawing the VSS walls"
set walls {}
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [unit_x $column]
    rect m4 [expr {$x + $gap_shield_low}] 0 [expr {$x + $gap_shield_high}] $array_height
    lappend walls [expr {$x + ($gap_shield_low + $gap_shield_high) / 2.0}]
}
foreach side {P N} {
    foreach line [lsearch -all $bus_order S] {
        set x [bus_line_x $side $line]
        rect m4 [expr {$x - $wire / 2.0}] 0 [expr {$x + $wire / 2.0}] $array_height
        lappend walls $x
    }
}

proc shield_line {y} {
    set half [expr {$::shield / 2.0}]
    rect m3 $::left_end [expr {$y - $half}] $::right_end [expr {$y + $half}]
    foreach x $::walls { via3_at $x $y }
}

# Wire one plate of one net in a row
proc wire_plate {row name plate track_y} {
    set net ${name}_$plate
    set half [expr {$::wire / 2.0}]
    set stub_half [expr {$::stub_width / 2.0}]
    set bus [bus_x $net]
    set reach $bus

    # Drop a stub from each unit of the net to its track
    if {$plate eq "T"} {
        set stub_offset $::plate_center
        set stub_end [expr {[unit_y $row] + $::plate_high - 1}]
    } else {
        set stub_offset $::strip_center
        set stub_end [expr {[unit_y $row] + 1}]
    }
    for {set column 0} {$column < $::columns} {incr column} {
        if {[lindex $::plan $row $column] ne $name} continue
        set stub [expr {[unit_x $column] + $stub_offset}]
        rect m4 [expr {$stub - $stub_half}] [expr {min($stub_end, $track_y) - $half}] \
            [expr {$stub + $stub_half}] [expr {max($stub_end, $track_y) + $half}]
        via3_at $stub $track_y
        if {abs($stub - $bus) > abs($reach - $bus)} { set reach $stub }
    }

    # Run the track to the bus at the net's side
    rect m3 [expr {min($bus, $reach) - $half}] [expr {$track_y - $half}] \
        [expr {max($bus, $reach) + $half}] [expr {$track_y + $half}]
    via3_at $bus $track_y
    lappend ::bus_tracks($net) $track_y
}

# Wire the channels, each centred between its rows
puts "cap_bank: drawing stubs, tracks and shields"
for {set row 1} {$row < $rows} {incr row} {
    set lines [channel_lines $row]
    set offsets [line_offsets $lines]
    set top [expr {[unit_y [expr {$row - 1}]] - ($pitch_y - $unit_height - [lindex $offsets end]) / 2.0}]
    foreach line $lines offset $offsets {
        set y [expr {$top - $offset}]
        if {$line eq "S"} {
            shield_line $y
        } elseif {[lindex $line 1] eq "B"} {
            wire_plate [expr {$row - 1}] {*}$line $y
        } else {
            wire_plate $row {*}$line $y
        }
    }
}

# Draw the buses and label the ports
puts "cap_bank: drawing buses and ports"
set half [expr {$wire / 2.0}]
foreach net [lsort [array names bus_tracks]] {
    set x [bus_x $net]
    set top [expr {[tcl::mathfunc::max {*}$bus_tracks($net)] + 1.5}]
    set bottom [expr {[tcl::mathfunc::min {*}$bus_tracks($net)] - 1.5}]
    rect m4 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    box [expr {$x - $half}]um [expr {$top - 1}]um [expr {$x + $half}]um ${top}um
    label $net c m4
}
set x [unit_x 0]
set y [unit_y 0]
box [expr {$x + 6}]um [expr {$y + 6}]um [expr {$x + 7}]um [expr {$y + 7}]um
label VSS c m4

# Write the cell
puts "cap_bank: writing cap_bank.gds"
select top cell
writeall force
gds write ../cap_bank.gds
quit -noprompt
