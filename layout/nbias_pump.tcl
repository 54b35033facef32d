# Nbias pump core layout

# Draw the cell with the kit's generators
set root [file normalize [file join [file dirname [info script]] ..]]
drc off
load nbias_pump -silent
snap internal
box 0 0 0 0

# Convert microns to internal units and back
proc internal {value} { return [expr {round($value * 200)}]i }
proc microns {value} { return [expr {$value / 200.0}] }

# Paint one rectangle in microns
proc rect {layer x1 y1 x2 y2} {
    box [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# Return the metal 1 pad under a point, in microns
# A generated contact is metal 1 framing its cut, so the chunk is the cut's row, narrower than the
# metal by 0.03 um a side; widen it back.
proc chunk {x y} {
    box [internal $x] [internal $y] [internal $x] [internal $y]
    select clear
    select chunk allm1
    set found [lmap value [select bbox] {microns $value}]
    select clear
    lassign $found x1 y1 x2 y2
    if {$x2 - $x1 < 0.1} {
        error "no metal 1 at $x $y"
    }
    return [list [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2]
}

# Return the source or drain strip on one side of a gate
# Thick-oxide devices keep their contacts further from the gate, so try a few offsets.
proc strip {centre l direction} {
    foreach offset {0.145 0.2 0.26 0.33} {
        if {![catch {chunk [expr {$centre + $direction * ($l / 2.0 + $offset)}] 0.15} found]} {
            return $found
        }
    }
    error "no strip beside the gate at $centre"
}

# Device list of the left half, from the centre outward
# Each entry: name, generator, W, L, left strip net, right strip net, gate net, body net.
# The right half is the mirror image, with 1 and 2 exchanged in every net name.
set devices {
    MN1   nfet_01v8_lvt 3 0.15 VNEG    t1      t2    VNEG
    MP1   pfet_01v8 4    0.15 VSS     t1      t2    w1
    MPA1  pfet_01v8 0.42 0.15 VSS     w1      t1    w1
    MPB1  pfet_01v8 0.84 0.15 t1      w1      VSS   w1
    MDP1  pfet_01v8_hvt 4 0.15 VDD     b1      phb1  VDD
    MDC1  pfet_01v8 1    1    VDD     VDD     phb1  VDD
    MDP1a pfet_01v8_hvt 0.84 0.15 VDD     phb1    ph1   VDD
    MDN1a nfet_01v8 0.42 0.15 starve1 phb1    ph1   VSS
    MDS1  nfet_g5v0d10v5 0.42 2 VSS   starve1 VDD   VSS
    MDN1  nfet_01v8 0.42 0.6  VSS     b1      phb1  VSS
}

# Set the spacing of the plan
set gap 1.6
set dnw_margin 2.2
set dnw_clear 5.0
set pitch 0.9
set track 0.4

# Mirror a net name into the right half
proc mirror {net} { return [string map {1 2 2 1} $net] }

# Place one device with one edge at an anchor and flatten it
# A device of the left half hangs left of its anchor, one of the right half right of it.
proc place {name generator w l anchor side} {
    set ring [expr {$side > 0 ? "viagl 100" : "viagr 100"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name w $w l $l nf 1 guard 1 topc 0 botc 1 {*}$ring
    select cell $name
    set bbox [lmap value [box values] {microns $value}]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set x1 [expr {$side > 0 ? $anchor - $width : $anchor}]
    move to [internal $x1] [internal [expr {-$height / 2}]]
    flatten -doinplace $name
    return [list $x1 [expr {-$height / 2}] [expr {$x1 + $width}] [expr {$height / 2}]]
}

# Place both halves and find each terminal
set terminals {}
foreach side {1 -1} {
    set anchor [expr {-$side * $dnw_margin / 2}]
    foreach {name generator w l left_net right_net gate body} $devices {
        if {$name eq "MP1"} {
            set anchor [expr {$anchor - $side * ($dnw_margin + $dnw_clear)}]
        }
        set label [expr {$side > 0 ? $name : [mirror $name]}]
        set bbox [place $label $generator $w $l $anchor $side]
        lassign $bbox x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        set anchor [expr {$side > 0 ? $x1 - $gap : $x2 + $gap}]
        # Probe the generator's pads: the gate contact sits 0.335 um below the strips' cut rows,
        # and the guard ring's metal runs 0.265 um inside the well edge.
        set strip_left [strip $centre $l -1]
        set strip_right [strip $centre $l 1]
        set gate_pad [chunk $centre [expr {[lindex $strip_left 1] - 0.335}]]
        set ring [chunk [expr {$side > 0 ? $x1 + 0.265 : $x2 - 0.265}] 0.0]
        if {$side > 0} {
            lappend terminals [list $left_net up $strip_left] [list $right_net up $strip_right]
            lappend terminals [list $gate down $gate_pad] [list $body up $ring]
        } else {
            lappend terminals [list [mirror $right_net] up $strip_left] [list [mirror $left_net] up $strip_right]
            lappend terminals [list [mirror $gate] down $gate_pad] [list [mirror $body] up $ring]
        }
        if {$name eq "MN1"} { set dnw_device($side) $bbox }
    }
    set row_edge $anchor
}
set outer [expr {-$row_edge - 1.5}]

# Enclose both output switches in one deep n-well
set dnw_left [expr {[lindex $dnw_device(1) 0] - $dnw_margin}]
set dnw_right [expr {[lindex $dnw_device(-1) 2] + $dnw_margin}]
set dnw_bottom [expr {[lindex $dnw_device(1) 1] - $dnw_margin}]
set dnw_top [expr {[lindex $dnw_device(1) 3] + $dnw_margin}]
box [internal $dnw_left] [internal $dnw_bottom] [internal $dnw_right] [internal $dnw_top]
sky130::deep_nwell_draw
puts [format "nbias_pump: deep n-well %.2f x %.2f um" [expr {$dnw_right - $dnw_left}] [expr {$dnw_top - $dnw_bottom}]]

# Tap the deep n-well ring to VDD beside the switches
set tap_x [expr {$dnw_left + 1.0}]
set ring_y [expr {$dnw_top + 0.03}]
box [internal $tap_x] [internal [expr {$ring_y - 0.085}]] [internal [expr {$tap_x + 0.6}]] [internal [expr {$ring_y + 0.085}]]
sky130::mcon_draw
lappend terminals [list VDD up [list $tap_x [expr {$ring_y - 0.115}] [expr {$tap_x + 0.6}] [expr {$ring_y + 0.115}]]]

# Find the extent of the device row
set row_top 0
set row_bottom 0
foreach terminal $terminals {
    lassign [lindex $terminal 2] x1 y1 x2 y2
    set row_top [expr {max($row_top, $y2)}]
    set row_bottom [expr {min($row_bottom, $y1)}]
}
set row_top [expr {max($row_top, $dnw_top + 0.5)}]
set row_bottom [expr {min($row_bottom, $dnw_bottom - 0.5)}]

# Assign one track to each net above and below the row
set above {VNEG t1 t2 w1 w2 VSS b1 b2 VDD phb1 phb2 starve1 starve2}
set below {t1 t2 VSS VDD phb1 phb2 ph1 ph2}
set index 0
foreach net $above {
    set track_y(up,$net) [expr {$row_top + 1.0 + $index * $pitch}]
    incr index
}
set above_top [expr {$row_top + 1.0 + $index * $pitch}]
set index 0
foreach net $below {
    set track_y(down,$net) [expr {$row_bottom - 1.0 - $index * $pitch}]
    incr index
}

# Draw a via 1 with its metal 1 pad
proc via1 {x y} {
    set half 0.13
    rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.06}] [expr {$x + $half}] [expr {$y + $half + 0.06}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Run each terminal to its track
foreach terminal $terminals {
    lassign $terminal net direction shape
    lassign $shape x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y $track_y($direction,$net)
    if {$direction eq "up"} {
        rect metal1 $x1 $y1 $x2 [expr {$y + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] $y2
    }
    via1 $x $y
    lappend reach($direction,$net) $x
}

# Join the upper and lower track of a net at the end of the row
set join_left {t1 VSS VDD phb1}
set index 0
foreach net $join_left {
    set x [expr {$outer - $index * $pitch}]
    set mirrored [mirror $net]
    foreach {name column} [list $net $x $mirrored [expr {-$x}]] {
        rect metal1 [expr {$column - 0.13}] $track_y(down,$name) [expr {$column + 0.13}] $track_y(up,$name)
        via1 $column $track_y(up,$name)
        via1 $column $track_y(down,$name)
        lappend reach(up,$name) $column
        lappend reach(down,$name) $column
    }
    incr index
}
set cell_left [expr {$outer - [llength $join_left] * $pitch - 1.0}]

# Place the flying capacitors above the tracks, mirrored
set cap_size 27
set cap_y [expr {$above_top + 3.5 + $cap_size / 2.0 + 0.3}]
set cap_x [expr {min($cell_left / 2.0, -15.0)}]
foreach side {1 -1} {
    set name [expr {$side > 0 ? "C1" : "C2"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_size l $cap_size
    select cell $name
    if {$side < 0} { sideways }
    select cell $name
    set bbox [lmap value [box values] {microns $value}]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set centre [expr {$side * $cap_x}]
    move to [internal [expr {$centre - $width / 2}]] [internal [expr {$cap_y - $height / 2}]]
    select cell $name
    set cap_box($side) [lmap value [box values] {microns $value}]
}

# Draw a via stack from metal 2 to metal 3
proc via2 {x y} {
    box [internal [expr {$x - 0.2}]] [internal [expr {$y - 0.2}]] [internal [expr {$x + 0.2}]] [internal [expr {$y + 0.2}]]
    sky130::via2_draw
}

# Drop each bottom plate on metal 3 to its track
# Bottom plates run down from the plate's lower edge, top plates step out on metal 4 first.
foreach side {1 -1} {
    lassign $cap_box($side) x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2}]
    set bottom [expr {$side > 0 ? "b1" : "b2"}]
    set top [expr {$side > 0 ? "t1" : "t2"}]
    set bottom_x [expr {$centre - $side * 6.0}]
    set top_x [expr {$centre + $side * 4.0}]
    rect metal3 [expr {$bottom_x - 0.4}] [expr {$y1 + 1.0}] [expr {$bottom_x + 0.4}] $track_y(up,$bottom)
    via2 $bottom_x $track_y(up,$bottom)
    lappend reach(up,$bottom) $bottom_x
    rect metal4 [expr {$top_x - 0.5}] [expr {$y1 + 2.0}] [expr {$top_x + 0.5}] [expr {$y1 - 3.1}]
    box [internal [expr {$top_x - 0.3}]] [internal [expr {$y1 - 3.0}]] [internal [expr {$top_x + 0.3}]] [internal [expr {$y1 - 2.4}]]
    sky130::via3_draw
    rect metal3 [expr {$top_x - 0.4}] [expr {$y1 - 2.4}] [expr {$top_x + 0.4}] $track_y(up,$top)
    via2 $top_x $track_y(up,$top)
    lappend reach(up,$top) $top_x
}

# Draw every track across its reach
foreach key [array names reach] {
    lassign [split $key ,] direction net
    set y $track_y($direction,$net)
    set xs [lsort -real $reach($key)]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $track / 2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $track / 2}]
}

# Label the ports on their tracks
set order 1
foreach {net direction} {VDD up VSS up ph1 down ph2 down VNEG up} {
    set xs [lsort -real $reach($direction,$net)]
    set x [lindex $xs 0]
    set y $track_y($direction,$net)
    box [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net FreeSans 0.3um 0 0 0 c metal2
    port make $order
    port use [expr {$net in {VDD VSS} ? ($net eq "VDD" ? "power" : "ground") : "signal"}]
    incr order
}

# Write the layout and quit
select top cell
file mkdir $root/build/gds
gds write $root/build/gds/nbias_pump.gds
puts "nbias_pump: wrote build/gds/nbias_pump.gds"
quit -noprompt
