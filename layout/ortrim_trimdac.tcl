# Trim DAC layout

# grid and rows
set cell_width 19.0
set cell_height 10.8
set core 9
set grid [expr {$core + 2}]
set track_base 5.1
set track_pitch 0.5
set track_width 0.28
set row_tracks 11
set unit_stub_top [expr {$track_base + ($row_tracks - 1) * $track_pitch + $track_width + 0.1}]
set spines {vss idac vdd half half_b trim0 trim0_b trim1 trim1_b trim2 trim2_b trim3 trim3_b trim4 trim4_b trim5 trim5_b}
set inverter_tracks [concat vss vdd [lrange $spines 3 end]]
set inverter_stub_top [expr {$track_base + ([llength $inverter_tracks] - 1) * $track_pitch + $track_width + 0.1}]
set inverter_width 3.8
set inverter_row -16.0
set spine_east -2.0
set spine_pitch 0.8
set bus_width 0.4

# start each cell empty
# Magic would otherwise read a .mag left in the folder by an earlier run and draw over it.
proc new_cell {name} {
    cellname create $name
    load $name
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# generate a kit device in its own cell and centre it at x y
proc device {model x y options} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$options]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# substrate tap rail along a row, tied to vss on metal1
# Contacts stop short of the ends, because Magic refuses contacts that abut across cells.
proc tap_rail {x1 x2 y0 {contacts 1}} {
    rect psd $x1 [expr {$y0 + 0.08}] $x2 [expr {$y0 + 0.52}]
    rect li $x1 [expr {$y0 + 0.135}] $x2 [expr {$y0 + 0.465}]
    rect m1 $x1 [expr {$y0 + 0.155}] $x2 [expr {$y0 + 0.445}]
    if {$contacts} {
        rect psc [expr {$x1 + 0.2}] [expr {$y0 + 0.215}] [expr {$x2 - 0.2}] [expr {$y0 + 0.385}]
        rect mcon [expr {$x1 + 0.2}] [expr {$y0 + 0.215}] [expr {$x2 - 0.2}] [expr {$y0 + 0.385}]
    }
}

# terminal positions in the unit cell
# The steering switches sit at opposite ends, so that mirrored neighbours share
# a trimp branch on one column edge and a trimn branch on the other.
set sink_x 9.5
set sink_y 2.0
set switch_y 4.2
set pswitch_x 0.96
set nswitch_x [expr {$cell_width - $pswitch_x}]
set drain_pad_y 4.045
set join_y 3.48
set stub_x [dict create pgate 0.96 ngate 18.04 gate 12.15 pdrain 0.35 ndrain 18.65 drain 6.0]
set pad_x [dict create pdrain 0.565 ndrain 18.435]

# draw the unit cell: sink with its two switches
# A dummy unit keeps the sink and every wire of the unit but leaves out the switches, so that
# each sink in the array sees the same neighbours, with one device in a dummy unit instead of three.
proc draw_unit {name switches} {
    puts "ortrim_trimdac: drawing $name"
    new_cell $name
    device nfet_01v8 $::sink_x $::sink_y {w 2 l 16 nf 1 guard 0 topc 0 botc 1}
    if {$switches} {
        device nfet_01v8 $::pswitch_x $::switch_y {w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0}
        device nfet_01v8 $::nswitch_x $::switch_y {w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0}
    }
    tap_rail 0 $::cell_width 0

    # join the sink source to the rail
    rect m1 17.53 1.155 18.5 1.6
    rect m1 18.2 0.155 18.5 1.6

    # join the sink drain to both switch sources
    rect m1 1.205 3.155 1.505 3.795
    rect via1 1.225 3.35 1.485 3.61
    rect m2 1.2 3.31 17.8 3.65
    rect via1 17.515 3.35 17.775 3.61
    rect m1 17.455 3.33 17.835 3.795

    # widen the switch drains for a via
    rect m1 0.40 3.795 0.73 4.295
    rect m1 18.27 3.795 18.60 4.295

    # bring the gates up through the track band
    rect m1 0.81 4.455 1.11 $::unit_stub_top
    rect m1 17.89 4.455 18.19 $::unit_stub_top
    rect m1 12.0 0.765 12.3 $::unit_stub_top
}
draw_unit ortrim_trimdac_unit 1
draw_unit ortrim_trimdac_dummy 0

# draw the complement inverter
puts "ortrim_trimdac: drawing the inverter"
new_cell ortrim_trimdac_inverter
set center 1.2
device nfet_01v8 $center 1.3 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device pfet_01v8_lvt $center 2.75 {w 0.84 l 0.35 nf 1 guard 0 topc 0 botc 1}
tap_rail 0 $inverter_width 0
rect nwell 0 1.72 $inverter_width 4.3
rect nsd 0.3 3.62 [expr {$inverter_width - 0.3}] 4.04
rect nsc 0.4 3.745 [expr {$inverter_width - 0.4}] 3.915
rect li 0.3 3.665 [expr {$inverter_width - 0.3}] 3.995

# join the gates and take the input east
rect m1 [expr {$center - 0.145}] 1.515 [expr {$center + 0.145}] 2.305
rect m1 [expr {$center - 0.145}] 1.6 [expr {$center + 1.1}] 1.9
rect m1 [expr {$center + 0.8}] 1.6 [expr {$center + 1.1}] $inverter_stub_top

# join the drains and take the output west
rect m1 [expr {$center - 0.9}] 0.935 [expr {$center - 0.105}] 1.355
rect m1 [expr {$center - 0.9}] 2.51 [expr {$center - 0.205}] 2.85
rect m1 [expr {$center - 0.9}] 0.935 [expr {$center - 0.6}] $inverter_stub_top

# tie the sources to the rails
rect m1 [expr {$center + 0.105}] 0.155 [expr {$center + 0.335}] 0.935
rect li [expr {$center + 0.235}] 3.3 [expr {$center + 0.405}] 3.7
rect mcon [expr {$center + 1.515}] 3.745 [expr {$center + 1.685}] 3.915
rect m1 [expr {$center + 1.45}] 3.62 [expr {$center + 1.75}] $inverter_stub_top
rect m1 [expr {$center + 2.1}] 0.155 [expr {$center + 2.4}] $inverter_stub_top
set inverter_stubs [dict create output [expr {$center - 0.75}] input [expr {$center + 0.95}] vdd [expr {$center + 1.6}] vss [expr {$center + 2.25}]]

# assign the core: bit 0 at the centre, half beside it, corners dummy
new_cell ortrim_trimdac
set middle [expr {$core / 2}]
set role [dict create]
dict set role $middle,$middle trim0
dict set role $middle,[expr {$middle + 1}] half
dict set role $middle,[expr {$middle - 1}] diode
foreach {row column} [list 0 0 0 [expr {$core - 1}]] {
    dict set role $row,$column dummy
    dict set role [expr {$core - 1 - $row}],[expr {$core - 1 - $column}] dummy
}

# sort the free pairs by distance from the centre
set pairs {}
for {set row 0} {$row < $core} {incr row} {
    for {set column 0} {$column < $core} {incr column} {
        if {$row > $middle || ($row == $middle && $column >= $middle)} { continue }
        if {[dict exists $role $row,$column]} { continue }
        set dy [expr {$row - $middle}]
        set dx [expr {$column - $middle}]
        lappend pairs [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $row $column]
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]

# deal the pairs so that every group spreads over all distances
set groups {trim1 1 trim2 2 trim3 4 trim4 8 trim5 16 diode 6}
set dealt [dict create]
foreach {group need} $groups { dict set dealt $group 0 }
foreach pair $pairs {
    lassign $pair distance angle row column
    set best {}
    foreach {group need} $groups {
        set given [dict get $dealt $group]
        if {$given >= $need} { continue }
        set share [expr {($given + 0.5) / $need}]
        if {$best eq {} || $share < $best_share} {
            set best $group
            set best_share $share
        }
    }
    dict incr dealt $best
    dict set role $row,$column $best
    dict set role [expr {$core - 1 - $row}],[expr {$core - 1 - $column}] $best
}
foreach {group need} $groups {
    if {[dict get $dealt $group] != $need} { error "$group got [dict get $dealt $group] pairs of $need" }
}

# terminal to net for each role
# A diode unit keeps its two switches as drawn, held off with drain and source on idac.
proc connections {role} {
    switch -glob -- $role {
        trim* {
            return [list pdrain trimp pgate $role ngate ${role}_b ndrain trimn gate idac]
        }
        half {
            return [list pdrain vdd pgate half_b ngate half ndrain trimn gate idac]
        }
        diode {
            return [list drain idac pdrain idac ndrain idac pgate vss ngate vss gate idac]
        }
        dummy {
            return [list drain vss pdrain vss ndrain vss pgate vss ngate vss gate vss]
        }
    }
}

proc unit_role {row column} {
    set key [expr {$row - 1}],[expr {$column - 1}]
    return [expr {[dict exists $::role $key] ? [dict get $::role $key] : "dummy"}]
}

# odd columns are mirrored
proc unit_x {column u} {
    set x0 [expr {$column * $::cell_width}]
    if {$column % 2} { return [expr {$x0 + $::cell_width - $u}] }
    return [expr {$x0 + $u}]
}

proc unit_rect {layer column u1 y1 u2 y2} {
    rect $layer [unit_x $column $u1] $y1 [unit_x $column $u2] $y2
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# list the tracks of each row in spine order
set row_nets [dict create]
for {set row 0} {$row < $grid} {incr row} {
    set needed {}
    for {set column 0} {$column < $grid} {incr column} {
        foreach {terminal net} [connections [unit_role $row $column]] { lappend needed $net }
    }
    set nets {}
    foreach net $spines {
        if {$net eq "vss" || $net in $needed} { lappend nets $net }
    }
    if {[llength $nets] > $row_tracks} { error "row $row needs [llength $nets] tracks" }
    dict set row_nets $row $nets
}

proc track_y {y0 nets net} {
    set index [lsearch -exact $nets $net]
    if {$index < 0} { error "no track $net" }
    return [expr {$y0 + $::track_base + $index * $::track_pitch + $::track_width / 2.0}]
}

# place the array with its ring of dummies
# Drains on trimp or trimn climb to a metal4 branch on the column edge, away from
# the metal2 tracks, to keep the folding nodes light. Every other terminal takes a
# via onto its track.
puts "ortrim_trimdac: placing $grid by $grid units"
set count [dict create]
set track_east [dict create]
set branches [dict create]
for {set row 0} {$row < $grid} {incr row} {
    set y0 [expr {$row * $cell_height}]
    set nets [dict get $row_nets $row]
    for {set column 0} {$column < $grid} {incr column} {
        set x [expr {$column * $cell_width}]
        box [um $x] [um $y0] [um $x] [um $y0]
        set unit_role [unit_role $row $column]
        getcell [expr {$unit_role eq "dummy" ? "ortrim_trimdac_dummy" : "ortrim_trimdac_unit"}] child 0 0
        if {$column % 2} { sideways }
        dict incr count $unit_role
        foreach {terminal net} [connections $unit_role] {
            if {$net in {trimp trimn}} {
                set u [dict get $pad_x $terminal]
                set edge [expr {$terminal eq "pdrain" ? -0.19 : $cell_width + 0.19}]
                set inner [expr {$terminal eq "pdrain" ? $u + 0.25 : $u - 0.25}]
                set pad [unit_x $column $u]
                set y [expr {$y0 + $drain_pad_y}]
                via1_at $pad $y
                rect m2 [expr {$pad - 0.2}] [expr {$y - 0.215}] [expr {$pad + 0.2}] [expr {$y + 0.215}]
                rect via2 [expr {$pad - 0.14}] [expr {$y - 0.14}] [expr {$pad + 0.14}] [expr {$y + 0.14}]
                unit_rect m3 $column $edge [expr {$y - 0.25}] $inner [expr {$y + 0.25}]
                set branch_x [unit_x $column [expr {$terminal eq "pdrain" ? 0 : $cell_width}]]
                rect via3 [expr {$branch_x - 0.16}] [expr {$y - 0.16}] [expr {$branch_x + 0.16}] [expr {$y + 0.16}]
                dict lappend branches $net [list $branch_x $y]
                continue
            }
            set track [track_y $y0 $nets $net]
            set stub [unit_x $column [dict get $stub_x $terminal]]
            switch -- $terminal {
                pdrain - ndrain {
                    rect m1 [expr {$stub - 0.15}] [expr {$y0 + 3.795}] [expr {$stub + 0.15}] [expr {$track + 0.2}]
                }
                drain {
                    via1_at $stub [expr {$y0 + $join_y}]
                    rect m1 [expr {$stub - 0.15}] [expr {$y0 + $join_y - 0.2}] [expr {$stub + 0.15}] [expr {$track + 0.2}]
                }
            }
            via1_at $stub $track
            if {![dict exists $track_east $row,$net] || [dict get $track_east $row,$net] < $stub} {
                dict set track_east $row,$net $stub
            }
        }
    }
}
puts "ortrim_trimdac: cells per role $count"

# draw the guard ring and tie the rails to it
set east [expr {$grid * $cell_width}]
set north [expr {$grid * $cell_height}]
for {set row 0} {$row < $grid} {incr row} {
    tap_rail -0.9 0 [expr {$row * $cell_height}] 0
    tap_rail $east [expr {$east + 0.9}] [expr {$row * $cell_height}] 0
}
foreach {x1 y1 x2 y2} [list -0.9 -0.7 [expr {$east + 0.9}] -0.28 \
        -0.9 [expr {$north + 0.3}] [expr {$east + 0.9}] [expr {$north + 0.72}] \
        -0.9 -0.7 -0.48 [expr {$north + 0.72}] \
        [expr {$east + 0.48}] -0.7 [expr {$east + 0.9}] [expr {$north + 0.72}]] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list -0.9 -0.7 [expr {$east + 0.9}] -0.28 \
        -0.9 [expr {$north + 0.3}] [expr {$east + 0.9}] [expr {$north + 0.72}]] {
    rect psc [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
    rect mcon [expr {$x1 + 0.125}] [expr {$y1 + 0.125}] [expr {$x2 - 0.125}] [expr {$y2 - 0.125}]
}
foreach {x1 x2} [list -0.9 -0.48 [expr {$east + 0.48}] [expr {$east + 0.9}]] {
    rect psc [expr {$x1 + 0.125}] -0.575 [expr {$x2 - 0.125}] [expr {$north + 0.595}]
    rect mcon [expr {$x1 + 0.125}] -0.575 [expr {$x2 - 0.125}] [expr {$north + 0.595}]
}

# tie the ring to the vss track of every row
for {set row 0} {$row < $grid} {incr row} {
    set y0 [expr {$row * $cell_height}]
    via1_at -0.69 [track_y $y0 [dict get $row_nets $row] vss]
    if {![dict exists $track_east $row,vss]} { dict set track_east $row,vss -0.69 }
}

# run trimp north and trimn south on metal4
set trimp_header [expr {$north + 1.5}]
set trimn_header -1.8
set headers [dict create trimp $trimp_header trimn $trimn_header]
set header_west [dict create]
set half_bus [expr {$bus_width / 2.0}]
foreach net {trimp trimn} {
    set header [dict get $headers $net]
    set ys_at [dict create]
    foreach point [dict get $branches $net] {
        lassign $point x y
        dict lappend ys_at $x $y
    }
    set xs [lsort -real [dict keys $ys_at]]
    foreach x $xs {
        set ys [dict get $ys_at $x]
        set far [expr {$net eq "trimp" ? [tcl::mathfunc::min {*}$ys] - 0.2 : [tcl::mathfunc::max {*}$ys] + 0.2}]
        rect m4 [expr {$x - $half_bus}] $far [expr {$x + $half_bus}] $header
    }
    rect m4 [expr {[lindex $xs 0] - $half_bus}] [expr {$header - $half_bus}] [expr {[lindex $xs end] + $half_bus}] [expr {$header + $half_bus}]
    dict set header_west $net [expr {[lindex $xs 0] - $half_bus}]
    puts "ortrim_trimdac: $net on [llength $xs] branches"
}

# place the inverters below the ring
set inverted {trim0 trim1 trim2 trim3 trim4 trim5 half}
set index 0
foreach net $inverted {
    set x [expr {$index * $inverter_width}]
    box [um $x] [um $inverter_row] [um $x] [um $inverter_row]
    getcell ortrim_trimdac_inverter child 0 0
    foreach {stub pin} [list input $net output ${net}_b vdd vdd vss vss] {
        via1_at [expr {$x + [dict get $inverter_stubs $stub]}] [track_y $inverter_row $inverter_tracks $pin]
    }
    incr index
}
set inverter_east [expr {$index * $inverter_width}]

# run the tracks west to their spines and drop a via on each
set spine_west [expr {$spine_east - ([llength $spines] - 1) * $spine_pitch - 0.6}]
set rows {}
for {set row 0} {$row < $grid} {incr row} {
    set y0 [expr {$row * $cell_height}]
    foreach net [dict get $row_nets $row] {
        lappend rows $y0 [dict get $row_nets $row] $net [expr {[dict get $track_east $row,$net] + 0.3}]
    }
}
foreach net $inverter_tracks {
    lappend rows $inverter_row $inverter_tracks $net $inverter_east
}
foreach {y0 nets net x2} $rows {
    set y [track_y $y0 $nets $net]
    rect m2 $spine_west [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
    set x [expr {$spine_east - [lsearch -exact $spines $net] * $spine_pitch}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# draw the spines
set spine_foot [expr {$inverter_row + 4.5}]
set spine_head [expr {($grid - 1) * $cell_height + $unit_stub_top + 0.1}]
set index 0
foreach net $spines {
    set x [expr {$spine_east - $index * $spine_pitch}]
    rect m3 [expr {$x - 0.2}] $spine_foot [expr {$x + 0.2}] $spine_head
    incr index
}

# label the ports, trimp and trimn on their headers
set ports {vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn}
set index 1
foreach net $ports {
    if {[dict exists $headers $net]} {
        set x [dict get $header_west $net]
        set y [dict get $headers $net]
        box [um $x] [um [expr {$y - $half_bus}]] [um [expr {$x + $bus_width}]] [um [expr {$y + $half_bus}]]
        label $net c metal4
    } else {
        set x [expr {$spine_east - [lsearch -exact $spines $net] * $spine_pitch}]
        box [um [expr {$x - 0.2}]] [um $spine_foot] [um [expr {$x + 0.2}]] [um [expr {$spine_foot + 0.4}]]
        label $net c metal3
    }
    port make $index
    incr index
}

# check and write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ortrim_trimdac: %.2f um by %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
drc check
drc catchup
puts "ortrim_trimdac: [drc list count total] errors in Magic's DRC"
puts "ortrim_trimdac: writing ortrim_trimdac.gds"
gds write ortrim_trimdac.gds
quit -noprompt
