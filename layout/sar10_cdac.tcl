# SAR10 binary MIM array, one side, drawn from the kit's cap_mim_m3_1 unit

set out_dir build/layout
set pitch_x 5.00
set pitch_y 3.54
set cols 32
set rows 16
set bits {C8 C7 C6 C5 C4 C3 C2 C1 C0 BD}
array set net {C8 B8 C7 B7 C6 B6 C5 B5 C4 B4 C3 B3 C2 B2 C1 B1 C0 B0 BD BD}
array set units {C8 256 C7 128 C6 64 C5 32 C4 16 C3 8 C2 4 C1 2 C0 1 BD 1}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc site_x {col} { expr {$col * $::pitch_x} }
proc site_y {row} { expr {$row * $::pitch_y} }

# Unit cell
# In batch mode gencell makes the cell but cannot place it, so the cell is
# found by its generated name and every copy comes from getcell.
load sar10_cdac
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unitcap w 2 l 2 nx 1 ny 1
set unit ""
foreach name [cellname list allcells] {
    if {[string match sky130_fd_pr__cap_mim_m3_1_* $name]} { set unit $name }
}
if {$unit eq ""} { error "the MIM generator made no cell" }
load sar10_cdac
box values 0 0 0 0

# Dominoes, paired through the array centre
# Units are placed as vertical dominoes, two units of one bit in adjacent rows
# whose bottom plates are joined across the gap between them, so the top-plate
# line crosses that gap over the bit's own plate and not over the grounded
# shield. A domino is named by its lower site, and its mirror through the
# centre is (col, row) -> (33 - col, 16 - row).
proc mirror {site} {
    lassign $site col row
    list [expr {$::cols + 1 - $col}] [expr {$::rows - $row}]
}

set dominoes {}
proc claim {site bit} {
    lassign $site col row
    set ::owner($site) $bit
    set ::owner([list $col [expr {$row + 1}]]) $bit
    lappend ::dominoes $site
}

set side_dominoes {}
foreach row {7 5 3 1} { lappend side_dominoes [list 1 $row] }
foreach row {1 3 5 7} { lappend side_dominoes [list $cols $row] }
set row_dominoes {}
for {set col 2} {$col < $cols} {incr col} { lappend row_dominoes [list $col 1] }

# Sites next to the ring, shared out by weight
# Units there see a dummy on one side, so each bit takes its binary share of
# them, rounded to whole pairs of sites. A side domino and its mirror hold four
# such sites, a domino on the south row and its mirror two.
set ring_total [expr {4 * [llength $side_dominoes] + 2 * [llength $row_dominoes]}]
set side_shared 0
set row_shared 0
foreach bit $bits {
    set ring_share [expr {2 * round($ring_total * $units($bit) / 1024.0)}]
    set side_target($bit) [expr {round([llength $side_dominoes] * $units($bit) / 512.0)}]
    set row_target($bit) [expr {($ring_share - 4 * $side_target($bit)) / 2}]
    if {$bit in {C2 C1 C0 BD}} {
        set side_target($bit) 0
        set row_target($bit) 0
    }
    if {$row_target($bit) < 0} { error "$bit has more side dominoes than ring sites" }
    set inner_target($bit) [expr {$units($bit) / 4 - $side_target($bit) - $row_target($bit)}]
    incr side_shared $side_target($bit)
    incr row_shared $row_target($bit)
}
if {$side_shared != [llength $side_dominoes] || $row_shared != [llength $row_dominoes]} {
    error "ring shares take $side_shared side and $row_shared row dominoes"
}

# Deal a list of dominoes, each to the bit furthest behind its target
proc deal {sites targets_name} {
    upvar $targets_name target
    foreach bit $::bits { set taken($bit) 0 }
    set placed {}
    foreach site $sites {
        set best ""
        foreach bit $::bits {
            if {$taken($bit) >= $target($bit)} continue
            set ratio [expr {double($taken($bit)) / $target($bit)}]
            if {$best eq "" || $ratio < $best_ratio} {
                set best $bit
                set best_ratio $ratio
            }
        }
        if {$best eq ""} { error "more dominoes than units" }
        incr taken($best)
        lappend placed $site $best
    }
    foreach bit $::bits {
        if {$taken($bit) != $target($bit)} { error "$bit got $taken($bit) of $target($bit) dominoes" }
    }
    return $placed
}

foreach {site bit} [concat [deal $side_dominoes side_target] [deal $row_dominoes row_target]] {
    claim $site $bit
    claim [mirror $site] $bit
}

# Centre: C2 takes a domino and its mirror, C1 one domino, and C0 and BD the
# two sites left, unjoined because they are different nets
set centre_col [expr {$cols / 2}]
set centre_row [expr {$rows / 2 - 1}]
claim [list $centre_col $centre_row] C2
claim [mirror [list $centre_col $centre_row]] C2
claim [list [expr {$centre_col + 1}] $centre_row] C1
lassign [mirror [list [expr {$centre_col + 1}] $centre_row]] col row
set owner([list $col $row]) C0
set owner([list $col [expr {$row + 1}]]) BD
foreach bit {C2 C1 C0 BD} { set inner_target($bit) 0 }

# Remaining dominoes by distance from the centre
set inner_sites {}
for {set row 3} {$row < $rows / 2} {incr row 2} {
    for {set col 2} {$col < $cols} {incr col} {
        set site [list $col $row]
        if {[info exists owner($site)]} continue
        set distance [expr {hypot($col - ($cols + 1) / 2.0, $row + 0.5 - ($rows + 1) / 2.0)}]
        lappend inner_sites [list $distance $col $row]
    }
}
set ordered {}
foreach entry [lsort -real -index 0 [lsort -integer -index 1 $inner_sites]] {
    lappend ordered [lrange $entry 1 2]
}
foreach {site bit} [deal $ordered inner_target] {
    claim $site $bit
    claim [mirror $site] $bit
}

foreach bit $bits { set count($bit) 0 }
foreach site [array names owner] { incr count($owner($site)) }
foreach bit $bits {
    if {$count($bit) != $units($bit)} { error "$bit has $count($bit) units, not $units($bit)" }
}

# Units, ring included
# Even columns are mirrored, so bottom-plate pads face each other and top
# plates face each other. A unit next to a side dummy then loses no coupling
# between its pad and a neighbour's top plate.
proc flip {col} { expr {$col % 2 == 0 ? -1 : 1} }

proc local_rect {layer col row xa ya xb yb} {
    set x0 [site_x $col]
    set y0 [site_y $row]
    set s [flip $col]
    set x1 [expr {$x0 + $s * $xa}]
    set x2 [expr {$x0 + $s * $xb}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y0 + $ya}] [expr {max($x1, $x2)}] [expr {$y0 + $yb}]
}

for {set col 0} {$col <= $cols + 1} {incr col} {
    for {set row 0} {$row <= $rows + 1} {incr row} {
        box position [site_x $col]um [site_y $row]um
        if {[flip $col] < 0} {
            getcell $unit h child 0 0
        } else {
            getcell $unit child 0 0
        }
    }
}

# Bit buses
# One metal 1 track a bit in each column that holds the bit, running from the
# bus below the ring to the bit's last unit in the column. Plates and grounded
# metal 2 cover every track, because a track in sight of TOP adds the same
# capacitance to every bit and so shifts the small bits most.
set track_first -1.50
set track_pitch 0.37
set bus_top -3.44
set bus_pitch 0.70
set bus_half 0.25
set bus_west -1.93
set bus_east [expr {[site_x [expr {$cols + 1}]] + 1.93}]

for {set k 0} {$k < [llength $bits]} {incr k} {
    set bus_y($k) [expr {$bus_top - $bus_half - $k * $bus_pitch}]
    rect metal2 $bus_west [expr {$bus_y($k) - $bus_half}] $bus_east [expr {$bus_y($k) + $bus_half}]
}

foreach site [array names owner] {
    lassign $site col row
    set k [lsearch $bits $owner($site)]
    if {![info exists last_row($col,$k)] || $row > $last_row($col,$k)} { set last_row($col,$k) $row }
}
foreach key [array names last_row] {
    lassign [split $key ,] col k
    set x [expr {$track_first + $k * $track_pitch}]
    set low [expr {$bus_y($k) - [site_y 0]}]
    local_rect metal1 $col 0 [expr {$x - 0.07}] [expr {$low - 0.13}] [expr {$x + 0.07}] [expr {[site_y $last_row($key)] + 0.13}]
    local_rect metal1 $col 0 [expr {$x - 0.16}] [expr {$low - 0.16}] [expr {$x + 0.16}] [expr {$low + 0.16}]
    local_rect via1 $col 0 [expr {$x - 0.13}] [expr {$low - 0.13}] [expr {$x + 0.13}] [expr {$low + 0.13}]
}

# Active units: plate down to its track
foreach site [array names owner] {
    lassign $site col row
    set x [expr {$track_first + [lsearch $bits $owner($site)] * $track_pitch}]
    local_rect via2 $col $row 0.50 -0.14 0.78 0.14
    local_rect metal2 $col $row [expr {min($x - 0.16, 0.50)}] -0.20 [expr {max($x + 0.16, 0.78)}] 0.20
    local_rect metal1 $col $row [expr {$x - 0.16}] -0.16 [expr {$x + 0.16}] 0.16
    local_rect via1 $col $row [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
}

# Bottom plates of each domino joined across the gap between its rows
foreach site $dominoes {
    lassign $site col row
    local_rect metal3 $col $row -1.93 1.00 1.93 [expr {$pitch_y - 1.00}]
}

# Grounded metal 2 over the tracks between plates, tied into the side dummies
# No track reaches the gap above the top row, so the shield is left open under
# the top-plate bar there. Its strip along the north dummy row is tied through
# the corner dummies.
set channel_low [expr {[site_y $rows] + 1.10}]
set channel_high [expr {[site_y $rows] + 2.44}]
for {set col 0} {$col <= $cols} {incr col} {
    set middle [expr {[site_x $col] + $pitch_x / 2.0}]
    set half [expr {[flip $col] < 0 ? 0.65 : 0.30}]
    rect metal2 [expr {$middle - $half}] [expr {[site_y -1] + 0.60}] [expr {$middle + $half}] $channel_low
}
for {set row -1} {$row <= $rows} {incr row} {
    set y0 [site_y $row]
    if {$row < $rows} {
        rect metal2 $bus_west [expr {$y0 + 0.60}] $bus_east [expr {$y0 + 2.94}]
    } else {
        rect metal2 $bus_west [expr {$y0 + 0.60}] $bus_east $channel_low
        rect metal2 $bus_west $channel_high $bus_east [expr {$y0 + 2.94}]
    }
    foreach col [list 0 [expr {$cols + 1}]] {
        if {$row >= 0} { local_rect via2 $col $row 0.50 0.72 0.78 1.00 }
        if {$row < $rows} { local_rect via2 $col [expr {$row + 1}] 0.50 -1.00 0.78 -0.72 }
    }
}

# Top plates
# A metal 4 line runs up each column over the units' own top plates, so it
# sees grounded metal only where it crosses a gap between two dominoes. The
# lines meet in a bar in the gap above the top row, and one line takes TOP out
# between two dummies of the north row.
set line_half 0.20
set line_centre -0.73
set north [site_y [expr {$rows + 1}]]
set bar_low [expr {([site_y $rows] + $north) / 2.0 - 0.15}]
set bar_high [expr {$bar_low + 0.30}]
set exit_half 0.15
set exit_x [expr {[site_x [expr {$cols / 2}]] + $pitch_x / 2.0}]
set port_low [expr {$north + 1.50}]
set port_high [expr {$north + 2.00}]

for {set col 1} {$col <= $cols} {incr col} {
    local_rect metal4 $col 0 [expr {$line_centre - $line_half}] [expr {[site_y 1] - 0.805}] \
        [expr {$line_centre + $line_half}] $bar_high
}
set bar_west [expr {[site_x 1] + $line_centre - $line_half}]
set bar_east [expr {[site_x $cols] - $line_centre + $line_half}]
rect metal4 $bar_west $bar_low $bar_east $bar_high
rect metal4 [expr {$exit_x - $exit_half}] $bar_low [expr {$exit_x + $exit_half}] $port_high

# Dummy ring: both plates to VSS, through metal 4 in the side columns and
# through the grounded metal 2 everywhere
for {set col 0} {$col <= $cols + 1} {incr col} {
    local_rect metal4 $col 0 -1.535 -0.805 1.91 0.805
    local_rect via2 $col 0 0.50 0.72 0.78 1.00
    local_rect via2 $col 0 0.50 -1.00 0.78 -0.72
    local_rect metal4 $col [expr {$rows + 1}] -1.535 -0.805 1.91 0.805
    local_rect via2 $col [expr {$rows + 1}] 0.50 -1.00 0.78 -0.72
}
foreach col [list 0 [expr {$cols + 1}]] {
    local_rect metal4 $col 0 -1.535 -0.805 0.075 [expr {$north + 0.805}]
    for {set row 1} {$row <= $rows} {incr row} {
        local_rect metal4 $col $row -1.535 -0.805 1.91 0.805
    }
}

# Ports
port_label TOP metal4 [expr {$exit_x - $exit_half}] $port_low [expr {$exit_x + $exit_half}] $port_high 1
for {set k 0} {$k < [llength $bits]} {incr k} {
    set name $net([lindex $bits $k])
    port_label $name metal2 $bus_west [expr {$bus_y($k) - $bus_half}] [expr {$bus_west + 1.0}] [expr {$bus_y($k) + $bus_half}] [expr {$k + 2}]
}
port_label VSS metal4 0.40 -0.805 1.535 0.805 12

# Output
select top cell
file mkdir $out_dir
gds write $out_dir/sar10_cdac.gds
set placement [open $out_dir/sar10_cdac.placement w]
for {set row [expr {$rows + 1}]} {$row >= 0} {incr row -1} {
    set line ""
    for {set col 0} {$col <= $cols + 1} {incr col} {
        set site [list $col $row]
        if {[info exists owner($site)]} {
            append line [format " %2s" [string range $owner($site) 1 end]]
        } else {
            append line "  ."
        }
    }
    puts $placement $line
}
close $placement
quit -noprompt
