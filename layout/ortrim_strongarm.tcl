# Ortrim StrongARM latch layout

# take the devices from the schematic (type, total W, L, fingers, drain, gate, source)
array set device {
    Mc1p  {pfet_01v8_lvt 1.68 0.35 1 clkb clk  vdd}
    Mc2p  {pfet_01v8_lvt 4    0.35 1 clki clkb vdd}
    M5    {pfet_01v8_lvt 2    0.35 2 outn outp vdd}
    M6    {pfet_01v8_lvt 2    0.35 2 outp outn vdd}
    M7    {pfet_01v8_lvt 1    0.35 1 outn clki vdd}
    M8    {pfet_01v8_lvt 1    0.35 1 outp clki vdd}
    M9    {pfet_01v8_lvt 1    0.35 1 fp   clki vdd}
    M10   {pfet_01v8_lvt 1    0.35 1 fn   clki vdd}
    M19   {pfet_01v8_lvt 0.42 0.35 1 setq outn vdd}
    M21   {pfet_01v8_lvt 0.42 0.35 1 clrq outp vdd}
    M11   {pfet_01v8_lvt 1    0.35 1 sr1  clrq vdd}
    M12   {pfet_01v8_lvt 1    0.35 1 q    qb   sr1}
    M15   {pfet_01v8_lvt 1    0.35 1 sr2  setq vdd}
    M16   {pfet_01v8_lvt 1    0.35 1 qb   q    sr2}
    Mc1n  {nfet_01v8     0.84 0.15 1 clkb clk  vss}
    Mc2n  {nfet_01v8     2    0.15 1 clki clkb vss}
    Mtail {nfet_01v8     2    0.15 1 tail clki vss}
    M1    {nfet_01v8     16   0.5  8 fp   inp  tail}
    M2    {nfet_01v8     16   0.5  8 fn   inn  tail}
    M3    {nfet_01v8     4    0.3  2 outn outp fp}
    M4    {nfet_01v8     4    0.3  2 outp outn fn}
    M20   {nfet_01v8     1    0.15 1 setq outn vss}
    M22   {nfet_01v8     1    0.15 1 clrq outp vss}
    M13   {nfet_01v8     0.42 0.15 1 q    clrq vss}
    M14   {nfet_01v8     0.42 0.15 1 q    qb   vss}
    M17   {nfet_01v8     0.42 0.15 1 qb   setq vss}
    M18   {nfet_01v8     0.42 0.15 1 qb   q    vss}
}

# keep these nets inside their device cells
set local_nets {sr1 sr2}

# choose the spines
# The matched nodes and the inputs run up over the middle of the stack, each
# pair mirrored about it, so their tracks stay short. The tail runs up the
# middle over its centred cells. Every other net has a spine at each side of
# the stack, and its tracks run the full width, past both halves alike.
set middle_spines {{fp fn} {outn outp} {inp inn}}
set centre_spines {tail}
set side_spines {vdd vss setq clrq qb q clkb clki clk}
set ports {vdd vss inp inn clk q}

# set wire sizes and gaps in um
# The track pitch leaves room for a via2 pad beside a passing track, and a
# spine is wider than its via2s for the metal3 enclosure.
set track_pitch 0.56
set track_width 0.28
set via1_size 0.26
set via2_size 0.28
set spine_width 0.40
set stub_width 0.26
set spine_pitch 0.8
set spine_gap 1.2
set ring_gap 1.0
set track_clear 0.5
set well_gap 3.0
set well_margin 0.6

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# draw a via1 at the end of a vertical stub
# Metal1 is carried past the via along the stub, because via1 needs 0.085 um
# of metal1 on two opposite sides.
proc via1 {x y} {
    set half [expr {$::via1_size / 2.0}]
    set long [expr {$half + 0.035}]
    rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    square via1 $x $y $::via1_size
}

proc device_type {name} { lindex $::device($name) 0 }
proc device_length {name} { lindex $::device($name) 2 }
proc finger_width {name} {
    expr {double([lindex $::device($name) 1]) / [lindex $::device($name) 3]}
}

# describe the device cells
# A cell is one generator call: its fingers in order, each named by its
# device, and the nets of its source and drain strips. Shared cells overlap
# the diffusion of neighbouring fingers; the others give each finger its own.
set cells {}
proc cell {name fingers strips {shared 1}} {
    lappend ::cells $name
    set ::cell_fingers($name) $fingers
    set ::cell_strips($name) $strips
    set ::cell_shared($name) $shared
}

# add the clock inverters and the NOR latch's PMOS
cell pclock1 {Mc1p} {clkb vdd}
cell pclock2 {Mc2p} {vdd clki}
cell pnor {M12 M11 M15 M16} {q sr1 vdd sr2 qb}

# add the output inverters' PMOS beside the PMOS pair's lower row
cell pinverterleft {M19} {setq vdd}
cell pinverterright {M21} {vdd clrq}

# add the precharge devices beside the PMOS pair's upper row
cell pprechargeleft {M9 M7} {fp vdd outn}
cell pprechargeright {M8 M10} {outp vdd fn}

# add the cross-coupled PMOS pair, two rows in common centroid
cell ppairtop {M5 M6} {outn vdd outp}
cell ppairbottom {M6 M5} {outp vdd outn}

# add the cross-coupled NMOS pair, two rows in common centroid
# Their sources differ, so every finger has a diffusion of its own.
cell npairtop {M3 M4} {outn fp fn outp} 0
cell npairbottom {M4 M3} {outp fn fp outn} 0

# add the input pair, two half rows in common centroid
cell ninputtop {M1 M1 M1 M1 M2 M2 M2 M2} {tail fp tail fp tail fn tail fn tail}
cell ninputbottom {M2 M2 M2 M2 M1 M1 M1 M1} {tail fn tail fn tail fp tail fp tail}

# add the output inverters' NMOS beside the NMOS pair's upper row
cell ninverterleft {M20} {setq vss}
cell ninverterright {M22} {vss clrq}

# add the tail, the clock inverters and the NOR latch's NMOS
cell ntail {Mtail} {vss tail}
cell nclock1 {Mc1n} {clkb vss}
cell nclock2 {Mc2n} {vss clki}
cell nnor18 {M18} {qb vss}
cell nnor17 {M17} {vss qb}
cell nnor13 {M13} {q vss}
cell nnor14 {M14} {vss q}

# stack the rows from the top, PMOS first
# The latch's own rows lie together in the middle, with the output inverters
# beside them, and the clock inverters and the NOR latch in rows of their own
# above and below.
set rows {
    {pnor}
    {pclock1 pclock2}
    {pprechargeleft ppairtop pprechargeright}
    {pinverterleft ppairbottom pinverterright}
    {ninverterleft npairtop ninverterright}
    {npairbottom}
    {ninputtop}
    {ninputbottom}
    {ntail}
    {nnor18 nnor17 nnor13 nnor14}
    {nclock1 nclock2}
}

# check every cell against the schematic
# Each finger must sit between its device's drain and source, all fingers
# of a cell must match, and each device must get all its fingers.
array set finger_count {}
foreach name $cells {
    set fingers $cell_fingers($name)
    set strips $cell_strips($name)
    set first [lindex $fingers 0]
    set count [llength $fingers]
    set needed [expr {$cell_shared($name) ? $count + 1 : 2 * $count}]
    if {[llength $strips] != $needed} {
        error "$name has [llength $strips] strips for $count fingers"
    }
    set index 0
    foreach finger $fingers {
        foreach item {0 2} {
            if {[lindex $device($finger) $item] ne [lindex $device($first) $item]} {
                error "$name mixes $first and $finger, which differ in type or length"
            }
        }
        if {[finger_width $finger] != [finger_width $first]} {
            error "$name mixes $first and $finger, which differ in finger width"
        }
        set left [expr {$cell_shared($name) ? $index : 2 * $index}]
        set pair [lsort [lrange $strips $left [expr {$left + 1}]]]
        lassign $device($finger) - - - - drain - source
        if {$pair ne [lsort [list $drain $source]]} {
            error "$name finger $index ($finger) lies between [join $pair { and }]"
        }
        incr finger_count($finger)
        incr index
    }
}
foreach name [array names device] {
    if {![info exists finger_count($name)] || $finger_count($name) != [lindex $device($name) 3]} {
        error "$name is not drawn with its [lindex $device($name) 3] fingers"
    }
}

# draw one device with its guard ring in a cell of its own
# Gate contacts sit on the top only, so that strips can leave downward. The
# ring's metal1 runs only on the sides and stops 0.5 um short of each corner,
# so stubs cross the top and bottom of the ring on local interconnect alone.
proc make_device {name} {
    set first [lindex $::cell_fingers($name) 0]
    set type [device_type $first]
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w [finger_width $first] l [device_length $first] \
            nf [llength $::cell_fingers($name)] guard 1 doverlap $::cell_shared($name) \
            topc 1 botc 0]]
    cellname create $name
    pushstack $name
    sky130::sky130_fd_pr__${type}_draw $parameters
    set ring [property FIXED_BBOX]
    set half_x [expr {[lindex $ring 2] * 0.005}]
    set half_y [expr {[lindex $ring 3] * 0.005}]
    set along [expr {int(100.0 * (1.0 - 0.5 / $half_y))}]
    select top cell
    erase *
    sky130::sky130_fd_pr__${type}_draw [dict merge $parameters \
        [list viagt 0 viagb 0 viagl $along viagr $along]]

    # read the gate and its contact from the drawn cell
    # The generator works in Magic's own units, so microns are set only here.
    set gate [expr {[string match pfet* $type] ? "pfetlvt" : "nfet"}]
    set saved_units [units]
    units microns
    box values -50um -50um 50um 50um
    select clear
    select area $gate
    lassign [select bbox] - gate_bottom - gate_top
    select clear
    select area pc
    lassign [select bbox] - pad_bottom - pad_top
    select clear
    units {*}$saved_units
    popstack
    set ::ring_half($name) [list $half_x $half_y]
    set ::gate_span($name) [list $gate_bottom $gate_top]
    set ::pad_y($name) [expr {($pad_bottom + $pad_top) / 2.0}]
}

puts "ortrim_strongarm: drawing [llength $cells] device cells"
foreach name $cells {
    make_device $name
}

# place the cells of each row side by side, centred on x = 0
array set cell_x {}
set stack_half 0.0
foreach row $rows {
    set width [expr {$ring_gap * ([llength $row] - 1)}]
    foreach name $row {
        set width [expr {$width + 2.0 * [lindex $ring_half($name) 0]}]
    }
    set x [expr {-$width / 2.0}]
    foreach name $row {
        set half_x [lindex $ring_half($name) 0]
        set cell_x($name) [expr {$x + $half_x}]
        set x [expr {$x + 2.0 * $half_x + $ring_gap}]
    }
    set stack_half [expr {max($stack_half, $width / 2.0 + 0.3)}]
}

# place the spines and pair each net with its mirror image
array set spine_x {}
array set mirror {}
set spines {}
set index 1
foreach pair $middle_spines {
    lassign $pair left right
    set offset [expr {$index * $spine_pitch}]
    set spine_x($left) [expr {-$offset}]
    set spine_x($right) $offset
    lappend spines [list $left [expr {-$offset}]] [list $right $offset]
    set mirror($left) $right
    set mirror($right) $left
    incr index
}
foreach net $centre_spines {
    set spine_x($net) 0.0
    lappend spines [list $net 0.0]
    set mirror($net) $net
}
set index 0
foreach net $side_spines {
    set offset [expr {$stack_half + $spine_gap + $index * $spine_pitch}]
    set spine_x($net) [list [expr {-$offset}] $offset]
    lappend spines [list $net [expr {-$offset}]] [list $net $offset]
    set mirror($net) $net
    incr index
}

proc ring_net {name} {
    expr {[string match pfet* [device_type [lindex $::cell_fingers($name) 0]]] ? "vdd" : "vss"}
}

# list the pins of each row
# Gates go up to the channel above, and strips and the ring go down to the
# channel below. A pin is its net, its x and its height above the row's centre.
array set up_pins {}
array set down_pins {}
set row_index 0
foreach row $rows {
    set up_pins($row_index) {}
    set down_pins($row_index) {}
    foreach name $row {
        set fingers $cell_fingers($name)
        set count [llength $fingers]
        set first [lindex $fingers 0]
        set length [device_length $first]
        set shared $cell_shared($name)
        set pitch [expr {$shared ? $length + 0.29 : $length + 0.86}]
        set center $cell_x($name)
        set strip_y [expr {([lindex $gate_span($name) 0] + [lindex $gate_span($name) 1]) / 2.0}]

        set finger 0
        foreach device_name $fingers {
            set x [expr {$center + ($finger - ($count - 1) / 2.0) * $pitch}]
            lappend up_pins($row_index) [list [lindex $device($device_name) 5] $x $pad_y($name)]
            incr finger
        }
        set strip 0
        foreach net $cell_strips($name) {
            if {$net ni $local_nets} {
                if {$shared} {
                    set x [expr {$center + ($strip - $count / 2.0) * $pitch}]
                } else {
                    set finger [expr {$strip / 2}]
                    set x [expr {$center + ($finger - ($count - 1) / 2.0) * $pitch \
                        + ($strip % 2 == 0 ? -1 : 1) * ($length / 2.0 + 0.145)}]
                }
                lappend down_pins($row_index) [list $net $x $strip_y]
            }
            incr strip
        }
        set ring [ring_net $name]
        foreach side {-1 1} {
            set x [expr {$center + $side * [lindex $ring_half($name) 0]}]
            lappend down_pins($row_index) [list $ring $x 0.0]
        }
    }
    incr row_index
}
set row_count [llength $rows]

# check that every pin of a matched net has its partner's pin mirrored
foreach index [array names up_pins] {
    set pins [concat $up_pins($index) $down_pins($index)]
    foreach pin $pins {
        lassign $pin net x start
        if {![info exists mirror($net)] || $mirror($net) eq $net} continue
        set found 0
        foreach other $pins {
            lassign $other other_net other_x other_start
            if {$other_net eq $mirror($net) && abs($other_x + $x) < 0.001 && abs($other_start - $start) < 0.001} {
                set found 1
            }
        }
        if {!$found} {
            error "row $index has $net at x = [on_grid $x] but no $mirror($net) at its mirror image"
        }
    }
}

# gather the pins of each net into a track that reaches its spines
# A track is its net, its span and the spines that it reaches.
proc tracks_of {pins} {
    array set xs {}
    foreach pin $pins {
        lassign $pin net x
        lappend xs($net) $x
    }
    set tracks {}
    foreach net [lsort [array names xs]] {
        set all [concat $xs($net) $::spine_x($net)]
        lappend tracks [list $net [::tcl::mathfunc::min {*}$all] [::tcl::mathfunc::max {*}$all] $::spine_x($net)]
    }
    return $tracks
}

# give each track a level, sharing a level where the spans stay apart
# A track and its mirror image take the same level where they can. Where they
# must cross, they go nearest the row, on two levels of their own between vss
# shields, so that each has its partner on one side and a shield on the other.
# The nearer level goes to each net of a pair in turn, which evens out the
# longer stubs of the farther one. Vias of two tracks on one level stay
# 0.55 um apart, which leaves the metal2 spacing past their 0.2 um ends.
proc fits {taken level low high} {
    foreach other $taken {
        lassign $other other_level other_low other_high
        if {$other_level == $level && $low < $other_high + 0.55 && $high > $other_low - 0.55} {
            return 0
        }
    }
    return 1
}

proc full_track {net} {
    set spines $::spine_x($net)
    list $net [::tcl::mathfunc::min {*}$spines] [::tcl::mathfunc::max {*}$spines] $spines
}

array set crossings {}
proc plan {tracks} {
    array set by_net {}
    foreach track $tracks {
        set by_net([lindex $track 0]) $track
    }

    # put the crossing pairs first, between shields
    set placed {}
    set taken {}
    set level 0
    foreach track [lsort -index 0 $tracks] {
        lassign $track net low high
        set partner $::mirror($net)
        if {$partner eq $net || ![info exists by_net($partner)] || [string compare $net $partner] > 0} continue
        lassign $by_net($partner) - partner_low partner_high
        if {[fits [list [list 0 $low $high]] 0 $partner_low $partner_high]} continue
        set first $track
        set second $by_net($partner)
        if {[incr ::crossings($net)] % 2 == 0} {
            lassign [list $second $first] first second
        }
        if {$level == 0} {
            lappend placed [list 0 {*}[full_track vss] shield]
        }
        lappend placed [list [expr {$level + 1}] {*}$first] [list [expr {$level + 2}] {*}$second] \
            [list [expr {$level + 3}] {*}[full_track vss] shield]
        set level [expr {$level + 3}]
        unset by_net($net) by_net($partner)
    }
    foreach item $placed {
        lappend taken [list [lindex $item 0] -1000.0 1000.0]
    }

    # fill the levels below with the rest, widest first
    set rest [lsort -command {apply {{a b} {
        set wide_a [expr {[lindex $a 2] - [lindex $a 1]}]
        set wide_b [expr {[lindex $b 2] - [lindex $b 1]}]
        expr {$wide_a < $wide_b ? 1 : ($wide_a > $wide_b ? -1 : [string compare [lindex $a 0] [lindex $b 0]])}
    }}} [lmap net [array names by_net] {set by_net($net)}]]
    set done {}
    foreach track $rest {
        lassign $track net low high
        if {$net in $done} continue
        set partner $::mirror($net)
        set level 0
        if {$partner ne $net && [info exists by_net($partner)]} {
            lassign $by_net($partner) - partner_low partner_high
            while {![fits $taken $level $low $high] || ![fits $taken $level $partner_low $partner_high]} {
                incr level
            }
            lappend taken [list $level $low $high] [list $level $partner_low $partner_high]
            lappend placed [list $level {*}$track] [list $level {*}$by_net($partner)]
            lappend done $net $partner
            continue
        }
        while {![fits $taken $level $low $high]} {incr level}
        lappend taken [list $level $low $high]
        lappend placed [list $level {*}$track]
        lappend done $net
    }
    return $placed
}

proc level_count {placed} {
    set count 0
    foreach item $placed {set count [expr {max($count, [lindex $item 0] + 1)}]}
    return $count
}

# size the channels between rows
# Channel k lies above row k: the strips of row k - 1 come down into its
# upper half, and the gates of row k come up into its lower half.
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set upper_placed($channel) {}
    set lower_placed($channel) {}
    if {$channel > 0} {set upper_placed($channel) [plan [tracks_of $down_pins([expr {$channel - 1}])]]}
    if {$channel < $row_count} {set lower_placed($channel) [plan [tracks_of $up_pins($channel)]]}
}

# place the rows from the top
# Between the PMOS and NMOS rows the channel is at least the well gap.
set well_rows 0
foreach row $rows {
    if {[ring_net [lindex $row 0]] eq "vdd"} {incr well_rows}
}
array set row_y {}
array set row_half {}
set top 0.0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set upper_count [level_count $upper_placed($channel)]
    set lower_count [level_count $lower_placed($channel)]
    set height [expr {2 * $track_clear + $track_pitch * ($upper_count + $lower_count - 1)}]
    if {$upper_count == 0 || $lower_count == 0} {
        set height [expr {$height + $track_pitch}]
    }
    if {$channel == $well_rows} {
        set height [expr {max($height, $well_gap)}]
    }
    set channel_top($channel) $top
    set channel_bottom($channel) [expr {$top - $height}]
    set top $channel_bottom($channel)
    if {$channel < $row_count} {
        set half 0.0
        foreach name [lindex $rows $channel] {
            set half [expr {max($half, [lindex $ring_half($name) 1])}]
        }
        set row_half($channel) $half
        set row_y($channel) [expr {$top - $half}]
        set top [expr {$top - 2.0 * $half}]
    }
}

# place the device cells
cellname create ortrim_strongarm
load ortrim_strongarm
set row_index 0
foreach row $rows {
    foreach name $row {
        set x [on_grid $cell_x($name)]
        set y [on_grid $row_y($row_index)]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $name child 0 0
    }
    incr row_index
}
puts "ortrim_strongarm: placed [llength $rows] rows"

# draw the stubs, tracks and vias of every channel
array set spine_low {}
array set spine_high {}
proc spine_reach {net x y} {
    set key $net,[on_grid $x]
    if {![info exists ::spine_low($key)] || $y < $::spine_low($key)} {set ::spine_low($key) $y}
    if {![info exists ::spine_high($key)] || $y > $::spine_high($key)} {set ::spine_high($key) $y}
}
proc draw_track {net y low high spines} {
    set half [expr {$::track_width / 2.0}]
    rect metal2 [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
    foreach x $spines {
        square via2 $x $y $::via2_size
        spine_reach $net $x $y
    }
}
proc draw_stub {x from to} {
    set half [expr {$::stub_width / 2.0}]
    rect metal1 [expr {$x - $half}] $from [expr {$x + $half}] $to
    via1 $x $to
}

set track_count 0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach item $upper_placed($channel) {
        lassign $item level net low high reached kind
        set y [expr {$channel_top($channel) - $track_clear - $level * $track_pitch}]
        draw_track $net $y $low $high $reached
        incr track_count
        if {$kind eq "shield"} continue
        foreach pin $down_pins([expr {$channel - 1}]) {
            lassign $pin pin_net x start
            if {$pin_net eq $net} {
                draw_stub $x [expr {$row_y([expr {$channel - 1}]) + $start}] $y
            }
        }
    }
    foreach item $lower_placed($channel) {
        lassign $item level net low high reached kind
        set y [expr {$channel_bottom($channel) + $track_clear + $level * $track_pitch}]
        draw_track $net $y $low $high $reached
        incr track_count
        if {$kind eq "shield"} continue
        foreach pin $up_pins($channel) {
            lassign $pin pin_net x start
            if {$pin_net eq $net} {
                draw_stub $x [expr {$row_y($channel) + $start}] $y
            }
        }
    }
}
puts "ortrim_strongarm: drew $track_count tracks"

# draw the spines and label them
# A spine and its mirror image run the same length, the longer of the two.
# Every spine is at least 0.9 um long for the metal3 minimum area. A port is
# made on the first spine of its net.
set labelled {}
foreach spine $spines {
    lassign $spine net x
    set key $net,[on_grid $x]
    set partner $mirror($net),[on_grid [expr {-$x}]]
    if {![info exists spine_low($key)] || ![info exists spine_low($partner)]} {
        error "net $net or its mirror image reaches no device"
    }
    set half [expr {$spine_width / 2.0}]
    set low [expr {min($spine_low($key), $spine_low($partner))}]
    set high [expr {max($spine_high($key), $spine_high($partner), $low + 0.5)}]
    rect metal3 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$low - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$low + $half}]]um
    label $net c metal3
    set index [lsearch -exact $ports $net]
    if {$index >= 0 && $net ni $labelled} {
        port make [expr {$index + 1}]
    }
    lappend labelled $net
}

# cover the PMOS rows with one n-well
set last [expr {$well_rows - 1}]
rect nwell [expr {-$stack_half - $well_margin}] [expr {$row_y($last) - $row_half($last) - $well_margin}] \
    [expr {$stack_half + $well_margin}] [expr {$row_y(0) + $row_half(0) + $well_margin}]

# check and write the cell
select top cell
units microns
lassign [box values] left_edge bottom_edge right_edge top_edge
puts "ortrim_strongarm: cell [on_grid [expr {$right_edge - $left_edge}]] um by [on_grid [expr {$top_edge - $bottom_edge}]] um"
drc check
drc catchup
puts "ortrim_strongarm: [drc list count total] errors in Magic's DRC"
gds write ortrim_strongarm.gds
puts "ortrim_strongarm: wrote ortrim_strongarm.gds"
quit -noprompt
