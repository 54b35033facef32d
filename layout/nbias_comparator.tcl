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
# half has its mirror image in the other half of its row. The logic takes
# two rows below the core, NMOS above PMOS, so their gates share one channel,
# and the tail switches sit at the left end of the PMOS logic row, whose well
# they share. Halves of one schematic device end in a digit and merge in LVS.
set rows {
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
        Mresetoa    nfet_01v8     0.42 0.15  oa         reset    VSS        VSS
        Mresetxa    nfet_01v8     1    0.5   xa         reset    VSS        VSS
        Mlatchna    nfet_01v8     2    0.5   oa         ob       VSS        VSS
        Mlatchnb    nfet_01v8     2    0.5   VSS        oa       ob         VSS
        Mresetxb    nfet_01v8     1    0.5   VSS        reset    xb         VSS
        Mresetob    nfet_01v8     0.42 0.15  VSS        reset    ob         VSS
    }
    {
        Mresetn     nfet_01v8     0.42 1     reset      cmp_clk  VSS        VSS
        Mbufna      nfet_01v8     0.42 0.15  oab        oa       VSS        VSS
        Mdecidedna  nfet_01v8     0.84 0.15  decided    oab      decidedmid VSS
        Mdecidednb  nfet_01v8     0.84 0.15  decidedmid obb      VSS        VSS
        Mbufnb      nfet_01v8     0.42 0.15  VSS        ob       obb        VSS
        Mkeepna     nfet_01v8     0.42 1     state      stateb   VSS        VSS
        Mkeepnb     nfet_01v8     0.42 1     VSS        state    stateb     VSS
        Mgobn       nfet_01v8     0.42 0.15  gob        state    VSS        VSS
        Mgon        nfet_01v8     0.42 0.15  VSS        gob      go         VSS
    }
    {
        Mclock      pfet_01v8     1    0.15  VDD        reset    tail       VDD
        Mstop       pfet_01v8     1    0.15  tail       decided  cs         VDD
        Mresetp     pfet_01v8     0.84 0.15  reset      cmp_clk  VDD        VDD
        Mbufpa      pfet_01v8_hvt 0.84 0.15  oab        oa       VDD        VDD
        Mdecidedpa  pfet_01v8     0.42 0.15  decided    oab      VDD        VDD
        Mdecidedpb  pfet_01v8     0.42 0.15  VDD        obb      decided    VDD
        Mbufpb      pfet_01v8_hvt 0.84 0.15  VDD        ob       obb        VDD
        Mcleargo    pfet_01v8_hvt 1    0.15  stateb     oab      VDD        VDD
        Msetgo      pfet_01v8_hvt 1    0.15  VDD        obb      state      VDD
        Mkeeppa     pfet_01v8_hvt 0.42 0.15  state      stateb   VDD        VDD
        Mkeeppb     pfet_01v8_hvt 0.42 0.15  VDD        state    stateb     VDD
        Mgobp       pfet_01v8_hvt 0.42 0.15  gob        state    VDD        VDD
        Mgop        pfet_01v8_hvt 0.84 0.15  VDD        gob      go         VDD
    }
}

# Pair the devices about the centre line of each row
set centre_pairs {{Mlatchpa Mlatchpb} {Mlatchna Mlatchnb} {Mdecidedna Mdecidednb} {Mdecidedpa Mdecidedpb}}

# Name the nets that mirror each other, and the ports
set pairs {{inp inn} {xa xb} {oa ob}}
set ports {VDD VSS cmp_clk inp inn go}

# Geometry of the kit generator's nf=1 devices, from the device centre
# The contact stripes of source and drain sit at L/2 + 0.145 either side, the
# gate contact W/2 + 0.16 (NMOS) or W/2 + 0.205 (PMOS) above the channel, and
# the guard ring's outer edge L/2 + 0.8 and W/2 + 0.87 or W/2 + 0.915 out.
set gap 1.4
set pitch 0.7
set margin 0.4

# Turn the two middle rows over
# A row's channels lie above and below it, and neighbouring rows share the
# channel between them. A turned row takes its gates to the channel below and
# its source, drain and body to the channel above, so the core rows face
# each other across xa, xb, oa and ob, and both logic rows put their gates
# into the channel between them.
set turned {0 1 1 0}

# Find a row's gate channel, diffusion channel and the direction of its gates
proc sides {row} {
    global turned
    if {[lindex $turned $row]} {
        return [list [expr {$row + 1}] $row -1]
    }
    return [list $row [expr {$row + 1}] 1]
}

# Tie the body of each run of abutted rings at one device
set body_ties {Mlatchpa Mlatchpb Mresetoa Mresetn Mclock}

# Tie the dummies' gates and diffusions to their own ring
set dummies {Mdummya Mdummyb}

# List the nets that each channel needs
set row_count [llength $rows]
set channel_count [expr {$row_count + 1}]
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set members($channel) {}
}
for {set row 0} {$row < $row_count} {incr row} {
    set ring 0.0
    foreach {name device width length left gate right body} [lindex $rows $row] {
        lassign [sides $row] gate_channel diffusion_channel
        if {$name in $dummies} {
            set nets {}
        } elseif {$name in $body_ties} {
            set nets [list $left $right $body]
        } else {
            set nets [list $left $right]
        }
        foreach net $nets {
            if {$net ni $members($diffusion_channel)} { lappend members($diffusion_channel) $net }
        }
        if {$name ni $dummies && $gate ni $members($gate_channel)} { lappend members($gate_channel) $gate }
        set extra [expr {[string match p* $device] ? 0.915 : 0.87}]
        set ring [expr {max($ring, $width / 2.0 + $extra)}]
    }
    set ring_half($row) $ring
}
# Assign the tracks of each channel, top track first
# Nets on one track share it side by side, and - leaves a track empty. Pair
# nets take neighbouring tracks in the order xa oa ob xb or inp oa ob inn,
# so each couples to its mirror's neighbour, and an empty track keeps other
# nets off them. Where a stub from the row above and one from the row below
# meet at one place, the upper row's net takes the higher track.
array set tracks {
    0 {inp {oa ob} inn}
    1 {cs - - xa oa ob xb - - VSS}
    2 {reset {ob oa} - {oab decided obb state stateb go} {decidedmid gob} VSS}
    3 {{oa ob stateb gob} - {reset oab state} decided {cmp_clk obb}}
    4 {{tail reset decided obb state go} {cs oab stateb gob} VDD}
}

# Place the spines that join a net's tracks, each with the channels it joins
# oa and ob take two spines each, so that in channels 0, 2 and 3 both fit on
# one track, left and right of the centre line, with the same neighbours. A
# pair's spines sit at mirror-image places, and decided runs on the centre
# line between them.
array set spine_x {
    oa {{0.8 {0 1 2}} {-1.7 {1 3}}}
    ob {{-0.8 {0 1 2}} {1.7 {1 3}}}
    cs {{-6.0 {1 4}}}
    VSS {{4.0 {1 2}}}
    reset {{-4.6 {2 3 4}}}
    decided {{0.0 {2 3 4}}}
    oab {{-2.845 {2 3 4}}}
    obb {{2.845 {2 3 4}}}
    state {{6.345 {2 3 4}}}
    stateb {{9.95 {2 3 4}}}
    gob {{13.2 {2 3 4}}}
    go {{13.9 {2 4}}}
}

# Check the tracks against the nets that each channel needs
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set listed [lsearch -all -inline -not -exact [concat {*}$tracks($channel)] -]
    foreach net $members($channel) {
        if {$net ni $listed} { error "channel $channel has no track for $net" }
    }
    foreach net $listed {
        if {$net ni $members($channel)} { error "channel $channel has a track for $net, which it does not need" }
    }
}

# Stack the channels and rows from the top down
set cursor 0.0
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set channel_nets($channel) {}
    set track_y($channel) {}
    set y [expr {$cursor + $pitch}]
    foreach entry $tracks($channel) {
        set y [expr {$y - $pitch}]
        if {$entry eq "-"} { continue }
        foreach net $entry {
            lappend channel_nets($channel) $net
            lappend track_y($channel) $y
        }
    }
    if {$channel < $row_count} {
        set row_y($channel) [expr {$y - $margin - $ring_half($channel)}]
        set cursor [expr {$row_y($channel) - $ring_half($channel) - $margin}]
    }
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
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set stubs_from($channel,above) {}
    set stubs_from($channel,below) {}
    foreach net $channel_nets($channel) {
        set taps($channel,$net) {}
    }
}

# Find a net's track in a channel
proc track {channel net} {
    global channel_nets track_y
    return [lindex $track_y($channel) [lsearch $channel_nets($channel) $net]]
}

# Run a metal2 stub from a terminal to its track
proc stub {channel net xc yend} {
    global taps stubs_from
    set ytrack [track $channel $net]
    set low [expr {min($ytrack - 0.2, $yend)}]
    set high [expr {max($ytrack + 0.2, $yend)}]
    rect metal2 [expr {$xc - 0.13}] $low [expr {$xc + 0.13}] $high
    rect metal2 [expr {$xc - 0.15}] [expr {$ytrack - 0.2}] [expr {$xc + 0.15}] [expr {$ytrack + 0.2}]
    # Share the via of a stub of the same net close by
    set shared 0
    foreach other $taps($channel,$net) {
        if {abs($other - $xc) < 0.6} {
            rect metal2 [expr {min($other, $xc) - 0.15}] [expr {$ytrack - 0.2}] [expr {max($other, $xc) + 0.15}] [expr {$ytrack + 0.2}]
            set shared 1
        }
    }
    if {!$shared} {
        cut via2 [expr {$xc - 0.14}] [expr {$ytrack - 0.14}] [expr {$xc + 0.14}] [expr {$ytrack + 0.14}]
    }
    lappend taps($channel,$net) $xc
    set side [expr {$yend > $ytrack ? "above" : "below"}]
    lappend stubs_from($channel,$side) $net $xc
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

        # Choose the channels of the row's sides
        lassign [sides $row] gate_channel diffusion_channel up

        # Tie a dummy's gate, diffusions and ring together in metal1
        set outer [expr {$y0 - $up * ($width / 2.0 - 0.05)}]
        set band_near [expr {$y0 - $up * ($width / 2.0 + $gate_gap)}]
        set band_far [expr {$band_near - $up * 0.26}]
        set ring_far [expr {$y0 - $up * ($ring_y + 0.06)}]
        if {$name in $dummies} {
            set xl [expr {$xc - $stripe}]
            set xr [expr {$xc + $stripe}]
            rect metal1 [expr {$xl - 0.115}] [expr {min($band_near, $band_far)}] [expr {$xr + 0.115}] [expr {max($band_near, $band_far)}]
            foreach xs [list $xl $xr] {
                rect metal1 [expr {$xs - 0.115}] [expr {min($outer, $band_far)}] [expr {$xs + 0.115}] [expr {max($outer, $band_far)}]
            }
            rect metal1 [expr {$xl - 0.115}] [expr {min($band_far, $ring_far)}] [expr {$xl + 0.115}] [expr {max($band_far, $ring_far)}]
            set yt [expr {$y0 - $up * ($ring_y - 0.085)}]
            cut mcon [expr {$xl - 0.085}] [expr {$yt - 0.085}] [expr {$xl + 0.085}] [expr {$yt + 0.085}]
            set near [expr {$y0 + $up * ($width / 2.0 + $gate_gap)}]
            set far [expr {$near + $up * 0.26}]
            rect metal1 [expr {$xc - 0.16}] [expr {min($near, $far)}] [expr {$xc + 0.16}] [expr {max($near, $far)}]
            continue
        }

        # Source and drain stripes
        foreach {side net} [list -1 $left 1 $right] {
            set xs [expr {$xc + $side * $stripe}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y0 - 0.16}] [expr {$xs + 0.13}] [expr {$y0 + 0.16}]
            cut via1 [expr {$xs - 0.13}] [expr {$y0 - 0.13}] [expr {$xs + 0.13}] [expr {$y0 + 0.13}]
            stub $diffusion_channel $net $xs [expr {$y0 + $up * 0.16}]
        }

        # Gate contact on the gate channel's side
        set near [expr {$y0 + $up * ($width / 2.0 + $gate_gap)}]
        set far [expr {$near + $up * 0.26}]
        rect metal1 [expr {$xc - 0.16}] [expr {min($near, $far)}] [expr {$xc + 0.16}] [expr {max($near, $far)}]
        cut via1 [expr {$xc - 0.13}] [expr {min($near, $far)}] [expr {$xc + 0.13}] [expr {max($near, $far)}]
        stub $gate_channel $gate $xc [expr {$near - $up * 0.03}]

        # Fill out the unused gate contact to the metal1 minimum area
        rect metal1 [expr {$xc - 0.16}] [expr {min($band_near, $band_far)}] [expr {$xc + 0.16}] [expr {max($band_near, $band_far)}]

        # Tie the body through the outer corner of the ring on the diffusion side
        if {$name ni $body_ties} { continue }
        set outward [expr {$xc < 0 ? -1 : 1}]
        set xb [expr {$xc + $outward * ($length / 2.0 + 0.715)}]
        set yb [expr {$y0 - $up * ($ring_y - 0.085)}]
        cut mcon [expr {$xb - 0.085}] [expr {$yb - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect metal1 [expr {$xb - 0.16}] [expr {$yb - 0.16}] [expr {$xb + 0.16}] [expr {$yb + 0.16}]
        cut via1 [expr {$xb - 0.13}] [expr {$yb - 0.13}] [expr {$xb + 0.13}] [expr {$yb + 0.13}]
        stub $diffusion_channel $body $xb [expr {$yb + $up * 0.16}]
    }
}

# Tell whether a pair's two nets share one track in a channel
proc shared_track {channel net} {
    global tracks pairs
    foreach pair $pairs {
        if {$net ni $pair} { continue }
        foreach entry $tracks($channel) {
            if {[lindex $pair 0] in $entry && [lindex $pair 1] in $entry} { return 1 }
        }
    }
    return 0
}

# Run the xa track of channel 1 0.2 um further out at each end
# The input pair runs at about 1.2 V of overdrive, so 1 fF of imbalance
# between xa and xb moves the offset by about 29 mV. The trim was 0.8 um
# before the ob piece below, which couples ob to xa as well. Both leave
# -0.25, -0.15 and -0.20 mV at tt, slow and fast (nbias_comparator_offset,
# extracted).
set trim(1,xa) 0.2

# Widen a pair net's span to its own mirror image
# Both nets of a pair then cross the same stubs, unless the pair shares one track.
proc mirrored {channel net start end} {
    global pairs
    if {$net in [concat {*}$pairs] && ![shared_track $channel $net]} {
        set start [expr {min($start, -$end)}]
        set end [expr {-$start}]
    }
    return [list $start $end]
}

# Span each track over its taps
for {set channel 0} {$channel < $channel_count} {incr channel} {
    foreach net $channel_nets($channel) {
        set points $taps($channel,$net)
        set start [expr {[tcl::mathfunc::min {*}$points] - 0.36}]
        set end [expr {[tcl::mathfunc::max {*}$points] + 0.36}]
        lassign [mirrored $channel $net $start $end] start end
        if {[info exists trim($channel,$net)]} {
            set start [expr {$start - $trim($channel,$net)}]
            set end [expr {$end + $trim($channel,$net)}]
        }
        set span($channel,$net) [list $start $end]
    }
}

# Find the channels of a net
proc net_channels {net} {
    global channel_count channel_nets
    set found {}
    for {set channel 0} {$channel < $channel_count} {incr channel} {
        if {$net in $channel_nets($channel)} { lappend found $channel }
    }
    return $found
}

# Join the tracks of a net with metal4 spines
set all_nets {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    foreach net $channel_nets($channel) {
        if {$net ni $all_nets} { lappend all_nets $net }
    }
}
array set partner {}
foreach pair $pairs {
    lassign $pair first second
    set partner($first) $second
    set partner($second) $first
}
foreach net $all_nets {
    set joined {}
    if {[info exists spine_x($net)]} {
        foreach spine $spine_x($net) {
            lappend joined {*}[lindex $spine 1]
        }
    }
    foreach channel [net_channels $net] {
        if {[llength [net_channels $net]] > 1 && $channel ni $joined} {
            error "net $net has no spine to channel $channel"
        }
    }
}

# Draw the spines and widen the tracks to reach them
# Both spines of a pair span the same height.
foreach net [array names spine_x] {
    foreach spine $spine_x($net) {
        lassign $spine x channels
        set ys {}
        set reach {}
        foreach channel $channels {
            lappend ys [track $channel $net]
            lappend reach [track $channel $net]
            if {[info exists partner($net)]} {
                lappend reach [track $channel $partner($net)]
            }
        }
        set low [tcl::mathfunc::min {*}$reach]
        set high [tcl::mathfunc::max {*}$reach]
        rect metal4 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
        foreach y $ys {
            cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        foreach channel $channels {
            lassign $span($channel,$net) start end
            set start [expr {min($start, $x - 0.36)}]
            set end [expr {max($end, $x + 0.36)}]
            set span($channel,$net) [mirrored $channel $net $start $end]
        }
    }
}

# Run a piece of ob beside the cs track of channel 1
# Balance the first decision after power-down: cs then starts the evaluation
# at 0.67 V instead of 0.98 V (tt), and its larger rise reaches oa through
# more coupling than ob. The piece lies on the empty track below cs, left of
# the centre line, and joins the first ob spine. Its length sets cs-ob
# against cs-oa; its coupling to xa and the xa trim above set the steady
# offset. The first decision after power-down then needs +0.15, -0.13 and
# +0.06 mV at tt, slow and fast (nbias_comparator_first_offset, extracted).
set ob_spine [lindex $spine_x(ob) 0 0]
set ob_piece_start -2.3
set ob_piece_end [expr {$ob_spine + 0.36}]
set ob_piece_y [expr {[track 1 cs] - $pitch}]
if {[lindex $tracks(1) [expr {[lsearch $tracks(1) cs] + 1}]] ne "-"} {
    error "channel 1 has no empty track below cs for the ob piece"
}
rect metal3 $ob_piece_start [expr {$ob_piece_y - 0.17}] $ob_piece_end [expr {$ob_piece_y + 0.17}]
cut via3 [expr {$ob_spine - 0.16}] [expr {$ob_piece_y - 0.16}] [expr {$ob_spine + 0.16}] [expr {$ob_piece_y + 0.16}]

# Check that nets sharing a track keep apart
set faults 0
for {set channel 0} {$channel < $channel_count} {incr channel} {
    foreach entry $tracks($channel) {
        if {$entry eq "-"} { continue }
        foreach first $entry {
            foreach second $entry {
                if {$first eq $second} { continue }
                lassign $span($channel,$first) start end
                lassign $span($channel,$second) other_start other_end
                if {$start < $other_end + 0.4 && $other_start < $end + 0.4} {
                    puts "nbias_comparator: channel $channel: $first and $second overlap on one track"
                    incr faults
                }
            }
        }
    }
}

# Check that no two stubs of other nets cross
# A stub from the row above runs down to its track, one from the row below up to its own.
for {set channel 0} {$channel < $channel_count} {incr channel} {
    foreach {top_net top_x} $stubs_from($channel,above) {
        foreach {bottom_net bottom_x} $stubs_from($channel,below) {
            if {$top_net eq $bottom_net || abs($top_x - $bottom_x) >= 0.45} { continue }
            if {[track $channel $top_net] <= [track $channel $bottom_net]} {
                puts "nbias_comparator: channel $channel: stubs of $top_net and $bottom_net cross at x = $top_x"
                incr faults
            }
        }
    }
}
if {$faults > 0} { error "nbias_comparator: $faults routing faults" }

# Draw the tracks
puts "nbias_comparator: drawing the tracks"
set labelled {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    foreach net $channel_nets($channel) y $track_y($channel) {
        lassign $span($channel,$net) start end
        rect metal3 $start [expr {$y - 0.17}] $end [expr {$y + 0.17}]
        if {$net in $ports && $net ni $labelled} {
            box [internal $start] [internal [expr {$y - 0.17}]] [internal [expr {$start + 0.6}]] [internal [expr {$y + 0.17}]]
            label $net c metal3
            port make
            lappend labelled $net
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
