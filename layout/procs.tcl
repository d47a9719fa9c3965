# helpers, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# a cut of the least size, with a pad on each metal that covers its surround in every direction
proc via {type x y} {
    set size [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set pads [dict get {mcon {metal1 0.29} via1 {metal1 0.32 metal2 0.32} via2 {metal2 0.37 metal3 0.4}
        via3 {metal3 0.4 metal4 0.4}} $type]
    foreach {layer pad} $pads {
        set half [expr {$pad / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal3 is padded to its least area wherever a stack passes through it
proc stack {x y from to} {
    set cuts {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 3} {
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
        }
        via [lindex $cuts [expr {$level - 1}]] $x $y
    }
}

proc device {name generator parameters} {
    cellname create $name
    pushstack $name
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    popstack
}

proc place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        return [getcell $cell child 0 0 parent [um $x] [um $y]]
    }
    return [getcell $cell $orientation child 0 0 parent [um $x] [um $y]]
}

# a port's label sits on a pad of its own metal in the top cell, since Magic moves a label off metal that
# only a subcell holds
set port_half 0.2

proc port {name layer x y} {
    global port_half
    rect $layer [expr {$x - $port_half}] [expr {$y - $port_half}] [expr {$x + $port_half}] [expr {$y + $port_half}]
    label $name c $layer
}

# metal2 lines, each drawn last across every point that joins it
# A line is named band.net, or band.net.suffix for a second line of the net in the band.
set lines {}
set reach {}

proc line {name y} {
    global lines
    dict set lines $name $y
}

proc tracks {name} {
    global lines
    set found {}
    dict for {key y} $lines {
        if {$key eq $name || [string match $name.* $key]} {
            lappend found $key
        }
    }
    return $found
}

proc attach {name x {cut via1}} {
    global lines reach
    foreach track [tracks $name] {
        via $cut $x [dict get $lines $track]
        dict lappend reach $track $x
    }
}

# metal1 from a device terminal to the farthest line of its net, through the nearer ones
proc strap {x from name width} {
    global lines
    set far $from
    foreach track [tracks $name] {
        set y [dict get $lines $track]
        if {abs($y - $from) > abs($far - $from)} {
            set far $y
        }
    }
    vwire metal1 $x $from [expr {$far + ($far > $from ? 0.16 : -0.16)}] $width
    attach $name $x
}

# a metal3 riser through lines of one net
proc riser {x names {low ""} {high ""}} {
    global lines reach
    set ys {}
    foreach name $names {
        via via2 $x [dict get $lines $name]
        dict lappend reach $name $x
        lappend ys [dict get $lines $name]
    }
    if {$low ne ""} {lappend ys $low}
    if {$high ne ""} {lappend ys $high}
    vwire metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    return [tcl::mathfunc::min {*}$ys]
}
