# Ortrim OTA layout

# take the device sizes from the schematic (type, total W, L, fingers)
array set size {
    Mtail     {nfet_01v8     40   2 4}
    Minp      {nfet_01v8     20   1 2}
    Minn      {nfet_01v8     20   1 2}
    Mpsp      {pfet_01v8_lvt 360  1.5 16}
    Mpsn      {pfet_01v8_lvt 360  1.5 16}
    Mpcp      {pfet_01v8_lvt 135  1 9}
    Mpcn      {pfet_01v8_lvt 135  1 9}
    Mncp      {nfet_01v8     30   1 3}
    Mncn      {nfet_01v8     30   1 3}
    Mnsp      {nfet_01v8     40   2 4}
    Mnsn      {nfet_01v8     40   2 4}
    Mbpa      {nfet_01v8     1    8 1}
    Mbpb      {nfet_01v8     1    8 1}
    Mbpla     {pfet_01v8_lvt 1    2 1}
    Mbplb     {pfet_01v8_lvt 1    2 1}
    Mbpt      {nfet_01v8     2    2 1}
    Mlsp      {pfet_01v8_lvt 2    1 1}
    Mlsn      {pfet_01v8_lvt 2    1 1}
    Mlspbias  {pfet_01v8_lvt 4.8  1 1}
    Mlsnbias  {pfet_01v8_lvt 4.8  1 1}
    Mbna      {nfet_01v8     2    1 1}
    Mbnb      {nfet_01v8     2    1 1}
    Mbnla     {pfet_01v8_lvt 2    1 1}
    Mbnlb     {pfet_01v8_lvt 2    1 1}
    Mbnt      {nfet_01v8     2    2 1}
}

# order the spines outward from the stack
set left_spines  {trimp left sinkp tail inp inn pcas ncas bpa bptail lsp vdd}
set right_spines {trimn out sinkn pgate ngate bna bntail lsn pcrs ncrs vss}

# set wire sizes and gaps in um
# The track pitch leaves room for a via2 pad beside a passing track.
set track_pitch 0.56
set track_width 0.26
set via1_size 0.26
set via2_size 0.40
set spine_pitch 1.0
set ring_gap 1.0
set well_gap 2.0
set well_margin 0.6

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# draw a via1 on a wire
# Metal1 is carried past the via along the wire, because via1 needs 0.085 um
# of metal1 on two opposite sides and the kit's strips and pads are narrower.
proc via1 {x y direction} {
    set half [expr {$::via1_size / 2.0}]
    set long [expr {$half + 0.035}]
    if {$direction eq "vertical"} {
        rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    } else {
        rect metal1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    }
    square via1 $x $y $::via1_size
}

proc device_type {name} { lindex $::size($name) 0 }
proc device_length {name} { lindex $::size($name) 2 }
proc device_fingers {name} { lindex $::size($name) 3 }
proc finger_width {name} {
    expr {double([lindex $::size($name) 1]) / [lindex $::size($name) 3]}
}

# check that two devices sharing a row are equal
proc check_match {first second} {
    foreach index {0 1 2 3} {
        if {[lindex $::size($first) $index] != [lindex $::size($second) $index]} {
            error "$first and $second differ in size, so they can't share a row"
        }
    }
}

# interleave two devices with a common source
# Each drain strip serves two fingers, in ABBA order. The second half row
# takes the complement, so that two half rows stacked form a common centroid.
proc interdigitate {first second drain_a drain_b source {half all}} {
    check_match $first $second
    set count [device_fingers $first]
    set strips {}
    if {$count % 2 == 0} {
        set drains [expr {$half eq "all" ? $count : $count / 2}]
        lappend strips $source
        for {set index 0} {$index < $drains} {incr index} {
            set phase [expr {$index % 4 == 0 || $index % 4 == 3}]
            if {$half eq "second"} {set phase [expr {!$phase}]}
            lappend strips [expr {$phase ? $drain_a : $drain_b}] $source
        }
    } else {
        if {$half ne "all"} {
            error "$first has an odd finger count and can't be split into half rows"
        }
        # put a single-finger drain at each end
        lappend strips $drain_a $source
        for {set index 1} {$index < $count} {incr index} {
            set phase [expr {($index - 1) % 4}]
            if {$phase == 0 || $phase == 3} {
                lappend strips $drain_b $source
            } else {
                lappend strips $drain_a $source
            }
        }
        lappend strips $drain_b
    }
    return $strips
}

# alternate the strips of one device
proc alternate {name outer inner} {
    set strips {}
    for {set index 0} {$index <= [device_fingers $name]} {incr index} {
        lappend strips [expr {$index % 2 == 0 ? $outer : $inner}]
    }
    return $strips
}

proc repeat {count item} {
    set items {}
    for {set index 0} {$index < $count} {incr index} {lappend items $item}
    return $items
}

# draw one device with its guard ring in a cell of its own
# The ring's metal1 stops 0.5 um short of each corner, because full sides
# leave slivers below the metal1 spacing there. A first draw gives the ring.
proc make_device {cell type width length count shared} {
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $width l $length nf $count guard 1 doverlap $shared]]
    cellname create $cell
    pushstack $cell
    sky130::sky130_fd_pr__${type}_draw $parameters
    set ring [property FIXED_BBOX]
    set half_x [expr {[lindex $ring 2] * 0.005}]
    set half_y [expr {[lindex $ring 3] * 0.005}]
    set across [expr {int(100.0 * (1.0 - 0.5 / $half_x))}]
    set along [expr {int(100.0 * (1.0 - 0.5 / $half_y))}]
    select top cell
    erase *
    sky130::sky130_fd_pr__${type}_draw [dict merge $parameters \
        [list viagt $across viagb $across viagl $along viagr $along]]
    popstack
    return [list $half_x $half_y]
}

# describe a row by its cells
# An entry gives the strip nets, the gate net of each finger and the ring
# net. A finger with a diffusion of its own has two strips.
set rows {}
proc row {args} { lappend ::rows $args }
proc entry {cell devices strips gates ring {shared 1}} {
    return [list $cell $devices $strips $gates $ring $shared]
}

# add the booster loads and level shifters
# They sit above the output stack, which keeps trimp, trimn, left and out short.
check_match Mbpla Mbplb
row [entry ota_pload {Mbpla Mbplb} {bpa vdd pgate} {bpa bpa} vdd]
check_match Mbnla Mbnlb
row [entry ota_nload {Mbnla Mbnlb} {bna vdd ngate} {bna bna} vdd]
check_match Mlspbias Mlsnbias
row [entry ota_shiftbias {Mlspbias Mlsnbias} {lsp vdd lsn} {pcrs pcrs} vdd]
check_match Mlsp Mlsn
row [entry ota_shift {Mlsp Mlsn} {lsp vss lsn} {sinkp sinkn} vdd]

# add the PMOS sources and cascodes
# Even finger counts split the sources into two half rows, which keeps
# them about as narrow as the cascodes.
if {[device_fingers Mpsp] % 2 == 0} {
    set halves {first second}
} else {
    set halves {all}
}
foreach half $halves {
    set strips [interdigitate Mpsp Mpsn trimp trimn vdd $half]
    row [entry ota_source$half {Mpsp Mpsn} $strips \
        [repeat [expr {[llength $strips] - 1}] pcrs] vdd]
}
row [entry ota_pcasp {Mpcp} [alternate Mpcp left trimp] \
        [repeat [device_fingers Mpcp] pcas] vdd] \
    [entry ota_pcasn {Mpcn} [alternate Mpcn out trimn] \
        [repeat [device_fingers Mpcn] pgate] vdd]
set well_rows [llength $rows]

# add the NMOS cascodes and sinks
row [entry ota_ncasp {Mncp} [alternate Mncp left sinkp] \
        [repeat [device_fingers Mncp] ncas] vss] \
    [entry ota_ncasn {Mncn} [alternate Mncn out sinkn] \
        [repeat [device_fingers Mncn] ngate] vss]
set output_sink [interdigitate Mnsp Mnsn sinkp sinkn vss]
row [entry ota_sink {Mnsp Mnsn} $output_sink \
    [repeat [expr {2 * [device_fingers Mnsp]}] left] vss]

# add the booster pairs
check_match Mbpa Mbpb
row [entry ota_pboost {Mbpa Mbpb} {bpa bptail pgate} {trimp trimn} vss]
check_match Mbna Mbnb
row [entry ota_nboost {Mbna Mbnb} {bna bntail ngate} {lsp lsn} vss]

# add the input quad
# Each row holds one finger of each input device between dummies. Every
# finger has a diffusion of its own, so that the dummies sit wholly on vss,
# which LVS drops, and add nothing to trimp and trimn.
check_match Minp Minn
if {[device_fingers Minp] != 2} {
    error "the input quad needs two fingers per input device"
}
row [entry ota_quadtop {Minp Minn} {vss vss trimp tail tail trimn vss vss} \
    {vss inp inn vss} vss 0]
row [entry ota_quadbottom {Minn Minp} {vss vss trimn tail tail trimp vss vss} \
    {vss inn inp vss} vss 0]

# add the tail and booster tails
row [entry ota_tail {Mtail} [alternate Mtail vss tail] \
    [repeat [device_fingers Mtail] ncrs] vss]
check_match Mbpt Mbnt
row [entry ota_boosttail {Mbpt Mbnt} {bptail vss bntail} {ncrs ncrs} vss]

# draw the device cells
puts "ortrim_ota: drawing [llength $rows] rows of devices"
cellname create ortrim_ota
load ortrim_ota
array set ring_size {}
foreach current $rows {
    foreach item $current {
        lassign $item cell devices strips gates ring shared
        set name [lindex $devices 0]
        set count [llength $gates]
        if {[llength $strips] != ($shared ? $count + 1 : 2 * $count)} {
            error "$cell has [llength $strips] strips for $count gates"
        }
        set ring_size($cell) [make_device $cell [device_type $name] \
            [finger_width $name] [device_length $name] $count $shared]
    }
}

# place the rows from the top
load ortrim_ota
set top 0.0
set index 0
set placed {}
set stack_half 0.0
foreach current $rows {
    if {$index == $well_rows} {
        set top [expr {$top - $well_gap + $ring_gap}]
    }
    set half_height 0.0
    foreach item $current {
        set cell [lindex $item 0]
        set half_height [expr {max($half_height, [lindex $ring_size($cell) 1])}]
    }
    set center_y [expr {$top - $half_height}]
    if {[llength $current] == 1} {
        set centers [list 0.0]
    } else {
        set left_half [lindex $ring_size([lindex $current 0 0]) 0]
        set right_half [lindex $ring_size([lindex $current 1 0]) 0]
        set centers [list [expr {-$left_half - $ring_gap / 2.0}] \
            [expr {$right_half + $ring_gap / 2.0}]]
    }
    set side_index 0
    foreach item $current center_x $centers {
        lassign $item cell devices strips gates ring
        lassign $ring_size($cell) half_x half_y
        box values [on_grid $center_x]um [on_grid $center_y]um [on_grid $center_x]um [on_grid $center_y]um
        getcell $cell child 0 0
        puts "ortrim_ota: $cell at ([on_grid $center_x], [on_grid $center_y]) um"
        set side [expr {[llength $current] == 1 ? "both" : ($side_index == 0 ? "left" : "right")}]
        lappend placed [list $item $center_x $center_y $half_x $half_y $index $side]
        set stack_half [expr {max($stack_half, abs($center_x) + $half_x)}]
        incr side_index
    }
    set top [expr {$center_y - $half_height - $ring_gap}]
    incr index
}

# collect tracks for drawing later
# The spines are placed after the tracks, and a track's level depends only
# on the side of its spine, so a far stand-in serves until then.
array set spine_x {}
foreach net $left_spines {set spine_x($net) -1000.0}
foreach net $right_spines {set spine_x($net) 1000.0}
set tracks {}

proc track {net y xs} {
    lappend ::tracks [list $net $y $xs]
}

proc span {net xs} {
    set spine $::spine_x($net)
    return [list [::tcl::mathfunc::min $spine {*}$xs] [::tcl::mathfunc::max $spine {*}$xs]]
}

# wire the strips and gates of each placed device
puts "ortrim_ota: wiring [llength $placed] devices"
foreach entry_placed $placed {
    lassign $entry_placed item center_x center_y half_x half_y index side
    lassign $item cell devices strips gates ring shared
    set name [lindex $devices 0]
    set width [finger_width $name]
    set length [device_length $name]
    set pitch [expr {$shared ? $length + 0.29 : $length + 0.86}]
    set count [llength $gates]
    set pad_offset [expr {[string match pfet* [device_type $name]] ? 0.32 : 0.275}]

    # check that a device beside another keeps to its side
    foreach net [concat $strips $gates] {
        if {$net eq $ring} continue
        if {($side eq "left" && $net ni $::left_spines) || ($side eq "right" && $net ni $::right_spines)} {
            error "$cell is on the $side but $net has its spine on the other side"
        }
    }

    # gather the strips of each net
    array unset strip_x
    array set strip_x {}
    set strip 0
    foreach net $strips {
        if {$shared} {
            set x [expr {$center_x + ($strip - $count / 2.0) * $pitch}]
        } else {
            set finger [expr {$strip / 2}]
            set x [expr {$center_x + ($finger - ($count - 1) / 2.0) * $pitch \
                + ($strip % 2 == 0 ? -1 : 1) * ($length / 2.0 + 0.145)}]
        }
        lappend strip_x($net) $x
        incr strip
    }

    # stack the source and drain tracks
    # A track of the ring net also lands on the ring side facing its spine.
    set levels [expr {int(floor(($width - 0.4) / $track_pitch)) + 1}]
    set used {}
    foreach net [array names strip_x] {
        set xs $strip_x($net)
        if {$net eq $ring} {
            set ring_side [expr {$net in $::left_spines ? $center_x - $half_x : $center_x + $half_x}]
            lappend xs $ring_side
        }
        lassign [span $net $xs] low high
        set level 0
        while 1 {
            set free 1
            foreach taken $used {
                lassign $taken other_level other_low other_high
                if {$other_level == $level && $low < $other_high + 0.6 && $high > $other_low - 0.6} {
                    set free 0
                }
            }
            if {$free} break
            incr level
        }
        if {$level >= $levels} {
            error "$cell needs more than $levels tracks"
        }
        lappend used [list $level $low $high]
        set y [expr {$center_y + ($level - ($levels - 1) / 2.0) * $track_pitch}]
        track $net $y $xs
        foreach x $strip_x($net) {
            via1 $x $y vertical
        }
        if {$net eq $ring} {
            via1 $ring_side $y vertical
        }
    }

    # join the gates
    # The first gate net takes the top pads and the second the bottom pads.
    # Dummy gates are tied up to the ring by metal1.
    set pad_rows {}
    for {set finger 0} {$finger < $count} {incr finger} {
        set net [lindex $gates $finger]
        set x [expr {$center_x + ($finger - ($count - 1) / 2.0) * $pitch}]
        set top_pad [expr {$center_y + $width / 2.0 + $pad_offset}]
        if {$net eq $ring} {
            rect metal1 [expr {$x - 0.115}] $top_pad [expr {$x + 0.115}] [expr {$center_y + $half_y}]
            continue
        }
        if {$net ni $pad_rows} {lappend pad_rows $net}
        set row_index [lsearch $pad_rows $net]
        if {$row_index > 1} {error "$cell has more than two gate nets"}
        set y [expr {$row_index == 0 ? $top_pad : 2 * $center_y - $top_pad}]
        via1 $x $y horizontal
        lappend gate_x($net,$y) $x
    }
    foreach key [array names gate_x] {
        lassign [split $key ,] net y
        track $net $y $gate_x($key)
    }
    array unset gate_x
}

# place the spines close to the stack
# Spines that share no height may share a column.
puts "ortrim_ota: placing spines"
array set spine_low {}
array set spine_high {}
foreach request $tracks {
    lassign $request net y xs
    if {![info exists spine_low($net)] || $y < $spine_low($net)} {set spine_low($net) $y}
    if {![info exists spine_high($net)] || $y > $spine_high($net)} {set spine_high($net) $y}
}
foreach direction {-1 1} nets [list $left_spines $right_spines] {
    set columns {}
    foreach net $nets {
        if {![info exists spine_low($net)]} {
            error "net $net reaches no device"
        }
        set low [expr {$spine_low($net) - $spine_pitch}]
        set high [expr {max($spine_high($net), $spine_low($net) + 0.5) + $spine_pitch}]
        set reach 0.0
        foreach entry_placed $placed {
            lassign $entry_placed item center_x center_y half_x half_y
            if {$center_y - $half_y < $high && $center_y + $half_y > $low} {
                set reach [expr {max($reach, $direction * $center_x + $half_x)}]
            }
        }
        set offset [expr {$reach + 1.5}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach column $columns {
                lassign $column other_offset other_low other_high
                if {abs($offset - $other_offset) < $spine_pitch && $low < $other_high && $high > $other_low} {
                    set offset [expr {$other_offset + $spine_pitch}]
                    set moved 1
                }
            }
        }
        lappend columns [list $offset $low $high]
        set spine_x($net) [expr {$direction * $offset}]
    }
}

# draw the tracks, spines and labels
puts "ortrim_ota: drawing [llength $tracks] tracks"
foreach request $tracks {
    lassign $request net y xs
    lassign [span $net $xs] low high
    set half [expr {$track_width / 2.0}]
    rect metal2 [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
    square via2 $spine_x($net) $y $via2_size
}
foreach net [concat $left_spines $right_spines] {
    set x $spine_x($net)
    set half [expr {$via2_size / 2.0}]
    set high [expr {max($spine_high($net), $spine_low($net) + 0.5)}]
    rect metal3 [expr {$x - $half}] [expr {$spine_low($net) - $half}] \
        [expr {$x + $half}] [expr {$high + $half}]
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$spine_low($net) - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$spine_low($net) + $half}]]um
    label $net c metal3
}

# join the guard rings of neighbours
puts "ortrim_ota: joining guard rings"
foreach upper $placed {
    lassign $upper upper_item upper_x upper_y upper_half_x upper_half_y upper_row
    foreach lower $placed {
        lassign $lower lower_item lower_x lower_y lower_half_x lower_half_y lower_row
        if {[lindex $upper_item 4] ne [lindex $lower_item 4]} continue
        if {$upper_row == $lower_row && $upper_x < $lower_x} {
            rect metal1 [expr {$upper_x + $upper_half_x}] [expr {$upper_y - 0.15}] \
                [expr {$lower_x - $lower_half_x}] [expr {$upper_y + 0.15}]
        }
        if {$lower_row == $upper_row + 1} {
            set low [expr {max($upper_x - $upper_half_x, $lower_x - $lower_half_x)}]
            set high [expr {min($upper_x + $upper_half_x, $lower_x + $lower_half_x)}]
            if {$high - $low > 1.0} {
                set x [expr {($low + $high) / 2.0}]
                rect metal1 [expr {$x - 0.15}] [expr {$lower_y + $lower_half_y}] \
                    [expr {$x + 0.15}] [expr {$upper_y - $upper_half_y}]
            }
        }
    }
}

# cover the PMOS rows with one n-well
set well_low 0.0
foreach entry_placed $placed {
    lassign $entry_placed item center_x center_y half_x half_y index
    if {$index < $well_rows} {
        set well_low [expr {min($well_low, $center_y - $half_y)}]
    }
}
rect nwell [expr {-$stack_half - $well_margin}] [expr {$well_low - $well_margin}] \
    [expr {$stack_half + $well_margin}] $well_margin

# write the cell
select top cell
units microns
lassign [box values] left_edge bottom_edge right_edge top_edge
puts "ortrim_ota: cell [on_grid [expr {$right_edge - $left_edge}]] um by [on_grid [expr {$top_edge - $bottom_edge}]] um"
save ortrim_ota
gds write ortrim_ota.gds
puts "ortrim_ota: wrote ortrim_ota.gds"
quit -noprompt
