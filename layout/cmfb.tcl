source [file join [file dirname [info script]] procs.tcl]

# the pads of cmfb's ports sit between close lines
set port_half 0.13

# floorplan
# rows from the bottom: substrate ring, gate lines of the nMOS, nMOS, signal lines, n-well ring, pMOS,
# gate lines of the pMOS, then the capacitor array above

set ring_x 12.5
set ring_top 11.1
set well_x 11.9
set well_bottom 6.5
set well_top 10.2
set nmos_y 2.3
set pmos_y 7.4
set inverter_p_y 7.5
set column_first 1.9
set column_pitch 1.0
set strap 0.22
set landing 5.7

set lines {
    hold 0.7 phib 1.2 phia 1.7
    vcmc_nom 3.1 vcmc 3.6 vcm 4.1 outp 4.6 precharge_top 5.1
    phia_b 8.4 phib_b 8.9 hold_b 9.4
}
set shared {hold phib phia vcmc_nom vcmc vcm phia_b phib_b hold_b}

# The switches form two chains, each node shared by neighbouring columns. The capacitor plates land on
# their nodes from above where the lane order allows it, the rest on a short line: refresh_top carries cr's
# switched charge, so it gets no line and the widest spacing.
# outer net, inner net, nMOS gate, nMOS type; nearest the axis first
set columns {
    {precharge_bottom vcmc_nom phia std}
    {hold_bottom precharge_bottom phib std}
    {vcmc hold_bottom hold std}
    {refresh_bottom vcmc phib std}
    {vcmc_nom refresh_bottom phia std}
    {refresh_top vcm phia lvt}
    {outp refresh_top phib lvt}
    {hold_top outp hold lvt}
    {precharge_top hold_top phib lvt}
    {vcm precharge_top phia lvt}
}
set landed {refresh_top refresh_bottom precharge_bottom}
set lanes {precharge_top -3.9 outp -1.2}

# capacitor array: unit cells of one pitch, each plate's contact towards the axis
set cap_pitch_x 8.36
set cap_pitch_y 6.9
set cap_row0 [expr {$ring_top + 3.45}]
set active_right -7.98
set dummy_right [expr {$active_right - $cap_pitch_x}]

# devices

drc off
load cmfb

device cmfb_switch_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 topc 0 botc 1}
device cmfb_switch_nlvt sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 guard 0 topc 0 botc 1}
device cmfb_switch_p sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 guard 0 topc 1 botc 0}
device cmfb_inverter_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 topc 0 botc 1}
device cmfb_inverter_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 0 topc 0 botc 1}

set capacitors {sense 3.7 refresh 1.85 precharge 5.3}
dict for {name size} $capacitors {
    device cmfb_cap_$name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size nx 1 ny 1]
}

# Plate geometry of a unit whose bottom plate has its right edge at right and its centre at y. The offsets
# are those of the kit's cap_mim_m3_1 drawing, which puts the bottom plate's contact 1.2 um right of capm.
proc unit {size right y} {
    set left [expr {$right - $size - 1.86}]
    set capm_left [expr {$left + 0.2}]
    set capm_right [expr {$capm_left + $size}]
    set half [expr {$size / 2.0}]
    return [dict create origin [expr {($left + $right) / 2.0}] \
        top_left [expr {$capm_left + 0.195}] top_right [expr {$capm_right - 0.195}] \
        top_bottom [expr {$y - $half + 0.195}] top_top [expr {$y + $half - 0.195}] \
        contact [expr {$right - 0.26}] plate_bottom [expr {$y - $half - 0.2}] \
        centre [expr {($capm_left + $capm_right) / 2.0}]]
}

# one side

cellname create cmfb_half
pushstack cmfb_half

# switch columns and their gates
set reach {}
set nodes {}
set previous ""
for {set column 0} {$column < [llength $columns]} {incr column} {
    lassign [lindex $columns $column] outer inner gate threshold
    set x [expr {-($column_first + $column * $column_pitch)}]
    place [expr {$threshold eq "lvt" ? "cmfb_switch_nlvt" : "cmfb_switch_n"}] $x $nmos_y
    place cmfb_switch_p $x $pmos_y

    if {$inner eq $previous} {
        lset nodes end [list $inner [expr {$x + $column_pitch / 2.0}] $x]
    } else {
        lappend nodes [list $inner "" [expr {$x + $strap}]]
    }
    lappend nodes [list $outer "" [expr {$x - $strap}]]
    set previous $outer

    set low [expr {[dict get $lines $gate] - 0.16}]
    vwire metal1 $x $low [expr {$nmos_y - 0.215}] 0.29
    via via1 $x [dict get $lines $gate]
    dict lappend reach $gate $x
    set high [expr {[dict get $lines ${gate}_b] + 0.16}]
    vwire metal1 $x [expr {$pmos_y + 0.235}] $high 0.29
    via via1 $x [dict get $lines ${gate}_b]
    dict lappend reach ${gate}_b $x
}

# A node shared by two columns joins their pads in the nMOS and the pMOS row and runs on one strap between
# the columns, a whole pitch from the next node, where two straps on the pads would run 0.21 um apart.
foreach node $nodes {
    lassign $node net bridge at
    set bottom [expr {$nmos_y - 0.055}]
    set top [expr {$pmos_y + 0.03}]
    if {$bridge eq ""} {
        vwire metal1 $at $bottom $top 0.23
    } else {
        rect metal1 [expr {$at + 0.105}] $bottom [expr {$at + $column_pitch - 0.105}] [expr {$nmos_y + 0.365}]
        rect metal1 [expr {$at + 0.105}] [expr {$pmos_y - 0.39}] [expr {$at + $column_pitch - 0.105}] $top
        vwire metal1 $bridge $bottom $top 0.32
        set at $bridge
    }
    if {[dict exists $lines $net]} {
        via via1 $at [dict get $lines $net]
        dict lappend reach $net $at
    }
    if {$net in $landed} {
        stack $at $landing 1 4
        dict set lanes $net $at
    }
}

# signal and gate lines
dict for {net x} $lanes {
    if {[dict exists $lines $net]} {
        dict lappend reach $net $x
        stack $x [dict get $lines $net] 2 4
    }
}
dict for {net xs} $reach {
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {$net in $shared ? 0 : [tcl::mathfunc::max {*}$xs] + 0.2}]
    hwire metal2 $left $right [dict get $lines $net] 0.26
}

# capacitor column: dummy, refresh, precharge, two sense units, dummy
set rows {dummy refresh precharge sense sense dummy}
set units {}
set row_y {}
for {set row 0} {$row < 6} {incr row} {
    set y [expr {$cap_row0 + $row * $cap_pitch_y}]
    set kind [lindex $rows $row]
    set name [expr {$kind eq "dummy" ? "sense" : $kind}]
    set active [unit [dict get $capacitors $name] $active_right $y]
    place cmfb_cap_$name [dict get $active origin] $y
    set outer [unit 3.7 $dummy_right $y]
    place cmfb_cap_sense [dict get $outer origin] $y
    lappend units $active $outer
    lappend row_y $y
}

proc gap_below {row} {
    global cap_row0 cap_pitch_y
    return [expr {$cap_row0 + ($row - 0.5) * $cap_pitch_y}]
}

# top plate to a lane through the gap above or below its row
proc top_to_lane {unit gap lane} {
    set tab [expr {[dict get $unit top_right] - 0.2}]
    if {$gap < [dict get $unit top_bottom]} {
        set edge [expr {[dict get $unit top_bottom] + 0.3}]
    } else {
        set edge [expr {[dict get $unit top_top] - 0.3}]
    }
    vwire metal4 $tab $edge $gap 0.4
    hwire metal4 [expr {$tab - 0.2}] [expr {$lane + 0.15}] $gap 0.3
}

proc contact_to_lane {unit y lane} {
    hwire metal4 [expr {[dict get $unit contact] - 0.2}] [expr {$lane + 0.15}] $y 0.3
}

set refresh [lindex $units 2]
set precharge [lindex $units 4]
set sense_low [lindex $units 6]
set sense_high [lindex $units 8]

# each lane ends where its plate joins it; lanes that end lower lie nearer the capacitors
set ends [list refresh_top [gap_below 1] refresh_bottom [lindex $row_y 1] precharge_top [gap_below 2] \
    precharge_bottom [lindex $row_y 2] outp [lindex $row_y 3]]
top_to_lane $refresh [gap_below 1] [dict get $lanes refresh_top]
contact_to_lane $refresh [lindex $row_y 1] [dict get $lanes refresh_bottom]
top_to_lane $precharge [gap_below 2] [dict get $lanes precharge_top]
contact_to_lane $precharge [lindex $row_y 2] [dict get $lanes precharge_bottom]
contact_to_lane $sense_low [lindex $row_y 3] [dict get $lanes outp]
top_to_lane $sense_high [gap_below 5] 0
dict for {net end} $ends {
    set x [dict get $lanes $net]
    set start [expr {$net in $landed ? $landing : [dict get $lines $net]}]
    vwire metal4 $x $start [expr {$end + 0.15}] 0.3
}

# both sense units in parallel
vwire metal4 [dict get $sense_low centre] [dict get $sense_low top_top] [dict get $sense_high top_bottom] 0.6
vwire metal4 [dict get $sense_low contact] [lindex $row_y 3] [lindex $row_y 4] 0.4

# dummies: each plate pair shorted, chained round the array and tied to vss
foreach row {0 5} {
    set unit [lindex $units [expr {2 * $row}]]
    hwire metal4 [dict get $unit top_right] [dict get $unit contact] [lindex $row_y $row] 0.4
}
for {set row 0} {$row < 6} {incr row} {
    set unit [lindex $units [expr {2 * $row + 1}]]
    hwire metal4 [dict get $unit top_right] [dict get $unit contact] [lindex $row_y $row] 0.4
    if {$row < 5} {
        set next [lindex $units [expr {2 * $row + 3}]]
        vwire metal4 [dict get $unit centre] [dict get $unit top_top] [dict get $next top_bottom] 0.6
    }
}
foreach row {0 5} {
    set inner [lindex $units [expr {2 * $row}]]
    set outer [lindex $units [expr {2 * $row + 1}]]
    hwire metal4 [dict get $outer contact] [dict get $inner top_left] [lindex $row_y $row] 0.4
}
hwire metal4 [dict get [lindex $units 10] contact] 0 [lindex $row_y 5] 0.4

set tie_x [expr {-$ring_x + 0.5}]
vwire metal3 $tie_x $ring_top [dict get [lindex $units 0] plate_bottom] 0.6
stack $tie_x $ring_top 1 3

popstack

# top cell
# The outn side is the outp side's cell mirrored about x = 0, so the two match by construction. Shared
# lines end on the axis in each copy and join there.
place cmfb_half 0 0
place cmfb_half 0 0 h

# hold inverter, its nMOS left of the axis and its pMOS right of it
place cmfb_inverter_n -0.55 $nmos_y
place cmfb_inverter_p 0.55 $inverter_p_y
set hold [dict get $lines hold]
set hold_b [dict get $lines hold_b]
vwire metal1 -0.55 [expr {$hold - 0.16}] [expr {$nmos_y - 0.215}] 0.29
via via1 -0.55 $hold
vwire metal1 0.55 [expr {$hold - 0.16}] [expr {$inverter_p_y - 0.445}] 0.29
via via1 0.55 $hold
rect metal1 -1.25 [expr {$nmos_y - 0.055}] -0.655 [expr {$nmos_y + 0.365}]
rect metal1 -1.25 0 -1.02 [expr {$nmos_y + 0.365}]
vwire metal1 -0.33 [expr {$nmos_y - 0.055}] [expr {$hold_b + 0.16}] 0.23
via via1 -0.33 $hold_b
vwire metal1 0.33 [expr {$inverter_p_y + 0.3}] [expr {$hold_b + 0.16}] 0.23
via via1 0.33 $hold_b
vwire metal1 0.77 [expr {$inverter_p_y + 0.3}] $well_top 0.23

# guard rings from the kit: a substrate ring round everything, an n-well with its tap ring round the pMOS
box values [um -$ring_x] 0um [um $ring_x] [um $ring_top]
sky130::subconn_guard_draw
box values [um -$well_x] [um $well_bottom] [um $well_x] [um $well_top]
sky130::nwell_draw

# metal over the rings, but for the n-well ring's lower side, which the source and drain straps cross
proc rail {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        vwire metal1 $x1 [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
        vwire mcon $x1 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
    } else {
        hwire metal1 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y1 0.4
        hwire mcon [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $y1 0.17
    }
}
rail -$ring_x 0 $ring_x 0
rail -$ring_x $ring_top $ring_x $ring_top
rail -$ring_x 0 -$ring_x $ring_top
rail $ring_x 0 $ring_x $ring_top
rail -$well_x $well_top $well_x $well_top
rail -$well_x $well_bottom -$well_x $well_top
rail $well_x $well_bottom $well_x $well_top

# vcmc from both sense columns down the axis
vwire metal4 0 [dict get $lines vcmc] [expr {[gap_below 5] + 0.15}] 0.3
stack 0 [dict get $lines vcmc] 2 4

# ports
port vss metal1 -$ring_x 0
port vdd metal1 -$well_x $well_top
foreach net {hold phib phia phia_b phib_b} {
    port $net metal2 -1.2 [dict get $lines $net]
}
foreach net {vcm vcmc_nom vcmc} {
    port $net metal2 -1 [dict get $lines $net]
}
port outp metal2 -3 [dict get $lines outp]
port outn metal2 3 [dict get $lines outp]

file mkdir build/gds
gds write build/gds/cmfb.gds
quit -noprompt
