# Nbias comparator layout

drc off
snap internal
load nbias_comparator_devices -silent

# Convert microns to internal units
proc internal {microns} {
    return [expr {int(round($microns / 0.005))}]
}

# Paint one rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    box [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# Keep a contact for the end
# Metal painted over a contact in Magic splits it, so every cut goes in last.
set contacts {}
proc cut {layer x1 y1 x2 y2} {
    global contacts
    lappend contacts [list $layer $x1 $y1 $x2 $y2]
}

# Devices of each row, top row first: name, kit device, W, L, left diffusion, gate, right diffusion, body
# The StrongARM is mirrored about the centre line x = 0: the input pair is
# split into halves in the order dummy A B B A dummy, and every device of one
# half has its mirror image in the other half of its row. The SR latch and
# the reset inverter sit at the right end of their rows. Halves of one
# schematic device end in a digit and merge in LVS.
set rows {
    {
        Mdecidedpa  pfet_01v8     0.42 0.15  decided    oab      VDD        VDD
        Mbufpa      pfet_01v8_hvt 0.84 0.15  oab        oa       VDD        VDD
        Mclock      pfet_01v8     1    0.15  tail       reset    VDD        VDD
        Mstop       pfet_01v8     1    0.15  cs         decided  tail       VDD
        Mbufpb      pfet_01v8_hvt 0.84 0.15  VDD        ob       obb        VDD
        Mdecidedpb  pfet_01v8     0.42 0.15  VDD        obb      decided    VDD
        Msetgo      pfet_01v8_hvt 1    0.15  state      obb      VDD        VDD
        Mkeeppa     pfet_01v8_hvt 0.42 0.15  VDD        stateb   state      VDD
        Mkeeppb     pfet_01v8_hvt 0.42 0.15  stateb     state    VDD        VDD
        Mcleargo    pfet_01v8_hvt 1    0.15  VDD        oab      stateb     VDD
        Mgop        pfet_01v8     0.84 0.15  go         stateb   VDD        VDD
    }
    {
        Mdummya     pfet_01v8_hvt 2    2     cs         cs       cs         cs
        Minp1       pfet_01v8_hvt 2    2     xa         inp      cs         cs
        Minn1       pfet_01v8_hvt 2    2     xb         inn      cs         cs
        Mlatchpa    pfet_01v8     4    0.15  oa         ob       xa         cs
        Mlatchpb    pfet_01v8     4    0.15  xb         oa       ob         cs
        Minn2       pfet_01v8_hvt 2    2     cs         inn      xb         cs
        Minp2       pfet_01v8_hvt 2    2     cs         inp      xa         cs
        Mdummyb     pfet_01v8_hvt 2    2     cs         cs       cs         cs
    }
    {
        Mdecidedna  nfet_01v8     0.84 0.15  decided    oab      decidedmid VSS
        Mbufna      nfet_01v8     0.42 0.15  oab        oa       VSS        VSS
        Mresetoa    nfet_01v8     0.42 0.15  oa         reset    VSS        VSS
        Mresetxa    nfet_01v8     1    0.5   xa         reset    VSS        VSS
        Mlatchna    nfet_01v8     2    0.5   oa         ob       VSS        VSS
        Mlatchnb    nfet_01v8     2    0.5   VSS        oa       ob         VSS
        Mresetxb    nfet_01v8     1    0.5   VSS        reset    xb         VSS
        Mresetob    nfet_01v8     0.42 0.15  VSS        reset    ob         VSS
        Mbufnb      nfet_01v8     0.42 0.15  VSS        ob       obb        VSS
        Mdecidednb  nfet_01v8     0.84 0.15  decidedmid obb      VSS        VSS
        Mresetn     nfet_01v8     0.42 1     VSS        cmp_clk  reset      VSS
        Mresetp     pfet_01v8     0.84 0.15  reset      cmp_clk  VDD        VDD
        Mkeepna     nfet_01v8     0.42 2     state      stateb   VSS        VSS
        Mkeepnb     nfet_01v8     0.42 2     VSS        state    stateb     VSS
        Mgon        nfet_01v8     0.42 0.15  VSS        stateb   go         VSS
    }
}

# Pair the devices about the centre line of each row
set centre_pairs {{Mclock Mstop} {Mlatchpa Mlatchpb} {Mlatchna Mlatchnb}}

# Name the nets that mirror each other, and the ports
set pairs {{inp inn} {xa xb} {oa ob} {oab obb}}
set ports {VDD VSS cmp_clk inp inn go}

# Geometry of the kit generator's nf=1 devices, from the device centre
# The contact stripes of source and drain sit at L/2 + 0.145 either side, the
# gate contact W/2 + 0.16 (NMOS) or W/2 + 0.205 (PMOS) above the channel, and
# the guard ring's outer edge L/2 + 0.8 and W/2 + 0.87 or W/2 + 0.915 out.
set gap 1.4
set pitch 0.7
set margin 0.4

# Turn the outer rows over
# A turned row takes its gates to the channel below it and its source, drain
# and body to the channel above it, so the channels of two neighbouring rows
# that carry oa, ob, xa and xb face each other and their spines stay short.
set turned {1 0 1}

# List the nets of each channel
# Pair nets take the tracks nearest the row, each pair between VSS shields,
# so both nets of a pair see the same neighbours and cross the same stubs.
set row_count [llength $rows]
for {set row 0} {$row < $row_count} {incr row} {
    set upper {}
    set lower {}
    set ring 0.0
    foreach {name device width length left gate right body} [lindex $rows $row] {
        if {[lindex $turned $row]} {
            set gate_channel lower
            set diffusion_channel upper
        } else {
            set gate_channel upper
            set diffusion_channel lower
        }
        foreach net [list $gate] {
            if {$net ni [set $gate_channel]} { lappend $gate_channel $net }
        }
        foreach net [list $left $right $body] {
            if {$net ni [set $diffusion_channel]} { lappend $diffusion_channel $net }
        }
        set extra [expr {[string match p* $device] ? 0.915 : 0.87}]
        set ring [expr {max($ring, $width / 2.0 + $extra)}]
    }
    set ring_half($row) $ring
    foreach channel {upper lower} {
        set nets [set $channel]
        set order {}
        set paired {}
        foreach pair $pairs {
            if {[lindex $pair 0] in $nets || [lindex $pair 1] in $nets} {
                lappend paired {*}$pair
            }
        }
        if {[llength $paired] > 0} {
            lappend order shield
            foreach {first second} $paired {
                lappend order $first $second shield
            }
        }
        foreach net $nets {
            if {$net ni $paired} { lappend order $net }
        }
        set channel_nets($row,$channel) $order
    }
}

# Stack the rows and their channels from the top down
set cursor 0.0
for {set row 0} {$row < $row_count} {incr row} {
    set upper_count [llength $channel_nets($row,upper)]
    set row_y($row) [expr {$cursor - $pitch * ($upper_count - 1) - $margin - $ring_half($row)}]
    set index 0
    foreach net $channel_nets($row,upper) {
        lappend track_y($row,upper) [expr {$row_y($row) + $ring_half($row) + $margin + $pitch * $index}]
        incr index
    }
    set index 0
    foreach net $channel_nets($row,lower) {
        lappend track_y($row,lower) [expr {$row_y($row) - $ring_half($row) - $margin - $pitch * $index}]
        incr index
    }
    set cursor [expr {[lindex $track_y($row,lower) end] - $pitch}]
}

# Place the devices
# The guard rings of neighbours of one kind and one body abut, so their wells
# and taps merge. Others are spaced for the well rules.
set total 0
for {set row 0} {$row < $row_count} {incr row} {
    set x 0.0
    set previous 0.0
    set previous_kind ""
    foreach {name device width length left gate right body} [lindex $rows $row] {
        set half [expr {$length / 2.0 + 1.0}]
        set kind "[string index $device 0]$body"
        set space [expr {$kind eq $previous_kind ? -0.4 : $gap}]
        set x [expr {$x + $previous + $space + $half}]
        set previous $half
        set previous_kind $kind
        set centre($name) $x
        set device_row($name) $row
        incr total
    }
    set row_names($row) [lsearch -all -inline -regexp [lindex $rows $row] {^M}]
}

# Centre each row on its mirrored pair
foreach pair $centre_pairs {
    lassign $pair first second
    set row $device_row($first)
    set shift [expr {($centre($first) + $centre($second)) / 2}]
    foreach name $row_names($row) {
        set centre($name) [expr {$centre($name) - $shift}]
    }
}

puts "nbias_comparator: placing $total devices in $row_count rows"
for {set row 0} {$row < $row_count} {incr row} {
    foreach {name device width length left gate right body} [lindex $rows $row] {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name w $width l $length nf 1 \
            guard 1 full_metal 1
        select cell $name
        set bounds [box values]
        set middle_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
        set middle_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
        move e [expr {[internal $centre($name)] - $middle_x}]
        move n [expr {[internal $row_y($row)] - $middle_y}]
        select clear
    }
}

# Flatten the devices into the block
# Wires then merge with the generated metal, so Magic checks them as one shape.
flatten nbias_comparator
load nbias_comparator

# Record where each net meets each channel
for {set row 0} {$row < $row_count} {incr row} {
    foreach channel {upper lower} {
        foreach net $channel_nets($row,$channel) {
            set taps($row,$channel,$net) {}
        }
    }
}

# Find a net's track in a channel
proc track {row channel net} {
    global channel_nets track_y
    return [lindex $track_y($row,$channel) [lsearch $channel_nets($row,$channel) $net]]
}

# Run a metal2 stub from a terminal to its track
proc stub {row channel net xc yend} {
    global taps
    set ytrack [track $row $channel $net]
    set low [expr {min($ytrack - 0.2, $yend)}]
    set high [expr {max($ytrack + 0.2, $yend)}]
    rect metal2 [expr {$xc - 0.13}] $low [expr {$xc + 0.13}] $high
    rect metal2 [expr {$xc - 0.15}] [expr {$ytrack - 0.2}] [expr {$xc + 0.15}] [expr {$ytrack + 0.2}]
    cut via2 [expr {$xc - 0.14}] [expr {$ytrack - 0.14}] [expr {$xc + 0.14}] [expr {$ytrack + 0.14}]
    lappend taps($row,$channel,$net) $xc
}

# Connect every terminal to its channel
puts "nbias_comparator: wiring terminals"
for {set row 0} {$row < $row_count} {incr row} {
    set y0 $row_y($row)
    foreach {name device width length left gate right body} [lindex $rows $row] {
        set xc $centre($name)
        set stripe [expr {$length / 2.0 + 0.145}]
        if {[string match p* $device]} {
            set gate_gap 0.205
            set ring_y [expr {$width / 2.0 + 0.915}]
        } else {
            set gate_gap 0.16
            set ring_y [expr {$width / 2.0 + 0.87}]
        }

        # Choose the channels of the row's side
        if {[lindex $turned $row]} {
            set up -1
            set gate_channel lower
            set diffusion_channel upper
        } else {
            set up 1
            set gate_channel upper
            set diffusion_channel lower
        }

        # Source and drain stripes
        foreach {side net} [list -1 $left 1 $right] {
            set xs [expr {$xc + $side * $stripe}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y0 - 0.16}] [expr {$xs + 0.13}] [expr {$y0 + 0.16}]
            cut via1 [expr {$xs - 0.13}] [expr {$y0 - 0.13}] [expr {$xs + 0.13}] [expr {$y0 + 0.13}]
            stub $row $diffusion_channel $net $xs [expr {$y0 + $up * 0.16}]
        }

        # Gate contact on the gate channel's side
        set near [expr {$y0 + $up * ($width / 2.0 + $gate_gap)}]
        set far [expr {$near + $up * 0.26}]
        rect metal1 [expr {$xc - 0.16}] [expr {min($near, $far)}] [expr {$xc + 0.16}] [expr {max($near, $far)}]
        cut via1 [expr {$xc - 0.13}] [expr {min($near, $far)}] [expr {$xc + 0.13}] [expr {max($near, $far)}]
        stub $row $gate_channel $gate $xc [expr {$near - $up * 0.03}]

        # Fill out the unused gate contact to the metal1 minimum area
        set near [expr {$y0 - $up * ($width / 2.0 + $gate_gap)}]
        set far [expr {$near - $up * 0.26}]
        rect metal1 [expr {$xc - 0.16}] [expr {min($near, $far)}] [expr {$xc + 0.16}] [expr {max($near, $far)}]

        # Body through the outer corner of the guard ring on the diffusion side
        set outward [expr {$xc < 0 ? -1 : 1}]
        set xb [expr {$xc + $outward * ($length / 2.0 + 0.715)}]
        set yb [expr {$y0 - $up * ($ring_y - 0.085)}]
        cut mcon [expr {$xb - 0.085}] [expr {$yb - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect metal1 [expr {$xb - 0.16}] [expr {$yb - 0.16}] [expr {$xb + 0.16}] [expr {$yb + 0.16}]
        cut via1 [expr {$xb - 0.13}] [expr {$yb - 0.13}] [expr {$xb + 0.13}] [expr {$yb + 0.13}]
        stub $row $diffusion_channel $body $xb [expr {$yb + $up * 0.16}]
    }
}

# Span each track over its taps
# Each net of a pair spans its own mirror image, so both nets cross the same
# stubs. The wiring of xa and xb still differs at the fingers and the latch
# PMOS, so the xb track of the pair row runs 2.25 um further out at each end,
# which nulls the systematic offset (about 3.5 mV a micron, extracted, tt).
set trim(1,lower,xb) 2.25
set paired_nets [concat {*}$pairs]
for {set row 0} {$row < $row_count} {incr row} {
    foreach channel {upper lower} {
        foreach net $channel_nets($row,$channel) {
            if {$net eq "shield"} { continue }
            set points $taps($row,$channel,$net)
            set start [expr {[tcl::mathfunc::min {*}$points] - 0.3}]
            set end [expr {[tcl::mathfunc::max {*}$points] + 0.3}]
            if {$net in $paired_nets} {
                set start [expr {min($start, -$end)}]
                set end [expr {-$start}]
            }
            if {[info exists trim($row,$channel,$net)]} {
                set start [expr {$start - $trim($row,$channel,$net)}]
                set end [expr {$end + $trim($row,$channel,$net)}]
            }
            set span($row,$channel,$net) [list $start $end]
        }
    }
}

# Join the tracks of a net with a metal4 spine
# Spines of a pair sit at mirror-image places, and the VSS spine runs on the
# centre line, where it also ties every shield. Spines keep 0.7 um apart
# where they overlap.
set spines {}
proc spine_free {x low high} {
    global spines
    foreach spine $spines {
        lassign $spine other other_low other_high
        if {abs($x - $other) < 0.7 && $low < $other_high + 0.4 && $high > $other_low - 0.4} {
            return 0
        }
    }
    return 1
}
proc net_tracks {net} {
    global row_count channel_nets
    set found {}
    for {set row 0} {$row < $row_count} {incr row} {
        foreach channel {upper lower} {
            if {$net in $channel_nets($row,$channel)} {
                lappend found [list $row $channel $net]
            }
            if {$net eq "VSS" && "shield" in $channel_nets($row,$channel)} {
                lappend found [list $row $channel shield]
            }
        }
    }
    return $found
}
proc track_range {found} {
    global channel_nets track_y
    set ys {}
    foreach entry $found {
        lassign $entry row channel net
        if {$net eq "shield"} {
            foreach name $channel_nets($row,$channel) y $track_y($row,$channel) {
                if {$name eq "shield"} { lappend ys $y }
            }
        } else {
            lappend ys [track $row $channel $net]
        }
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $ys]
}
proc middle {net} {
    global span
    set sum 0.0
    set count 0
    foreach key [array names span "*,$net"] {
        lassign $span($key) start end
        set sum [expr {$sum + ($start + $end) / 2}]
        incr count
    }
    return [expr {$sum / $count}]
}

puts "nbias_comparator: joining the channels"
lassign [track_range [net_tracks VSS]] low high vss_ys
if {[llength $vss_ys] > 1} {
    lappend spines [list 0.0 $low $high]
    set join_x(VSS) 0.0
}
foreach pair $pairs {
    lassign $pair first second
    set found [net_tracks $first]
    if {[llength $found] < 2} { continue }
    lassign [track_range $found] low high
    lassign [track_range [net_tracks $second]] low2 high2
    set low [expr {min($low, $low2)}]
    set high [expr {max($high, $high2)}]
    set base [expr {round(abs([middle $first]) / 0.05) * 0.05}]
    set base [expr {max($base, 0.7)}]
    for {set step 0} {$step < 200} {incr step} {
        set x [expr {$base + 0.35 * $step}]
        if {[spine_free $x $low $high] && [spine_free [expr {-$x}] $low $high]} { break }
    }
    if {[middle $first] > 0} { set x [expr {-$x}] }
    lappend spines [list $x $low $high] [list [expr {-$x}] $low $high]
    set join_x($first) $x
    set join_x($second) [expr {-$x}]
}
set all_nets {}
for {set row 0} {$row < $row_count} {incr row} {
    lappend all_nets {*}$channel_nets($row,upper) {*}$channel_nets($row,lower)
}
foreach net $all_nets {
    if {$net eq "shield" || [info exists join_x($net)]} { continue }
    set found [net_tracks $net]
    if {[llength $found] < 2} {
        set join_x($net) ""
        continue
    }
    lassign [track_range $found] low high
    set base [expr {round([middle $net] / 0.05) * 0.05}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$base + 0.35 * (($step + 1) / 2) * ($step % 2 ? 1 : -1)}]
        if {[spine_free $x $low $high]} { break }
    }
    lappend spines [list $x $low $high]
    set join_x($net) $x
}

# Draw the spines and widen the tracks to reach them
foreach net [array names join_x] {
    set x $join_x($net)
    if {$x eq ""} { continue }
    set found [net_tracks $net]
    lassign [track_range $found] low high ys
    rect metal4 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
    foreach y $ys {
        cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    foreach entry $found {
        lassign $entry row channel name
        if {$name eq "shield"} { continue }
        lassign $span($row,$channel,$name) start end
        set start [expr {min($start, $x - 0.3)}]
        set end [expr {max($end, $x + 0.3)}]
        if {$name in $paired_nets} {
            set start [expr {min($start, -$end)}]
            set end [expr {-$start}]
        }
        set span($row,$channel,$name) [list $start $end]
    }
}

# Draw the tracks
puts "nbias_comparator: drawing the tracks"
set labelled {}
for {set row 0} {$row < $row_count} {incr row} {
    foreach channel {upper lower} {
        set shield_start 0.0
        set shield_end 0.0
        foreach net $channel_nets($row,$channel) {
            if {$net in $paired_nets} {
                lassign $span($row,$channel,$net) start end
                set shield_start [expr {min($shield_start, $start)}]
                set shield_end [expr {max($shield_end, $end)}]
            }
        }
        foreach net $channel_nets($row,$channel) y $track_y($row,$channel) {
            if {$net eq "shield"} {
                rect metal3 $shield_start [expr {$y - 0.17}] $shield_end [expr {$y + 0.17}]
                continue
            }
            lassign $span($row,$channel,$net) start end
            rect metal3 $start [expr {$y - 0.17}] $end [expr {$y + 0.17}]
            if {$net in $ports && $net ni $labelled} {
                box [internal $start] [internal [expr {$y - 0.17}]] [internal [expr {$start + 0.6}]] [internal [expr {$y + 0.17}]]
                label $net c metal3
                port make
                lappend labelled $net
            }
        }
    }
}

# Number the ports in the schematic's order
foreach net $ports index {1 2 3 4 5 6} {
    port $net index $index
}

# Paint the contacts
foreach contact $contacts {
    rect {*}$contact
}

# Check and write the layout
select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "nbias_comparator: Magic DRC errors: $errors"
file mkdir build/gds
gds write build/gds/nbias_comparator.gds
puts "nbias_comparator: wrote build/gds/nbias_comparator.gds"
quit -noprompt
