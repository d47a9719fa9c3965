source [file join [file dirname [info script]] procs.tcl]

# a row of unit devices at one pitch, mirrored about x = 0
# Each letter of the pattern names a unit's left strip, right strip and gate line; the right half takes its
# strips swapped. A dummy has its gate, source and drain shorted on metal1 and tied to the row's own net.
# cells is one cell for the whole row, or a cell for each letter.
proc row {band cells pattern pitch y shape nets dummy} {
    lassign $shape strip gate bridge_low bridge_high
    set count [string length $pattern]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $pitch}]
        set letter [string index $pattern $i]
        place [expr {[llength $cells] > 1 ? [dict get $cells $letter] : $cells}] $x $y
        if {$letter eq "D"} {
            rect metal1 [expr {$x - $strip - 0.115}] [expr {$y + $bridge_low}] \
                [expr {$x + $strip + 0.115}] [expr {$y + $bridge_high}]
            attach $band.$dummy [expr {$x + ($x < 0 ? $strip : -$strip)}]
            continue
        }
        lassign [dict get $nets $letter] left right gate_net
        if {$x > 0} {
            lassign [list $right $left] left right
        }
        attach $band.$left [expr {$x - $strip}]
        attach $band.$right [expr {$x + $strip}]
        if {[string first . $gate_net] < 0} {
            set gate_net $band.$gate_net
        }
        strap $x [expr {$y + $gate}] $gate_net 0.29
    }
}

# floorplan
# From the bottom: vdd well with the CM and pMOS tail rows, the tail_p well with the signal pMOS, the nMOS
# row with its gate lines, the bias nMOS on either side of their channel, the bias well with the hold pMOS
# and the stacks, then the coupling capacitors. One substrate ring holds it all but the capacitors.

set ring_x 49
set ring_top 92.7
set vdd_well {-34 1.6 34 26.6}
set tail_well {-18 28.6 18 44.4}
set bias_well {-34 83.8 34 91.3}

# rows and the lines of each band
# Every output and gate line has the same kind of neighbour on either side, so outp and outn, and the gate
# nodes of the two sides, load alike.
set cm_y 7.2
set tail_y 19.5
set signal_y 36.0
set input_y 52.2
set switch_p_bottom 84.5
set stack_n_y 87.9
set stack_p_y 90.3

foreach {name y} {
    e.vdd 3.6 e.outn 5.4 e.vdd.middle 7.2 e.outp 9.0 e.vdd.high 10.8 e.vcmc 12.0 e.vbp 12.6
    t.vdd 15.0 t.tail_p 24.0
    d.tail_p 30.8 d.outn 33.2 d.tail_p.middle 35.6 d.outp 38.0 d.tail_p.high 40.4 d.pa 42.9 d.pb 43.5
    c.vss 47.0 c.outn 49.5 c.tail_n 52.0 c.outp 54.5 c.vss.high 57.0
    c.vbn 59.0 c.na 59.6 c.nb 60.2 c.vbn.high 60.8
    b.hold 62.8 b.replica_p 63.4
    b.vgp 70.4 b.pmos_gate_p 71.0 b.pmos_gate_n 71.6 b.vgp.high 72.2
    b.vgn 73.4 b.nmos_gate_p 74.0 b.nmos_gate_n 74.6 b.vgn.high 75.2 b.hold_b 75.8
    p.replica_n 83.2 p.hold_b 86.3 p.hold 86.9 p.vbp 89.1
} {
    line $name $y
}

# strip edges of the bias rows on either side of their channel
set n_top 69.8
set p_bottom 76.4

# devices

drc off
load gm_cell

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
device gm_cell_input $nfet_lvt {w 12 l 4 guard 0 topc 1 botc 0}
device gm_cell_tail_n $nfet {w 12 l 4 guard 0 topc 1 botc 0}
device gm_cell_signal $pfet {w 12 l 2 guard 0 topc 1 botc 0}
device gm_cell_tail_p $pfet {w 12 l 2 guard 0 topc 0 botc 1}
device gm_cell_cm $pfet {w 8 l 4 guard 0 topc 1 botc 0}
device gm_cell_replica_n $nfet_lvt {w 5.6 l 1 guard 0 topc 1 botc 0}
device gm_cell_replica_p $nfet {w 5.6 l 1 guard 0 topc 0 botc 1}
device gm_cell_bias_n $nfet_lvt {w 0.42 l 8 guard 0 topc 1 botc 0}
device gm_cell_bias_p $nfet {w 0.42 l 14 guard 0 topc 0 botc 1}
device gm_cell_stack_n $pfet {w 0.42 l 15 guard 0 topc 1 botc 0}
device gm_cell_stack_p $pfet {w 0.42 l 15 guard 0 topc 0 botc 1}
device gm_cell_switch_n $nfet {w 2 l 0.15 guard 0 topc 0 botc 1}
device gm_cell_switch_nlvt $nfet_lvt {w 2 l 0.15 guard 0 topc 0 botc 1}
device gm_cell_switch_p $pfet {w 0.42 l 0.15 guard 0 topc 1 botc 0}
device gm_cell_inverter_n $nfet {w 0.42 l 0.15 guard 0 topc 0 botc 1}
device gm_cell_inverter_p $pfet {w 0.84 l 0.15 guard 0 topc 1 botc 0}
device gm_cell_couple sky130_fd_pr__cap_mim_m3_1 {w 30 l 25 nx 1 ny 1}

# strip x, gate strip y and the dummy bridge, from each generator's drawing
set input_shape {2.145 6.12 5.6 6.235}
set signal_shape {1.145 6.14 5.6 6.255}
set tail_shape {1.145 -6.14 -6.255 -5.6}
set cm_shape {2.145 4.14 3.6 4.255}

# matched rows
# The signal pMOS sit in a well of their own on tail_p, so their tail takes a separate row in the vdd well.

row c {A gm_cell_input B gm_cell_input T gm_cell_tail_n D gm_cell_tail_n} DTABTTBATTABTTBATD 5.2 $input_y \
    $input_shape {A {outn tail_n na} B {outp tail_n nb} T {vss tail_n vbn}} vss
row d gm_cell_signal DABBAABBAD 3.4 $signal_y $signal_shape {A {outn tail_p pa} B {outp tail_p pb}} tail_p
row t gm_cell_tail_p DTTTTTTTTD 3.4 $tail_y $tail_shape {T {vdd tail_p e.vbp}} vdd
row e gm_cell_cm DABBAABBAD 5.2 $cm_y $cm_shape {A {outn vdd vcmc} B {outp vdd vcmc}} vdd

# stacks
# four in series, joined end to end on metal1, the two rows facing their vbp line
foreach {cell y strip gate} [list gm_cell_stack_n $stack_n_y -0.18 0.35 gm_cell_stack_p $stack_p_y 0.18 -0.35] {
    foreach x {-24 -8 8 24} {
        place $cell $x $y
        strap $x [expr {$y + $gate}] p.vbp 0.29
    }
    foreach x {-16 0 16} {
        hwire metal1 [expr {$x - 0.47}] [expr {$x + 0.47}] [expr {$y + $strip}] 0.42
    }
    set stack_ends($cell) [expr {$y + $strip}]
}

# bias, replica and hold devices
# The nMOS of the pmos-gate drive sit below the channel and those of the nmos-gate drive above it, each
# replica between its two elements. The hold pMOS are in the bias well.
set replica_p_y [expr {$n_top - 2.955}]
set replica_n_y [expr {$p_bottom + 2.955}]
set bias_p_y [expr {$n_top - 0.365}]
set bias_n_y [expr {$p_bottom + 0.365}]
place gm_cell_replica_p 0 $replica_p_y
place gm_cell_replica_n 0 $replica_n_y
foreach side {-1 1} {
    place gm_cell_bias_p [expr {8.6 * $side}] $bias_p_y
    place gm_cell_bias_n [expr {5.6 * $side}] $bias_n_y
    place gm_cell_switch_nlvt [expr {18.8 * $side}] [expr {$n_top - 1.155}]
    place gm_cell_switch_n [expr {17.4 * $side}] [expr {$n_top - 1.155}]
    foreach x {17.4 18.8} {
        place gm_cell_switch_p [expr {$x * $side}] [expr {$switch_p_bottom + 0.39}]
    }
}
place gm_cell_inverter_n 21 [expr {$n_top - 0.365}]
place gm_cell_inverter_p 21 [expr {$switch_p_bottom + 0.6}]

# replica diodes
rect metal1 -0.76 [expr {$replica_p_y - 3.035}] -0.3 [expr {$replica_p_y - 2.5}]
rect metal1 0.53 [expr {$n_top - 0.42}] 1.57 $n_top
strap 0 [expr {$replica_p_y - 2.92}] b.replica_p 0.29
rect metal1 -0.76 [expr {$replica_n_y + 2.5}] -0.3 [expr {$replica_n_y + 3.035}]
rect metal1 0.53 $p_bottom 1.57 [expr {$p_bottom + 0.42}]
strap 0 [expr {$replica_n_y + 2.92}] p.replica_n 0.29

# bias elements
foreach {side outer} {-1 p 1 n} {
    strap [expr {8.6 * $side}] [expr {$bias_p_y - 0.33}] b.replica_p 0.29
    strap [expr {5.6 * $side}] [expr {$bias_n_y + 0.33}] p.replica_n 0.29
    foreach {end net} [list 15.745 pmos_gate_$outer 1.455 vgp] {
        strap [expr {$end * $side}] [expr {$n_top - 0.42}] b.$net 0.23
    }
    foreach {end net} [list 9.745 nmos_gate_$outer 1.455 vgn] {
        strap [expr {$end * $side}] [expr {$p_bottom + 0.42}] b.$net 0.23
    }
}

# A substrate tap above the upper bias row keeps its nMOS within 15 um of a tap. It reaches the ring's
# sides on li.
box values [um -$ring_x] [um 82.615] [um $ring_x] [um 82.785]
sky130::subconn_draw

# hold transmission gates
set transmission {
    -18.8 nmos_gate_p vgn -17.4 pmos_gate_p vgp
    18.8 nmos_gate_n vgn 17.4 pmos_gate_n vgp
}
foreach {x outer inner} $transmission {
    set side [expr {$x < 0 ? -1 : 1}]
    foreach {at net} [list [expr {$x + 0.22 * $side}] $outer [expr {$x - 0.22 * $side}] $inner] {
        vwire metal1 $at [expr {$n_top - 0.2}] [expr {$switch_p_bottom + 0.2}] 0.23
        attach b.$net $at
    }
    strap $x [expr {$n_top - 2.275}] b.hold 0.29
    strap $x [expr {$switch_p_bottom + 0.74}] p.hold_b 0.29
}

# hold inverter
vwire metal1 20.78 [expr {$n_top - 0.2}] [expr {$switch_p_bottom + 0.2}] 0.23
attach b.hold_b 20.78
strap 21 [expr {$n_top - 0.695}] b.hold 0.29
strap 21 [expr {$switch_p_bottom + 1.16}] p.hold 0.29
hwire metal1 21.22 $ring_x [expr {$n_top - 0.21}] 0.23
hwire metal1 21.22 [lindex $bias_well 2] [expr {$switch_p_bottom + 0.2}] 0.23

# stack ends
hwire metal1 31.645 [lindex $bias_well 2] $stack_ends(gm_cell_stack_n) 0.23
hwire metal1 -31.645 [lindex $bias_well 0] $stack_ends(gm_cell_stack_p) 0.23
stack -31.645 $stack_ends(gm_cell_stack_n) 1 3
riser -31.645 p.replica_n $stack_ends(gm_cell_stack_n)
stack 31.645 $stack_ends(gm_cell_stack_p) 1 3
riser 31.645 b.replica_p $stack_ends(gm_cell_stack_p)

# risers between bands
riser 19.9 {b.hold_b p.hold_b}
riser 23 {b.hold p.hold}
riser -36 {e.vbp p.vbp}
riser -10 {t.tail_p d.tail_p}
riser 10 {t.tail_p d.tail_p}

# The two output risers run the same length to their ports below the ring, so each output sees the same
# metal3.
set port_y -1
set riser_top [expr {[dict get $lines c.outp] + 0.2}]
riser -6 {e.outn d.outn c.outn} $port_y $riser_top
riser 6 {e.outp d.outp c.outp} $port_y $riser_top

# gate lanes from the capacitor array
set array_bottom 95.7
foreach {x stops} {
    -2.3 {b.nmos_gate_p c.na} 2.3 {b.nmos_gate_n c.nb}
    -1.0 {b.pmos_gate_p d.pa} 1.0 {b.pmos_gate_n d.pb}
} {
    set ys {}
    foreach name $stops {
        stack $x [dict get $lines $name] 2 4
        dict lappend reach $name $x
        lappend ys [dict get $lines $name]
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [expr {$array_bottom + 1}] 0.4
}

# line ends
# Gate lines span their whole row and the outp and outn tracks of a row run the same length.
foreach {name left right} {
    c.vbn -44.2 44.2 c.na -44.2 44.2 c.nb -44.2 44.2 c.vbn.high -44.2 44.2 d.pa -15.3 15.3 d.pb -15.3 15.3
    c.outn -35.945 35.945 c.outp -35.945 35.945 d.outn -14.045 14.045 d.outp -14.045 14.045
    e.outn -20.345 20.345 e.outp -20.345 20.345
    e.vcmc -40 18.2 e.vbp -36 11.9 p.vbp -40 24 b.vgp -40 17.18 b.vgn.high -40 18.58 b.hold -18.8 40
} {
    dict lappend reach $name $left $right
}
foreach {name x} {c.vss 49 d.tail_p 18 e.vdd 34 t.vdd 34} {
    attach $name -$x
    attach $name $x
}
dict for {name xs} $reach {
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    hwire metal2 $left $right [dict get $lines $name] 0.26
}

# guard rings from the kit
box values [um -$ring_x] 0um [um $ring_x] [um $ring_top]
sky130::subconn_guard_draw
foreach well [list $vdd_well $tail_well $bias_well] {
    lassign $well x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
}

proc rail {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        vwire metal1 $x1 [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
        vwire mcon $x1 [expr {$y1 + 0.4}] [expr {$y2 - 0.4}] 0.17
    } else {
        hwire metal1 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y1 0.4
        hwire mcon [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] $y1 0.17
    }
}
proc rails {x1 y1 x2 y2 {sides {bottom top left right}}} {
    foreach side $sides {
        switch $side {
            bottom {rail $x1 $y1 $x2 $y1}
            top {rail $x1 $y2 $x2 $y2}
            left {rail $x1 $y1 $x1 $y2}
            right {rail $x2 $y1 $x2 $y2}
        }
    }
}
rails -$ring_x 0 $ring_x $ring_top
rails {*}$vdd_well
rails {*}$tail_well
# The bias well's lower side gets no metal, because the straps cross it.
rails {*}$bias_well {top left right}

# A substrate tap across the nMOS gate lines keeps every nMOS within 15 um of a tap, which the ring alone
# does not. It reaches the ring's sides on li.
box values [um -$ring_x] [um 58.815] [um $ring_x] [um 58.985]
sky130::subconn_draw

# both wells on vdd
stack 34 20 1 3
stack 34 87 1 3
vwire metal3 34 20 87 0.3

# coupling capacitors
# Each side's 13 units fill two columns of seven beside the axis, the fourteenth place holding a dummy. The
# inn side's array is the inp side's mirrored about x = 0, and a ring of dummy units surrounds both.

set cap_pitch_x 33.86
set cap_pitch_y 27.4
set cap_row0 [expr {$array_bottom + 12.7}]
set column0 -18.93

proc cap_x {column} {
    global column0 cap_pitch_x
    return [expr {$column0 - $column * $cap_pitch_x}]
}

proc cap_y {row} {
    global cap_row0 cap_pitch_y
    return [expr {$cap_row0 + $row * $cap_pitch_y}]
}

proc gap_above {row} {
    return [expr {[cap_y $row] + 13.7}]
}

# Units are flipped so that each bottom-plate contact faces away from the axis. Offsets are those of the
# kit's cap_mim_m3_1 drawing at 30 x 25 um, flipped: top plate metal4 from -14.075 to 15.535 about the
# centre, contact strip from -15.91 to -15.43.
proc short_plates {column row} {
    set x [cap_x $column]
    hwire metal4 [expr {$x - 15.67}] [expr {$x - 13.8}] [cap_y $row] 0.6
}

proc tie_rows {row next x} {
    vwire metal4 $x [expr {[cap_y $row] + 12.0}] [expr {[cap_y $next] - 12.0}] 1.0
}

cellname create gm_cell_caps
pushstack gm_cell_caps

for {set column 0} {$column < 3} {incr column} {
    for {set row 0} {$row < 9} {incr row} {
        place gm_cell_couple [cap_x $column] [cap_y $row] h
    }
}

# The nmos gate group (column 1 and column 0 rows 5 and 6) leaves through the gap below row 1 to its lane,
# and the pmos gate group (column 0 rows 1 to 4) leaves sideways to a lane nearer the axis, so neither crosses
# the other.
set column1_strap [expr {[cap_x 1] + 0.73}]
set column0_strap [expr {[cap_x 0] + 0.73}]
for {set row 1} {$row < 7} {incr row} {
    tie_rows $row [expr {$row + 1}] $column1_strap
}
tie_rows 5 6 $column0_strap
hwire metal4 $column1_strap $column0_strap [gap_above 4] 0.6
vwire metal4 $column0_strap [gap_above 4] [expr {[cap_y 5] - 12.0}] 1.0
vwire metal4 $column1_strap [gap_above 0] [expr {[cap_y 1] - 12.0}] 1.0
hwire metal4 $column1_strap -2.1 [gap_above 0] 0.6
vwire metal4 -2.3 [gap_above 0] $array_bottom 0.4

for {set row 1} {$row < 4} {incr row} {
    tie_rows $row [expr {$row + 1}] $column0_strap
}
hwire metal4 -3.6 -0.8 [cap_y 1] 0.6
vwire metal4 -1.0 [cap_y 1] $array_bottom 0.4

# input bottom plates
foreach {column first last} {0 1 6 1 1 7} {
    set x [cap_x $column]
    for {set row $first} {$row < $last} {incr row} {
        rect metal3 [expr {$x - 5}] [expr {[cap_y $row] + 12.6}] [expr {$x + 5}] [expr {[cap_y $row] + 14.8}]
    }
}
for {set row 1} {$row < 7} {incr row} {
    rect metal3 [expr {[cap_x 1] + 15.8}] [expr {[cap_y $row] - 5}] [expr {[cap_x 0] - 15.8}] \
        [expr {[cap_y $row] + 5}]
}
# Metal3 other than a unit's own plate must keep 1.34 um from its top plate, so the input leaves the
# array on metal2.
set exit_y [gap_above 3]
set exit_x [expr {[cap_x 1] - 4}]
via via2 $exit_x $exit_y
hwire metal2 $exit_x -104.5 $exit_y 0.4

# dummy ring, plates tied to vss
set dummies {{0 7}}
for {set row 0} {$row < 9} {incr row} {
    lappend dummies [list 2 $row]
}
foreach column {0 1} {
    lappend dummies [list $column 0] [list $column 8]
}
foreach unit $dummies {
    short_plates {*}$unit
}
set column2_strap [expr {[cap_x 2] + 0.73}]
for {set row 0} {$row < 8} {incr row} {
    tie_rows $row [expr {$row + 1}] $column2_strap
}
tie_rows 7 8 $column0_strap
foreach row {0 8} {
    foreach column {2 1} {
        hwire metal4 [expr {[cap_x $column] + 15.3}] [expr {[cap_x [expr {$column - 1}]] - 15.67}] \
            [cap_y $row] 0.6
    }
}
vwire metal4 -25 $ring_top [expr {[cap_y 0] - 12.0}] 1.0
stack -25 $ring_top 1 4

popstack

place gm_cell_caps 0 0
place gm_cell_caps 0 0 h

# ports
port vdd metal1 -34 10
port vss metal1 -$ring_x 30
port inp metal2 -104.5 $exit_y
port inn metal2 104.5 $exit_y
port outn metal3 -6 $port_y
port outp metal3 6 $port_y
port vcmc metal2 -40 [dict get $lines e.vcmc]
port vbp metal2 -40 [dict get $lines p.vbp]
port vbn metal2 -44.2 [dict get $lines c.vbn]
port vgn metal2 -40 [dict get $lines b.vgn.high]
port vgp metal2 -40 [dict get $lines b.vgp]
port hold metal2 40 [dict get $lines b.hold]

file mkdir build/gds
gds write build/gds/gm_cell.gds
quit -noprompt
