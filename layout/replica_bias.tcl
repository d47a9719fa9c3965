source [file join [file dirname [info script]] procs.tcl]

# every line of a net, in whatever band
proc net_lines {net} {
    global lines
    set found {}
    dict for {key y} $lines {
        if {[lindex [split $key .] 1] eq $net} {
            lappend found $key
        }
    }
    return $found
}

# a row of unit devices at one pitch, mirrored about its centre x0
# Each letter of the pattern names a unit's left strip, right strip and gate line; the right half takes its
# strips swapped. A dummy has its gate, source and drain shorted on metal1 and tied to the row's own net.
# cells is one cell for the whole row, or a cell for each letter. A gate strap may sit off the unit's axis
# by the shape's fifth value.
proc row {band cells pattern pitch x0 y shape nets dummy} {
    lassign $shape strip gate bridge_low bridge_high gate_dx
    if {$gate_dx eq ""} {
        set gate_dx 0
    }
    set count [string length $pattern]
    for {set i 0} {$i < $count} {incr i} {
        set offset [expr {($i - ($count - 1) / 2.0) * $pitch}]
        set x [expr {$x0 + $offset}]
        set letter [string index $pattern $i]
        place [expr {[llength $cells] > 1 ? [dict get $cells $letter] : $cells}] $x $y
        if {$letter eq "D"} {
            rect metal1 [expr {$x - $strip - 0.115}] [expr {$y + $bridge_low}] \
                [expr {$x + $strip + 0.115}] [expr {$y + $bridge_high}]
            attach $band.$dummy [expr {$x + ($offset < 0 ? $strip : -$strip)}]
            continue
        }
        lassign [dict get $nets $letter] left right gate_net
        if {$offset > 0} {
            lassign [list $right $left] left right
        }
        attach $band.$left [expr {$x - $strip}]
        attach $band.$right [expr {$x + $strip}]
        if {[string first . $gate_net] < 0} {
            set gate_net $band.$gate_net
        }
        strap [expr {$x + $gate_dx}] [expr {$y + $gate}] $gate_net 0.29
    }
}

# a minimum-pitch device of a switch band: an nMOS hangs from the channel's lower edge, a pMOS stands on its
# upper edge, both strapped across into the channel and gated from outside it
# An empty net leaves its strip unstrapped, for a joint drawn apart.
proc slot {cell x edge left right gate} {
    global switches
    lassign [dict get $switches $cell] kind w l
    set strip [expr {$l / 2.0 + 0.145}]
    if {$kind eq "n"} {
        place $cell $x [expr {$edge - $w / 2.0 - 0.155}]
        set from [expr {$edge - 0.2}]
        set gate_y [expr {$edge - $w - 0.275}]
    } else {
        place $cell $x [expr {$edge + $w / 2.0 + 0.18}]
        set from [expr {$edge + 0.2}]
        set gate_y [expr {$edge + $w + 0.32}]
    }
    foreach {at net} [list [expr {$x - $strip}] $left [expr {$x + $strip}] $right] {
        if {$net ne ""} {
            strap $at $from $net 0.23
        }
    }
    strap $x $gate_y $gate 0.29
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

# floorplan
# From the bottom, inside one substrate ring: the trim DAC, its code switches, the line diodes and the sense
# pair, the nMOS tails with the reference, the lvt copies of the input unit, the pMOS signal copies in their
# own wells, the pMOS tails, the mirrors and feeds, the line diode and CM units, the switch band and the
# resistors. The capacitor arrays sit above the ring. Every net that joins bands runs on a metal3 riser of
# the bus at the left, and vss lines end on the ring.

set ring_left -112
set ring_right 76
set ring_top 178.2

# The sample riser lies outermost, next to vdd, because that node switches at the reference clock.
set bus_nets {
    sample vdd en en_b vbn vgn vgp vbp vcmc_nom vcm gate_ref mirror source dac_in dac_out balance
    balance_tail_n balance_tail_p replica_n_tail sink_p_tail replica_p_tail sense_tail sense_load
}
set bus_x {}
set index 0
foreach net $bus_nets {
    dict set bus_x $net [expr {-108 + 0.8 * $index}]
    incr index
}

# substrate taps between the nMOS bands, each within 15 um of every nMOS it serves
set taps {19.0 32.6 39.8 54.3 68.8 125.1}

# wells: vdd for the code switches, the pMOS tails, the mirrors, the CM units and the switch band, then the
# two wells of the signal copies on their own sources
set code_well {16 23.9 56 31.8}
set tail_well {-45 86.2 5 100.7}
set mirror_well {-83.6 102.6 49.1 112.5}
set cm_well {-82.8 114.4 40.3 124.3}
set switch_well {-79.2 135.6 10 156.1}
set replica_well {-58.2 69.8 -21.8 84.3}
set balance_well {-16 69.8 6 84.3}

# rows
set dac_rows {5.6 7.6 12.4 14.4}
set code_n_top 23.0
set code_p_bottom 27.9
set sense_y 34.8
set tail_y 46.6
set top_y 61.1
set signal_y 76.6
set tail_p_y 93.0
set mirror_y 107.4
set cm_y 119.2
set switch_n_top 134.7
set switch_p_bottom 147.4

foreach {name y} {
    dacb.dac_out_gate0 2.0 dacb.dac_out_gate1 2.6 dacb.dac_out_gate2 3.2 dacb.dac_out_gate3 3.8 dacb.dac_in 4.4
    dac1.vss 5.45 dac1.dac_out 6.05 dac2.dac_in 7.15 dac2.vss 7.75
    dacm.dac_in 8.8 dacm.dac_in_gate0 9.4 dacm.dac_in_gate1 10.0 dacm.dac_in_gate2 10.6 dacm.dac_in_gate3 11.2
    dac3.vss 12.25 dac3.dac_in 12.85 dac4.dac_out 13.95 dac4.vss 14.55
    dact.dac_in 15.6 dact.dac_out_gate1 16.2 dact.dac_out_gate2 16.8 dact.dac_out_gate3 17.4
    bb.en 20.0
    bc.vss 23.6 bc.dac_in 26.0 bc.en_b 26.6 bc.vdd 27.2
    bt.en 29.8
    i.vss 33.8 i.sense_tail 34.6 i.vgn 35.4 i.sense_load 36.2 i.vcmc_nom 37.0
    ig.balance 38.4 ig.vcm 39.0
    g.vss 41.0 g.replica_n_tail 42.3 g.sink_p_tail 43.6 g.balance_tail_n 44.9 g.sense_tail 46.2 g.vgp 47.5
    g.source 48.8 g.mirror 50.1 g.gate_ref 51.4 g.start 52.05
    gv.vbn 53.5
    h.vss 55.5 h.replica_n_tail 57.2 h.vbn 58.9 h.sink_p_tail 60.6 h.vbp 62.3 h.balance_tail_n 64.0
    h.balance 65.7
    hv.vgn 68.0
    f.replica_p_tail 71.6 f.vbp 74.6 f.balance_tail_p 77.6 f.balance 80.6
    fv.vgp 83.5
    e.vdd 88.0 e.replica_p_tail 92.0 e.balance_tail_p 96.0
    ev.vbp 99.9
    c.vdd 103.5 c.gate_ref 104.7 c.dac_in 105.9 c.vbn 107.1 c.vgn 108.3 c.dac_out 109.5 c.mirror 110.7
    d.vdd 115.6 d.balance 117.4 d.vgp 119.2 d.sense_load 121.0 d.vcmc_nom 122.6
    jb.en_b 125.9 jb.en 126.5 jb.hold 127.1 jb.start 127.7 jb.vcm_fast_b 127.7
    jb.phia 128.3 jb.vcm_fast 128.3 jb.phib 128.9
    j.vss 135.3 j.sample 135.9 j.source 136.5 j.gate_ref 137.1 j.dac_in 137.7 j.vbn 138.3 j.vgn 138.9
    j.vcm_fast 138.9 j.vcm 139.5 j.start 140.1 j.vcm_bottom 140.7 j.fast_bottom 141.3 j.fast_mid 141.9
    j.mirror 142.5 j.vcm_fast_b 142.5 j.dac_out 143.1 j.vbp 143.7 j.vgp 144.3 j.vcmc_nom 144.9
    j.vcm_top 145.5 j.fast_top 146.1 j.vdd 146.7
    jt.en 153.5 jt.en_b 154.1 jt.hold 154.7 jt.vcm_fast_b 155.3
} {
    line $name $y
}
# A line of the switch band's vcm half may share a height with one that ends left of that half.

# code switches, a group of columns for each trim bit
set code_x0 24
set code_pitch 8.4
for {set bit 0} {$bit < 4} {incr bit} {
    foreach {name y} {g.trim 20.6 g.trim_b 21.2 t.dac_in_gate 24.2 t.dac_out_gate 24.8 t.trim_b 25.4
        h.trim 30.4 h.trim_b 31.0} {
        lassign [split $name .] band net
        line $band$bit.$net $y
    }
}

# devices

drc off
load replica_bias

set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set mim sky130_fd_pr__cap_mim_m3_1

foreach {name generator parameters} [list \
    replica_bias_dac_top $nfet {w 1 l 4 guard 0 topc 1 botc 0} \
    replica_bias_dac_bottom $nfet {w 1 l 4 guard 0 topc 0 botc 1} \
    replica_bias_tail $nfet {w 12 l 4 guard 0 topc 1 botc 0} \
    replica_bias_input $nfet_lvt {w 12 l 4 guard 0 topc 1 botc 0} \
    replica_bias_line_n $nfet_lvt {w 2.5 l 8 guard 0 topc 1 botc 0} \
    replica_bias_sense $nfet_lvt {w 4 l 2 guard 0 topc 1 botc 0} \
    replica_bias_signal $pfet {w 12 l 2 guard 0 topc 1 botc 0} \
    replica_bias_mirror $pfet {w 8 l 2 guard 0 topc 1 botc 0} \
    replica_bias_line_p $pfet {w 8 l 5 guard 0 topc 1 botc 0} \
    replica_bias_cm $pfet {w 8 l 4 guard 0 topc 1 botc 0} \
    replica_bias_couple $mim {w 8.44 l 8.44 nx 1 ny 1} \
    replica_bias_smooth $mim {w 25 l 25 nx 4 ny 4} \
    replica_bias_decouple $mim {w 25 l 25 nx 2 ny 4} \
    replica_bias_comp_low $mim {w 25 l 25 nx 3 ny 1} \
    replica_bias_comp_high $mim {w 25 l 25 nx 2 ny 1} \
    replica_bias_hold $mim {w 22 l 22 nx 2 ny 2} \
    replica_bias_vcm_leg sky130_fd_pr__res_high_po_0p35 {w 0.35 l 100 guard 0} \
    replica_bias_fast_leg sky130_fd_pr__res_high_po_1p41 {w 1.41 l 44 guard 0}] {
    device $name $generator $parameters
}

# switch-band devices: kind, w and l
set switches {
    replica_bias_switch_n {n 0.42 0.15} replica_bias_switch_p {p 0.42 0.15}
    replica_bias_inverter_p {p 0.84 0.15} replica_bias_nand {n 0.84 0.15}
    replica_bias_wide_n {n 2 0.15} replica_bias_start_kick {n 0.42 1}
    replica_bias_start_load {p 0.42 6} replica_bias_vcm_on_p {p 4 0.15} replica_bias_fast_on_n {n 5 0.15}
    replica_bias_fast_on_p {p 5 0.15} replica_bias_fast_share {lvt 3 0.15}
}
dict for {name shape} $switches {
    lassign $shape kind w l
    set generator [dict get [list n $nfet lvt $nfet_lvt p $pfet] $kind]
    set bottom [expr {$kind eq "p" ? 0 : 1}]
    device $name $generator [list w $w l $l guard 0 topc [expr {1 - $bottom}] botc $bottom]
    if {$kind eq "lvt"} {
        dict set switches $name [list n $w $l]
    }
}

# strip x, gate strip y and the dummy bridge, from each generator's drawing
set dac_top_shape {2.145 0.62 0.1 0.735}
set dac_bottom_shape {2.145 -0.62 -0.735 -0.1}
set unit_n_shape {2.145 6.12 5.6 6.235}
set unit_p_shape {1.145 6.14 5.6 6.255}
set mirror_shape {1.145 4.14 3.575 4.255}
set line_p_shape {2.645 4.14 3.575 4.255}
set cm_shape {2.145 4.14 3.575 4.255}
set line_n_shape {4.145 1.37 0.85 1.485}
set sense_shape {1.145 2.12 1.6 2.235}

# a row pattern with a dummy at each end, mirrored about its middle
proc mirrored {half middle} {
    return D$half$middle[string reverse $half]D
}

# trim DAC
# The 47 input and 46 output units share one array in four rows, output rows outside and input rows inside.
# The upper row of each kind is the lower one turned through 180 degrees about the array's centre, so every
# pair of units of a group straddles that centre. Only bit 0's single units and the 31st fixed output unit
# sit off it, on the middle column. F is a unit on the fixed gate line, 0 to 3 the units of each code bit.

proc turned {pattern middle} {
    set turned [string reverse $pattern]
    return D[string replace $turned 12 12 $middle]D
}

set dac_in_row F3FF2FF3F1FF0F3FFD2FF3FFF
set dac_out_row F3FF2FF3F1FF0F3FFD2FF3FDF
set dac_cells {replica_bias_dac_bottom replica_bias_dac_top replica_bias_dac_bottom replica_bias_dac_top}
set dac_shapes [list [concat $dac_bottom_shape 0] [concat $dac_top_shape -1.0] \
    [concat $dac_bottom_shape 1.0] [concat $dac_top_shape 0]]
set dac_patterns [list D${dac_out_row}D D${dac_in_row}D [turned $dac_in_row D] [turned $dac_out_row F]]
set dac_gates {dacb dacm dacm dact}
foreach index {0 1 2 3} kind {out in in out} {
    set gates [lindex $dac_gates $index]
    set nets [list F [list vss dac_$kind $gates.dac_in]]
    foreach bit {0 1 2 3} {
        lappend nets $bit [list vss dac_$kind $gates.dac_${kind}_gate$bit]
    }
    row dac[expr {$index + 1}] [lindex $dac_cells $index] [lindex $dac_patterns $index] 5.0 0 \
        [lindex $dac_rows $index] [lindex $dac_shapes $index] $nets vss
}

# code switches
# Each bit has its inverter, the two transmission gates that pass dac_in to the input and output bit gates,
# and the two nMOS that hold the unselected bit gate at vss.
foreach {cell x edge left right gate} [list \
    replica_bias_switch_n 18 $code_n_top bc.vss bc.en_b bb.en \
    replica_bias_inverter_p 18 $code_p_bottom bc.vdd bc.en_b bt.en] {
    slot $cell $x $edge $left $right $gate
}
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {$code_x0 + $bit * $code_pitch}]
    foreach {cell offset edge left right gate} [list \
        replica_bias_switch_n 0 $code_n_top bc.vss t$bit.trim_b g$bit.trim \
        replica_bias_inverter_p 0 $code_p_bottom bc.vdd t$bit.trim_b h$bit.trim \
        replica_bias_switch_n 1.4 $code_n_top bc.dac_in t$bit.dac_in_gate g$bit.trim_b \
        replica_bias_switch_p 1.4 $code_p_bottom bc.dac_in t$bit.dac_in_gate h$bit.trim \
        replica_bias_switch_n 2.8 $code_n_top bc.dac_in t$bit.dac_out_gate g$bit.trim \
        replica_bias_switch_p 2.8 $code_p_bottom bc.dac_in t$bit.dac_out_gate h$bit.trim_b \
        replica_bias_switch_n 4.2 $code_n_top bc.vss t$bit.dac_in_gate g$bit.trim \
        replica_bias_switch_n 5.6 $code_n_top bc.vss t$bit.dac_out_gate g$bit.trim_b] {
        slot $cell [expr {$x + $offset}] $edge $left $right $gate
    }
    riser [expr {$x + 0.7}] [list g$bit.trim h$bit.trim]
    port trim$bit metal3 [expr {$x + 0.7}] 25.0
    riser [expr {$x + 2.1}] [list g$bit.trim_b t$bit.trim_b h$bit.trim_b]
    riser [expr {$x + 3.5}] [list t$bit.dac_in_gate dacm.dac_in_gate$bit]
    riser [expr {$x + 4.9}] [concat t$bit.dac_out_gate dacb.dac_out_gate$bit [tracks dact.dac_out_gate$bit]]
}

# line diodes and the sense pair
row i {L replica_bias_line_n D replica_bias_line_n} DLLLLLLLLD 9.2 -40 $sense_y $line_n_shape \
    {L {vss vgn i.vgn}} vss
row i replica_bias_sense DABD 3.4 18.4 [expr {$sense_y + 0.75}] $sense_shape \
    {A {sense_load sense_tail ig.balance} B {vcmc_nom sense_tail ig.vcm}} vss

# nMOS tails at vbn, beside the reference
# r replica_n, s sink_p, b balance_tail_n, t sense_tail, v sink_vgp. The reference's diode R sits between
# its four wide units W, and the start-up sense S, a unit of that diode, takes the place of the left dummy.
row g replica_bias_tail [mirrored rsvbvtvbvsr ""] 5.2 -24.8 $tail_y $unit_n_shape {
    r {vss replica_n_tail gv.vbn} s {vss sink_p_tail gv.vbn} b {vss balance_tail_n gv.vbn}
    t {vss sense_tail gv.vbn} v {vss vgp gv.vbn}
} vss
row g replica_bias_tail SWWRWWD 5.2 56.6 $tail_y $unit_n_shape {
    R {vss gate_ref gate_ref} W {source mirror gate_ref} S {vss start gate_ref}
} vss
riser 43.145 {g.start j.start}

# lvt copies of the input unit at vgn
row h replica_bias_input [mirrored RSBBSR ""] 5.2 -24.8 $top_y $unit_n_shape {
    R {replica_n_tail vbn hv.vgn} S {sink_p_tail vbp hv.vgn} B {balance_tail_n balance hv.vgn}
} vss

# signal pMOS copies at vgp, each group in a well on its own source
row f replica_bias_signal DRRRRRRRRD 3.4 -40 $signal_y $unit_p_shape {R {replica_p_tail vbp fv.vgp}} \
    replica_p_tail
row f replica_bias_signal DBBBBD 3.4 -5 $signal_y $unit_p_shape {B {balance_tail_p balance fv.vgp}} \
    balance_tail_p

# pMOS tails at vbp
row e replica_bias_signal [mirrored rbrrbr ""] 3.4 -20 $tail_p_y $unit_p_shape {
    r {vdd replica_p_tail ev.vbp} b {vdd balance_tail_p ev.vbp}
} vdd

# reference mirror and the trimmed feeds
# O mirror_out, M mirror_diode, C mirror_dac, T trim_diode, F feed, G feed_vgn
row c replica_bias_mirror DOMCCMOD 3.4 -68.6 $mirror_y $mirror_shape {
    O {vdd gate_ref mirror} M {vdd mirror mirror} C {vdd dac_in mirror}
} vdd
row c replica_bias_mirror [mirrored FGGFGGTGGFGGF ""] 3.4 0 $mirror_y $mirror_shape {
    F {vdd vbn dac_out} G {vdd vgn dac_out} T {vdd dac_out dac_out}
} vdd

# vgp diodes and the CM units of the balance half cell
# c balance_cm, l sense_load, d sense_diode
row d replica_bias_line_p DLLLLLLLLD 6.4 -50 $cm_y $line_p_shape {L {vdd vgp vgp}} vdd
row d replica_bias_cm [mirrored cldc ""] 5.2 12.8 $cm_y $cm_shape {
    c {vdd balance vcmc_nom} l {vdd sense_load sense_load} d {vdd vcmc_nom vcmc_nom}
} vdd

# switch band
# nMOS and pMOS take alternate slots, so no two straps of different nets share a column. The inverters and
# the NAND share a slot only for their common output.
set n $switch_n_top
set p $switch_p_bottom
foreach {cell x edge left right gate} [list \
    replica_bias_start_load -73.4 $p j.vdd "" jt.en_b \
    replica_bias_start_load -66.0 $p "" "" jt.en_b \
    replica_bias_start_load -58.6 $p "" j.start jt.en_b \
    replica_bias_switch_n -53.0 $n j.gate_ref j.vss jb.en_b \
    replica_bias_switch_p -51.6 $p j.mirror j.vdd jt.en \
    replica_bias_switch_n -50.2 $n j.source j.vss jb.en_b \
    replica_bias_switch_p -48.8 $p j.dac_out j.vdd jt.en \
    replica_bias_switch_n -47.4 $n j.dac_in j.vss jb.en_b \
    replica_bias_switch_p -46.0 $p j.vbp j.vdd jt.en \
    replica_bias_switch_n -44.6 $n j.vbn j.vss jb.en_b \
    replica_bias_switch_p -43.2 $p j.vgp j.vdd jt.en \
    replica_bias_switch_n -41.8 $n j.vgn j.vss jb.en_b \
    replica_bias_switch_p -40.4 $p j.vcmc_nom j.vdd jt.en \
    replica_bias_switch_n -39.0 $n j.vcm j.vss jb.en_b \
    replica_bias_switch_n -36.2 $n j.start j.vss jb.en_b \
    replica_bias_start_kick -30.6 $n j.mirror j.vss jb.start \
    replica_bias_wide_n -27.8 $n j.source j.sample jb.phia \
    replica_bias_wide_n -25.0 $n j.sample j.vss jb.phib \
    replica_bias_nand -22.0 $n j.vcm_fast_b "" jb.en \
    replica_bias_inverter_p -22.0 $p j.vcm_fast_b j.vdd jt.en \
    replica_bias_nand -20.6 $n "" j.vss jb.hold \
    replica_bias_inverter_p -20.6 $p j.vdd j.vcm_fast_b jt.hold \
    replica_bias_switch_n -18.8 $n j.vss j.vcm_fast jb.vcm_fast_b \
    replica_bias_inverter_p -18.8 $p j.vdd j.vcm_fast jt.vcm_fast_b \
    replica_bias_wide_n -16.0 $n j.vcm_bottom j.vss jb.en \
    replica_bias_vcm_on_p -14.6 $p j.vcm_top j.vdd jt.en_b \
    replica_bias_fast_on_n -13.2 $n j.fast_bottom j.vss jb.vcm_fast \
    replica_bias_fast_on_p -11.8 $p j.fast_top j.vdd jt.vcm_fast_b \
    replica_bias_fast_on_n -10.4 $n j.vss j.fast_bottom jb.vcm_fast \
    replica_bias_fast_on_p -9.0 $p j.vdd j.fast_top jt.vcm_fast_b \
    replica_bias_fast_on_n -7.6 $n j.fast_bottom j.vss jb.vcm_fast \
    replica_bias_fast_on_p -6.2 $p j.fast_top j.vdd jt.vcm_fast_b \
    replica_bias_fast_on_n -4.8 $n j.vss j.fast_bottom jb.vcm_fast \
    replica_bias_fast_on_p -3.4 $p j.vdd j.fast_top jt.vcm_fast_b \
    replica_bias_fast_share -2.0 $n j.fast_mid j.vcm jb.vcm_fast \
    replica_bias_fast_on_p -0.6 $p j.fast_top j.vdd jt.vcm_fast_b \
    replica_bias_fast_share 0.8 $n j.vcm j.fast_mid jb.vcm_fast \
    replica_bias_fast_on_p 2.2 $p j.vdd j.fast_top jt.vcm_fast_b \
    replica_bias_fast_on_p 5.0 $p j.fast_top j.vdd jt.vcm_fast_b \
    replica_bias_fast_on_p 7.8 $p j.vdd j.fast_top jt.vcm_fast_b] {
    slot $cell $x $edge $left $right $gate
}

# series joints of the start loads and of the NAND's nMOS
hwire metal1 -70.37 -69.03 [expr {$p + 0.21}] 0.42
hwire metal1 -62.97 -61.63 [expr {$p + 0.21}] 0.42
hwire metal1 -21.895 -20.705 [expr {$n - 0.21}] 0.42

riser -29.2 {j.start jb.start}
riser -21.3 {jb.hold jt.hold}
port hold metal3 -21.3 140.0
riser -17.4 {jb.vcm_fast_b j.vcm_fast_b jt.vcm_fast_b}
riser -15.3 {jb.vcm_fast j.vcm_fast}

# vcm divider and its fast-start copy
# Each matched pair lies side by side between dummies, every leg with its mid end to the right. A dummy's
# ends are shorted over its body and tied to the ring.
set fast_tracks {159.0 161.8 164.6 167.4}
set vcm_tracks {170.0 172.2 174.4 176.6}
set leg_x -15
foreach {cell tracks end} [list replica_bias_fast_leg $fast_tracks 23.0 replica_bias_vcm_leg $vcm_tracks 51.0] {
    foreach y $tracks {
        place $cell $leg_x $y 90
    }
    foreach y [list [lindex $tracks 0] [lindex $tracks 3]] {
        via via1 [expr {$leg_x - $end}] $y
        via via1 [expr {$leg_x + $end}] $y
        hwire metal2 $ring_left [expr {$leg_x + $end}] $y 0.3
        via via1 $ring_left $y
    }
    vwire metal1 [expr {$leg_x + $end}] [lindex $tracks 1] [lindex $tracks 2] 0.3
}

# leg ends down to the switch band
# The first leg of each pair steps its outer end out, clear of the second leg's riser.
foreach {net y x step} [list \
    fast_top 161.8 [expr {$leg_x - 23.0}] -2.3 fast_bottom 164.6 [expr {$leg_x - 23.0}] 0 \
    fast_mid 161.8 [expr {$leg_x + 23.0}] 0 \
    vcm_top 172.2 [expr {$leg_x - 51.0}] -2.3 vcm_bottom 174.4 [expr {$leg_x - 51.0}] 0 \
    vcm 172.2 [expr {$leg_x + 51.0}] 0] {
    set at [expr {$x + $step}]
    if {$step != 0} {
        hwire metal1 $x $at $y 0.3
    }
    stack $at $y 1 3
    riser $at [list j.$net] $y
}

# capacitor arrays
# Above the ring, in two rows: the compensation and balance arrays beside Cs_ref, then the decoupling and
# smoothing arrays. Each generator array joins its top plates and its bottom-plate contacts in columns;
# the columns are tied on metal4 bars above and below it, the top plates' bar facing the bus.

# Unit pitches of the kit's cap_mim_m3_1 arrays. A unit's top-plate column lies 0.73 um left of its centre
# and its contact column 13.17 um right of it, 11.67 um for the 22 um unit.
set mim25 28.06
set mim22 25.06

proc columns {pitch x nx} {
    set xs {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}]
    }
    return $xs
}

# a bar of metal4 at y with a stub to each column end at edge
proc bar {xs stub_width y edge {extend ""}} {
    foreach x $xs {
        vwire metal4 $x $y $edge $stub_width
    }
    set ends [concat $xs $extend]
    hwire metal4 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] $y 0.4
}

set lane_vdd -112.5
set lane_balance -113.3
set lane_source -114.1
set lane_vcm -114.9
set lane_vss 62.0

# compensation: three units with two above, top plates on mirror, bottom plates on vdd
set comp_x -68.5
set comp_y 196.9
place replica_bias_comp_low $comp_x $comp_y
place replica_bias_comp_high [expr {$comp_x - 14.03}] [expr {$comp_y + 26.6}]
set comp_columns [columns $mim25 $comp_x 3]
foreach x [lrange $comp_columns 0 1] {
    vwire metal4 [expr {$x - 0.73}] [expr {$comp_y + 12.0}] [expr {$comp_y + 14.6}] 2.0
    vwire metal4 [expr {$x + 13.17}] [expr {$comp_y + 12.3}] [expr {$comp_y + 14.3}] 0.4
}
set contacts {}
foreach x $comp_columns {
    lappend contacts [expr {$x + 13.17}]
}
bar [lmap x $comp_columns {expr {$x - 0.73}}] 2.0 182.6 [expr {$comp_y - 12.2}] [dict get $bus_x mirror]
bar [lrange $contacts 0 1] 0.4 237.4 [expr {$comp_y + 26.6 + 12.5}] [list $lane_vdd [lindex $contacts 2]]
vwire metal4 [lindex $contacts 2] [expr {$comp_y + 12.5}] 237.4 0.4

# balance hold, top plates on balance, bottom plates on vss
set hold_x -85.5
set hold_y 262.4
place replica_bias_hold $hold_x $hold_y
set hold_columns [columns $mim22 $hold_x 2]
bar [lmap x $hold_columns {expr {$x - 0.73}}] 2.0 238.3 [expr {$hold_y - 23.5}] $lane_balance
bar [lmap x $hold_columns {expr {$x + 11.67}}] 0.4 286.5 [expr {$hold_y + 23.5}] $lane_vss

# Cs_ref, 35 units in a ring of dummies
# The top plates leave through a bar below the first inner row and a lane down between two dummies of the
# bottom row. Inner bottom-plate contacts chain up to the top dummy row.
set cs_x0 -19.0
set cs_y0 188.5
set cs_pitch_x 12.3
set cs_pitch_y 11.24

proc cs_x {column} {
    global cs_x0 cs_pitch_x
    return [expr {$cs_x0 + $column * $cs_pitch_x}]
}

proc cs_y {row} {
    global cs_y0 cs_pitch_y
    return [expr {$cs_y0 + $row * $cs_pitch_y}]
}

for {set column 0} {$column < 7} {incr column} {
    for {set row 0} {$row < 9} {incr row} {
        place replica_bias_couple [cs_x $column] [cs_y $row]
        set inner [expr {$column > 0 && $column < 6 && $row > 0 && $row < 8}]
        set top [expr {[cs_x $column] - 0.73}]
        set contact [expr {[cs_x $column] + 4.89}]
        if {$inner} {
            if {$row < 7} {
                vwire metal4 $top [expr {[cs_y $row] + 3.7}] [expr {[cs_y $row] + $cs_pitch_y - 3.7}] 1.0
            }
            vwire metal4 $contact [expr {[cs_y $row] + 4.0}] [expr {[cs_y $row] + $cs_pitch_y - 4.0}] 0.4
            continue
        }
        # a dummy: both plates tied, and tied on to its neighbours
        hwire metal4 [expr {[cs_x $column] + 3.0}] [expr {[cs_x $column] + 4.9}] [cs_y $row] 0.6
        if {($column == 0 || $column == 6) && $row < 8} {
            vwire metal4 $top [expr {[cs_y $row] + 3.7}] [expr {[cs_y $row] + $cs_pitch_y - 3.7}] 1.0
        }
        if {($row == 0 || $row == 8) && $column < 6 && !($row == 0 && $column == 3)} {
            hwire metal4 [expr {[cs_x $column] + 4.9}] [expr {[cs_x $column] + $cs_pitch_x - 4.5}] \
                [cs_y $row] 0.6
        }
        if {$row == 8} {
            vwire metal4 $top [expr {[cs_y $row] + 3.7}] 286.5 1.0
        }
    }
}
set cs_bar [expr {[cs_y 0] + $cs_pitch_y / 2.0}]
set cs_lane [expr {[cs_x 3] + $cs_pitch_x / 2.0}]
for {set column 1} {$column < 6} {incr column} {
    vwire metal4 [expr {[cs_x $column] - 0.73}] $cs_bar [expr {[cs_y 1] - 3.7}] 1.0
}
hwire metal4 [expr {[cs_x 1] - 1.23}] [expr {[cs_x 5] - 0.23}] $cs_bar 0.6
vwire metal4 $cs_lane $cs_bar 178.8 0.4
hwire metal4 [expr {[dict get $bus_x sample] - 0.2}] [expr {$cs_lane + 0.2}] 179.0 0.4

# decoupling on vcm and smoothing on source, bottom plates on vss
set decouple_x -82.54
set smooth_x 2.5
set row2_y 342.0
place replica_bias_decouple $decouple_x $row2_y
place replica_bias_smooth $smooth_x $row2_y
set decouple_columns [columns $mim25 $decouple_x 2]
set smooth_columns [columns $mim25 $smooth_x 4]
bar [lmap x $decouple_columns {expr {$x - 0.73}}] 2.0 288.3 [expr {$row2_y - 53.1}] $lane_vcm
bar [lmap x $smooth_columns {expr {$x - 0.73}}] 2.0 287.4 [expr {$row2_y - 53.1}] $lane_source
bar [lmap x [concat $decouple_columns $smooth_columns] {expr {$x + 13.17}}] 0.4 395.7 \
    [expr {$row2_y + 53.1}] $lane_vss

# lanes down the sides to the bus, each turning in the gap above the ring
vwire metal4 $lane_vss 395.9 $ring_top 0.6
stack $lane_vss $ring_top 1 4
foreach {net x top turn} [list vdd $lane_vdd 237.4 182.2 balance $lane_balance 238.3 181.4 \
    source $lane_source 287.4 180.6 vcm $lane_vcm 288.3 179.8] {
    vwire metal4 $x $top [expr {$turn - 0.2}] 0.4
    hwire metal4 [expr {$x - 0.2}] [expr {[dict get $bus_x $net] + 0.2}] $turn 0.4
}

# bus
# The capacitor nets rise to their lanes above the ring.
set mim_turns {vdd 182.2 balance 181.4 source 180.6 vcm 179.8 sample 179.0 mirror 182.6}
set bus_bottom {}
foreach net $bus_nets {
    set x [dict get $bus_x $net]
    set top ""
    if {[dict exists $mim_turns $net]} {
        set top [dict get $mim_turns $net]
        stack $x $top 3 4
    }
    dict set bus_bottom $net [riser $x [net_lines $net] "" $top]
}
foreach name [net_lines vss] {
    attach $name $ring_left
}

# wells on their nets
foreach {name well} [list bc.vdd $code_well j.vdd $switch_well e.vdd $tail_well c.vdd $mirror_well \
    d.vdd $cm_well f.replica_p_tail $replica_well f.balance_tail_p $balance_well] {
    attach $name [lindex $well 0]
}

# line ends
foreach {name left right} {jb.phia -60 -27.8 jb.phib -60 -25.0} {
    dict lappend reach $name $left $right
}
dict for {name xs} $reach {
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    hwire metal2 $left $right [dict get $lines $name] 0.26
}

# guard rings from the kit
box values [um $ring_left] 0um [um $ring_right] [um $ring_top]
sky130::subconn_guard_draw
rails $ring_left 0 $ring_right $ring_top
foreach y $taps {
    box values [um $ring_left] [um [expr {$y - 0.085}]] [um $ring_right] [um [expr {$y + 0.085}]]
    sky130::subconn_draw
}
foreach well [list $code_well $tail_well $mirror_well $cm_well $switch_well $replica_well $balance_well] {
    lassign $well x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::nwell_draw
}
# The code and switch wells get no metal on their lower sides, which the straps cross.
rails {*}$code_well {top left right}
rails {*}$switch_well {top left right}
foreach well [list $tail_well $mirror_well $cm_well $replica_well $balance_well] {
    rails {*}$well
}


# ports
port vss metal1 $ring_left 100
foreach net {vdd en vbn vbp vgn vgp vcmc_nom vcm} {
    port $net metal3 [dict get $bus_x $net] [dict get $bus_bottom $net]
}
port phia metal2 -60 [dict get $lines jb.phia]
port phib metal2 -60 [dict get $lines jb.phib]
port phia_b metal2 -64 [dict get $lines jb.phia]
port phib_b metal2 -64 [dict get $lines jb.phib]

file mkdir build/gds
gds write build/gds/replica_bias.gds
quit -noprompt
