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

# Devices in row order: name, kit device, W, L, left diffusion, gate, right diffusion, body
# Each device sits in its own guard ring. The input pair is split into halves
# in the order dummy A B B A dummy, and every other device of one half of the
# StrongARM has its mirror image about the centre line between Minn1 and
# Minn2. Halves of one schematic device end in a digit and merge in LVS.
set devices {
    Mclock      pfet_01v8     1    0.15  tail       reset    VDD        VDD
    Mstop       pfet_01v8     1    0.15  cs         decided  tail       VDD
    Mresetp     pfet_01v8     0.84 0.15  reset      cmp_clk  VDD        VDD
    Mresetn     nfet_01v8     0.42 0.15  reset      cmp_clk  VSS        VSS
    Mdecidedpa  pfet_01v8     0.42 0.15  decided    oab      VDD        VDD
    Mdecidedna  nfet_01v8     0.42 0.15  decided    oab      decidedmid VSS
    Mbufpa      pfet_01v8_hvt 0.84 0.15  oab        oa       VDD        VDD
    Mbufna      nfet_01v8     0.42 0.15  oab        oa       VSS        VSS
    Mresetoa    nfet_01v8     0.42 0.15  oa         reset    VSS        VSS
    Mresetxa    nfet_01v8     1    0.5   xa         reset    VSS        VSS
    Mlatchna    nfet_01v8     2    0.5   oa         ob       VSS        VSS
    Mlatchpa    pfet_01v8     4    0.15  oa         ob       xa         cs
    Mdummya     pfet_01v8_hvt 2    2     cs         cs       cs         cs
    Minp1       pfet_01v8_hvt 2    2     xa         inp      cs         cs
    Minn1       pfet_01v8_hvt 2    2     xb         inn      cs         cs
    Minn2       pfet_01v8_hvt 2    2     cs         inn      xb         cs
    Minp2       pfet_01v8_hvt 2    2     cs         inp      xa         cs
    Mdummyb     pfet_01v8_hvt 2    2     cs         cs       cs         cs
    Mlatchpb    pfet_01v8     4    0.15  xb         oa       ob         cs
    Mlatchnb    nfet_01v8     2    0.5   VSS        oa       ob         VSS
    Mresetxb    nfet_01v8     1    0.5   VSS        reset    xb         VSS
    Mresetob    nfet_01v8     0.42 0.15  VSS        reset    ob         VSS
    Mbufnb      nfet_01v8     0.42 0.15  VSS        ob       obb        VSS
    Mbufpb      pfet_01v8_hvt 0.84 0.15  VDD        ob       obb        VDD
    Mdecidednb  nfet_01v8     0.42 0.15  VSS        obb      decidedmid VSS
    Mdecidedpb  pfet_01v8     0.42 0.15  VDD        obb      decided    VDD
    Msetgo      pfet_01v8_hvt 1    0.15  state      obb      VDD        VDD
    Mcleargo    pfet_01v8_hvt 1    0.15  stateb     oab      VDD        VDD
    Mkeeppa     pfet_01v8_hvt 0.42 0.15  state      stateb   VDD        VDD
    Mkeepna     nfet_01v8     0.42 2     state      stateb   VSS        VSS
    Mkeeppb     pfet_01v8_hvt 0.42 0.15  stateb     state    VDD        VDD
    Mkeepnb     nfet_01v8     0.42 2     stateb     state    VSS        VSS
    Mgop        pfet_01v8     0.84 0.15  go         stateb   VDD        VDD
    Mgon        nfet_01v8     0.42 0.15  go         stateb   VSS        VSS
}

# Tracks of each channel, nearest the row first
# Source, drain and body drop on metal2 to metal3 tracks below the row, gates
# rise to tracks above it, and metal4 joins a net's two tracks.
# The two nets of a pair run side by side between VSS shields, and the tracks
# of the core's pairs span their own mirror images, so both nets see the same
# neighbours and cross the same stubs, and the coupling adds no offset.
# A track between the row and those pairs spans the whole core if it reaches it.
set upper_nets {decided reset cmp_clk cs shield1 inp inn shield2 ob oa shield3 oab obb state stateb}
set lower_nets {VSS VDD cs shield5 xa xb shield6 oa ob shield7 oab obb state stateb tail reset decided decidedmid go}

# Geometry of the kit generator's nf=1 devices, from the device centre
# The contact stripes of source and drain sit at L/2 + 0.145 either side, the
# gate contact W/2 + 0.16 (NMOS) or W/2 + 0.205 (PMOS) above the channel, and
# the guard ring's outer edge L/2 + 0.8 and W/2 + 0.87 or W/2 + 0.915 out.
set gap 1.4
set pitch 0.7
set row_top 3.6
set upper_first [expr {$row_top + 0.8}]
set lower_first [expr {-$row_top - 0.8}]

foreach net $upper_nets {
    set upper_y($net) [expr {$upper_first + $pitch * [lsearch $upper_nets $net]}]
}
foreach net $lower_nets {
    set lower_y($net) [expr {$lower_first - $pitch * [lsearch $lower_nets $net]}]
}
set shields {}
foreach net [lsearch -all -inline -glob $upper_nets shield*] {
    lappend shields $upper_y($net)
}
foreach net [lsearch -all -inline -glob $lower_nets shield*] {
    lappend shields $lower_y($net)
}
set upper_nets [lsearch -all -inline -not -glob $upper_nets shield*]
set lower_nets [lsearch -all -inline -not -glob $lower_nets shield*]

# Place the devices
# The guard rings of neighbours of one kind and one body abut, so their wells
# and taps merge. Others are spaced for the well rules.
puts "nbias_comparator: placing [expr {[llength $devices] / 8}] devices"
set x 0.0
set previous 0.0
set previous_kind ""
set names {}
foreach {name device width length left gate right body} $devices {
    set half [expr {$length / 2.0 + 1.0}]
    set kind "[string index $device 0]$body"
    set space [expr {$kind eq $previous_kind ? -0.4 : $gap}]
    set x [expr {$x + $previous + $space + $half}]
    set previous $half
    set previous_kind $kind
    set centre($name) $x
    lappend names $name

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name w $width l $length nf 1 \
        guard 1 full_metal 1
    select cell $name
    set bounds [box values]
    set middle_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set middle_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move e [expr {[internal $x] - $middle_x}]
    move n [expr {0 - $middle_y}]
    select clear
}
set row_end [expr {$x + $previous + $gap}]
set axis [expr {($centre(Minn1) + $centre(Minn2)) / 2}]
set core_start [expr {$centre(Mdecidedpa) - 1.2}]
set core_end [expr {$centre(Mdecidedpb) + 1.2}]

# Mirror an x position about the centre line
proc mirror {x} {
    global axis
    return [expr {2 * $axis - $x}]
}

# Flatten the devices into the block
# Wires then merge with the generated metal, so Magic checks them as one shape.
flatten nbias_comparator
load nbias_comparator

# Record where each net meets each channel
foreach net [concat $upper_nets $lower_nets] {
    set upper_taps($net) {}
    set lower_taps($net) {}
}

# Drop a metal2 stub from a point to its lower track
proc drop {net xc ytop} {
    global lower_y lower_taps
    set ytrack $lower_y($net)
    rect metal2 [expr {$xc - 0.13}] [expr {$ytrack - 0.2}] [expr {$xc + 0.13}] $ytop
    rect metal2 [expr {$xc - 0.15}] [expr {$ytrack - 0.2}] [expr {$xc + 0.15}] [expr {$ytrack + 0.2}]
    cut via2 [expr {$xc - 0.14}] [expr {$ytrack - 0.14}] [expr {$xc + 0.14}] [expr {$ytrack + 0.14}]
    lappend lower_taps($net) $xc
}

# Raise a metal2 stub from a point to its upper track
proc raise {net xc ybottom} {
    global upper_y upper_taps
    set ytrack $upper_y($net)
    rect metal2 [expr {$xc - 0.13}] $ybottom [expr {$xc + 0.13}] [expr {$ytrack + 0.2}]
    rect metal2 [expr {$xc - 0.15}] [expr {$ytrack - 0.2}] [expr {$xc + 0.15}] [expr {$ytrack + 0.2}]
    cut via2 [expr {$xc - 0.14}] [expr {$ytrack - 0.14}] [expr {$xc + 0.14}] [expr {$ytrack + 0.14}]
    lappend upper_taps($net) $xc
}

# Connect every terminal to its channel
puts "nbias_comparator: wiring terminals"
foreach {name device width length left gate right body} $devices {
    set xc $centre($name)
    set stripe [expr {$length / 2.0 + 0.145}]
    if {[string match p* $device]} {
        set gate_gap 0.205
        set ring_y [expr {$width / 2.0 + 0.915}]
    } else {
        set gate_gap 0.16
        set ring_y [expr {$width / 2.0 + 0.87}]
    }

    # Source and drain stripes
    foreach {side net} [list -1 $left 1 $right] {
        set xs [expr {$xc + $side * $stripe}]
        rect metal1 [expr {$xs - 0.13}] -0.16 [expr {$xs + 0.13}] 0.16
        cut via1 [expr {$xs - 0.13}] -0.13 [expr {$xs + 0.13}] 0.13
        drop $net $xs 0.16
    }

    # Gate contact above the channel
    set pad [expr {$width / 2.0 + $gate_gap}]
    rect metal1 [expr {$xc - 0.16}] $pad [expr {$xc + 0.16}] [expr {$pad + 0.26}]
    cut via1 [expr {$xc - 0.13}] $pad [expr {$xc + 0.13}] [expr {$pad + 0.26}]
    raise $gate $xc [expr {$pad - 0.03}]

    # Fill out the unused gate contact below the channel to the metal1 minimum area
    rect metal1 [expr {$xc - 0.16}] [expr {-$pad - 0.26}] [expr {$xc + 0.16}] [expr {-$pad}]

    # Body through the outer lower corner of the guard ring
    set outward [expr {$xc < $axis ? -1 : 1}]
    set xb [expr {$xc + $outward * ($length / 2.0 + 0.715)}]
    set yb [expr {-$ring_y + 0.085}]
    cut mcon [expr {$xb - 0.085}] [expr {$yb - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
    rect metal1 [expr {$xb - 0.16}] [expr {$yb - 0.16}] [expr {$xb + 0.16}] [expr {$yb + 0.16}]
    cut via1 [expr {$xb - 0.13}] [expr {$yb - 0.13}] [expr {$xb + 0.13}] [expr {$yb + 0.13}]
    drop $body $xb [expr {$yb + 0.16}]
}

# Join the two tracks of a net with metal4 in the gap after a device
# The joins of a pair's two nets sit in mirror-image gaps.
set joins {
    reset Mresetp 0 decided Mstop 0 oab Mdecidedna 0 oa Mbufna 0
    ob Mresetob 0 obb Mbufpb 0 cs Mlatchpa 0 cs Mdummyb 0
    state Mcleargo 0 stateb Mkeepnb 0
}
puts "nbias_comparator: joining the channels"
foreach {net after offset} $joins {
    set index [lsearch $names $after]
    set next [lindex $names [expr {$index + 1}]]
    set xj [expr {round((($centre($after) + $centre($next)) / 2 + $offset) / 0.01) * 0.01}]
    rect metal4 [expr {$xj - 0.17}] [expr {$lower_y($net) - 0.17}] [expr {$xj + 0.17}] [expr {$upper_y($net) + 0.17}]
    cut via3 [expr {$xj - 0.16}] [expr {$lower_y($net) - 0.16}] [expr {$xj + 0.16}] [expr {$lower_y($net) + 0.16}]
    cut via3 [expr {$xj - 0.16}] [expr {$upper_y($net) - 0.16}] [expr {$xj + 0.16}] [expr {$upper_y($net) + 0.16}]
    lappend upper_taps($net) $xj
    lappend lower_taps($net) $xj
}

# Lengthen the xa track at both ends to balance its load against xb
# The outer fingers of the common centroid carry xa and the inner ones xb, so
# their wiring differs by a fraction of a femtofarad, and the comparator moves
# by about 9 mV a femtofarad of imbalance on xa and xb (extracted, tt).
set trim(xa) 0.4

# Draw the metal3 tracks
puts "nbias_comparator: drawing the tracks"
set ports {VDD VSS cmp_clk inp inn go}
foreach {channel nets} [list upper $upper_nets lower $lower_nets] {
    foreach net $nets {
        if {$channel eq "upper"} {
            set taps $upper_taps($net)
            set y $upper_y($net)
        } else {
            set taps $lower_taps($net)
            set y $lower_y($net)
        }
        if {[llength $taps] == 0} {
            error "net $net has no terminal in the $channel channel"
        }
        set start [expr {[tcl::mathfunc::min {*}$taps] - 0.3}]
        set end [expr {[tcl::mathfunc::max {*}$taps] + 0.3}]

        if {$net in {inp inn xa xb oa ob}} {
            set first $start
            set start [expr {min($start, [mirror $end])}]
            set end [expr {max($end, [mirror $first])}]
        } elseif {$net in {decided reset cmp_clk cs VDD VSS} && $start < $core_end && $end > $core_start} {
            set start [expr {min($start, $core_start)}]
            set end [expr {max($end, $core_end)}]
        }
        if {$channel eq "lower" && [info exists trim($net)]} {
            set start [expr {$start - $trim($net)}]
            set end [expr {$end + $trim($net)}]
        }
        rect metal3 $start [expr {$y - 0.17}] $end [expr {$y + 0.17}]
        if {$net in $ports} {
            box [internal $start] [internal [expr {$y - 0.17}]] [internal [expr {$start + 0.6}]] [internal [expr {$y + 0.17}]]
            label $net c metal3
            port make
        }
    }
}

# Tie the shields to VSS through metal4 in the two mirrored gaps beside the core
puts "nbias_comparator: drawing the shields"
set spines [list [expr {round(($centre(Mresetn) + $centre(Mdecidedpa)) / 0.02) * 0.01}]]
lappend spines [mirror [lindex $spines 0]]
set shield_start [expr {[lindex $spines 0] - 0.3}]
set shield_end [expr {[lindex $spines 1] + 0.3}]
foreach y $shields {
    rect metal3 $shield_start [expr {$y - 0.17}] $shield_end [expr {$y + 0.17}]
}
foreach xs $spines {
    set top [tcl::mathfunc::max {*}$shields]
    set bottom [tcl::mathfunc::min {*}$shields]
    rect metal4 [expr {$xs - 0.17}] [expr {$bottom - 0.17}] [expr {$xs + 0.17}] [expr {$top + 0.17}]
    foreach y [concat $shields $lower_y(VSS)] {
        cut via3 [expr {$xs - 0.16}] [expr {$y - 0.16}] [expr {$xs + 0.16}] [expr {$y + 0.16}]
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
