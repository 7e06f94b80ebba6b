# =============================================================================
# cdta.tcl : drawn cdta cell, placed and wired for Magic
# =============================================================================
# Run from the project root:
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdta.tcl
# Writes build/layout/cdta.mag (with its device cells) and cdta.gds.

# -----------------------------------------------------------------------------
# Sizes in um, as in xschem/cdta.sch
# -----------------------------------------------------------------------------

set TAIL_W      1;     set TAIL_L      8
set SINK_W      1;     set SINK_L      20
set FOLLOW_W    8;     set FOLLOW_L    20
set SPLIT_W     5.5;   set SPLIT_L     20
set PAIR_W      7.5;   set PAIR_L      0.5;   # four fingers of the W 30 pair device
set CASCODE_W   2;     set CASCODE_L   0.5
set MIRROR_W    2;     set MIRROR_L    1
set PMIRROR_W   0.42;  set PMIRROR_L   1
set PCASCODE_W  2;     set PCASCODE_L  0.5
set DRIVE_W     2.8;   set DRIVE_L     0.5;   # two fingers of the W 5.6 MOS degeneration
set SOURCE_L    320;   set SOURCE_NX   11
set INVERT_L    40;    set INVERT_NX   3
set LEAD_W      7;     set LEAD_L      7
set UNIT_W      1.5;   set UNIT_L      20
set SHUNT_W     3;     set SHUNT_L     4;     # two fingers of W 6
set FOLLOWIN_W  4;     set FOLLOWIN_L  1
set OUTCAS_W    5;     set OUTCAS_L    1;     # four fingers of W 20
set SHIFT_W     5;     set SHIFT_L     1;     # two fingers of W 10
set INVN_W      1;     set INVN_L      1;     # two fingers of W 2
set DIODE_W     1;     set DIODE_L     20
set FILTER_W    1;     set FILTER_L    20
set GATECAP_W   20;    set GATECAP_L   20
set SWITCH_W    1;     set SWITCH_L    0.15
set GROUP_W     0.5;   set GROUP_L     2
set INVERTER_NW 0.5
set VCP_W       0.42;  set VCP_L       2
set VCN_W       0.5;   set VCN_L       16

# -----------------------------------------------------------------------------
# Drawing rules and helpers, in internal units of 5 nm
# -----------------------------------------------------------------------------

snap internal

set TRACK_PITCH  140
set TRACK_WIDTH   80
set SPINE_PITCH  160
set SPINE_WIDTH   80
set STUB_WIDTH    40
set DEVICE_GAP   160
set MOS_GAP       90
set MIM_GAP      300
set TAP_MARGIN   160
set TAP_HEIGHT   100
set SEGMENT_GAP  400
set POCKET_GAP   240
set DNW_MARGIN   220
set SIGNALS      {p n z xa xb}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect metal2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    rect via1   [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-28}] [expr {$y-37}] [expr {$x+28}] [expr {$y+37}]
    rect metal3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect via2   [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect metal4 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    rect via3   [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
}

# Tap strip of one well or substrate segment
proc tap {kind x1 x2 y} {
    global TAP_HEIGHT
    if {$kind eq "n"} { set diff nsd; set contact nsc } else { set diff psd; set contact psc }
    rect $diff    $x1 $y $x2 [expr {$y + $TAP_HEIGHT}]
    rect $contact [expr {$x1 + 24}] [expr {$y + 33}] [expr {$x2 - 24}] [expr {$y + 67}]
    rect locali   [expr {$x1 + 8}]  [expr {$y + 17}] [expr {$x2 - 8}]  [expr {$y + 83}]
    rect mcon     [expr {$x1 + 40}] [expr {$y + 33}] [expr {$x2 - 40}] [expr {$y + 67}]
    rect metal1   [expr {$x1 + 20}] [expr {$y + 20}] [expr {$x2 - 20}] [expr {$y + 80}]
}

# -----------------------------------------------------------------------------
# Device masters from the kit's generators
# -----------------------------------------------------------------------------
# The generated cell is read back from its .mag file to find its terminals,
# so no generator geometry is assumed. A transistor has its drain and source
# strips wired up (drain first, alternating) and its gate contacts, joined by
# a metal1 bar, wired down. A resistor has its lower contact wired down and its
# upper contact wired up. Terminal positions are kept relative to the anchor,
# the centre line of the bar that the downward via hangs from.

proc read_mag {name} {
    set handle [open $name.mag]
    set section ""
    set shapes {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$section ne "checkpaint"} { lappend shapes [list $section $x1 $y1 $x2 $y2] }
        }
    }
    close $handle
    return $shapes
}

proc master {name device args} {
    global MASTER
    set rotate 0
    if {[dict exists $args rotate]} {
        set rotate [dict get $args rotate]
        set args [dict remove $args rotate]
    }
    set raw [expr {$rotate ? "${name}_raw" : $name}]
    load $raw -force
    set params [dict merge [sky130::${device}_defaults] [list guard 0 topc 0 botc 1] $args]
    sky130::${device}_draw $params
    property gencell $device
    property library sky130
    property parameters $params
    save $raw
    set shapes [read_mag $raw]

    # A rotated master turns the device a quarter turn, so that a long
    # channel stands upright with its gate contact at the side.
    if {$rotate} {
        load $name -force
        select top cell
        box values 0 0 0 0
        getcell $raw 270
        identify raw
        save $name
        set handle [open $name.mag]
        set text [read $handle]
        close $handle
        regexp {transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> a b c d e f
        # a cell with no paint of its own is written in lambda, not internal units
        if {![regexp {magscale 1 2} $text]} { set c [expr {2 * $c}]; set f [expr {2 * $f}] }
        set turned {}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            set u1 [expr {$a * $x1 + $b * $y1 + $c}]; set v1 [expr {$d * $x1 + $e * $y1 + $f}]
            set u2 [expr {$a * $x2 + $b * $y2 + $c}]; set v2 [expr {$d * $x2 + $e * $y2 + $f}]
            lappend turned [list $layer [expr {min($u1,$u2)}] [expr {min($v1,$v2)}] \
                [expr {max($u1,$u2)}] [expr {max($v1,$v2)}]]
        }
        set shapes $turned
    }

    set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
    set strips {}; set gates {}; set contacts {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        set xmin [expr {min($xmin,$x1)}]; set ymin [expr {min($ymin,$y1)}]
        set xmax [expr {max($xmax,$x2)}]; set ymax [expr {max($ymax,$y2)}]
        switch -- $layer {
            ndiffc - pdiffc { lappend strips [list $x1 $y1 $x2 $y2] }
            polycont        { lappend gates [list $x1 $y1 $x2 $y2] }
            xpolycontact    { lappend contacts [list $x1 $y1 $x2 $y2] }
        }
    }
    set up {}; set down {}
    set mim {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq "mimcapcontact"} { set mim [lrange $shape 1 end] }
    }
    if {[llength $mim]} {
        # MIM capacitor: top plate is terminal 0, bottom plate (brought up to
        # metal4 at the right edge) terminal 1, both wired up on metal4
        set anchor [expr {$ymin + 110}]
        set bar {}
        set plate4 {}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer eq "metal4" && $x1 > [lindex $mim 2]} { lappend plate4 $x1 $x2 $y2 }
        }
        lappend up [list [expr {([lindex $mim 0] + [lindex $mim 2]) / 2}] [expr {[lindex $mim 3] - 40 - $anchor}] 0 m4]
        set bx [expr {(min([lindex $plate4 0],[lindex $plate4 3]) + max([lindex $plate4 1],[lindex $plate4 4])) / 2}]
        lappend up [list $bx [expr {$ymax - 60 - $anchor}] 1 m4]
        set MASTER($name,mim) [list $xmin $xmax]
    } elseif {[llength $contacts]} {
        # resistor: lower contact is terminal 0, upper contact terminal 1
        set contacts [lsort -integer -index 1 $contacts]
        lassign [lindex $contacts 0] x1 y1 x2 y2
        set anchor [expr {$y1 + 23}]
        set down [list [list [expr {($x1 + $x2) / 2}] 0]]
        set bar [list $x1 $x2]
        lassign [lindex $contacts end] u1 v1 u2 v2
        set up [list [list [expr {($u1 + $u2) / 2}] [expr {$v2 - $anchor - 32}] 1]]
        foreach contact $contacts {
            lassign $contact c1 d1 c2 d2
            box values [expr {$c1 + 9}] [expr {$d1 + 9}] [expr {$c2 - 9}] [expr {$d2 - 9}]
            paint mcon
            box values [expr {$c1 - 3}] [expr {$d1}] [expr {$c2 + 3}] [expr {$d2}]
            paint metal1
        }
        file delete $name.mag
        save $name
    } elseif {$rotate} {
        # lower strip wired down, upper strip and gate contact up
        set strips [lsort -integer -index 1 $strips]
        lassign [lindex $strips 0] x1 y1 x2 y2
        set anchor [expr {($y1 + $y2) / 2}]
        set down [list [list [expr {($x1 + $x2) / 2}] 2]]
        set bar [list $x1 $x2]
        lassign [lindex $strips end] u1 v1 u2 v2
        lappend up [list [expr {($u1 + $u2) / 2}] [expr {$v2 - $anchor - 32}] 0]
        lassign [lindex $gates 0] g1 h1 g2 h2
        lappend up [list [expr {($g1 + $g2) / 2}] [expr {$h2 + 6 - $anchor - 32}] 1]
    } else {
        set gates [lsort -integer -index 0 $gates]
        set first [lindex $gates 0]
        set anchor [expr {([lindex $first 1] + [lindex $first 3]) / 2}]
        set down [list [list [expr {([lindex $first 0] + [lindex $first 2]) / 2}] 1]]
        set bar [list [expr {[lindex $first 0] - 12}] [expr {[lindex [lindex $gates end] 2] + 12}]]
        set k 0
        foreach strip [lsort -integer -index 0 $strips] {
            lassign $strip x1 y1 x2 y2
            lappend up [list [expr {($x1 + $x2) / 2}] [expr {$y2 - $anchor - 32}] \
                [expr {$k % 2 ? 2 : 0}]]
            incr k
        }
    }
    set MASTER($name,kind) [expr {[llength $mim] ? "mim" : [llength $contacts] ? "res" : "mos"}]
    set MASTER($name,up)   $up
    set MASTER($name,down) $down
    set MASTER($name,bar)  $bar
    set MASTER($name,bbox) [list $xmin [expr {$ymin - $anchor}] $xmax [expr {$ymax - $anchor}]]
    set MASTER($name,anchor) $anchor
}

# Segment length of a snaked res_high_po of nx segments and total length
# total, fitted to Magic's extracted length (which counts the bends) over 3
# to 21 segments.
proc snake_length {total nx} {
    return [expr {round(200.0 * ($total + 4.29 - 0.13 * $nx) / $nx) / 200.0}]
}

# Fingers in the order given by a pattern such as "d A B B A d", each letter
# standing for {name master nets...} in the legend; instances are named after
# the legend's names with a running finger number.
proc fingers {pattern legend} {
    set items {}
    foreach letter $pattern {
        set entry [dict get $legend $letter]
        set name [lindex $entry 0]
        if {![info exists count($name)]} { set count($name) 0 }
        incr count($name)
        lappend items [concat [list ${name}_$count($name)] [lrange $entry 1 end]]
    }
    return $items
}

# -----------------------------------------------------------------------------
# Row placement
# -----------------------------------------------------------------------------
# A row is {kind segment ...}: kind p holds NMOS and resistors on the
# substrate, kind n puts each segment in its own n-well, and kind i puts each
# segment in its own p-well, isolated by one deep n-well under the row whose
# n-well ring and partitions are tied to vdd. A segment is {body item ...},
# where a body written n:NET or p:NET overrides the row's kind, and an item
# is {instance master net ...}, the nets in the master's terminal order
# (drain gate source, the two ends of a resistor, or a MIM's top and bottom
# plates). An entry {@ X} moves the next segment or item to X um at least.

proc plan_row {index row} {
    global MASTER ROW DEVICE_GAP MOS_GAP MIM_GAP TAP_MARGIN SEGMENT_GAP POCKET_GAP DNW_MARGIN
    set kind [lindex $row 0]
    set x [expr {$kind eq "i" ? $DNW_MARGIN + $POCKET_GAP : 0}]
    set up {}
    set down {}
    set places {}
    set wells {}
    set depth 110
    set rise 0
    set nwell [expr {$kind eq "n"}]
    foreach segment [lrange $row 1 end] {
        if {[lindex $segment 0] eq "@"} {
            set x [expr {max($x, round(200 * [lindex $segment 1]))}]
            continue
        }
        set body [lindex $segment 0]
        set segkind $kind
        regexp {^([np]):(.*)$} $body -> segkind body
        if {$segkind eq "n"} { set nwell 1 }
        set left $x
        set x [expr {$x + $TAP_MARGIN}]
        set previous ""
        lappend up [list [expr {$left + 60}] $body tap]
        lappend down [list [expr {$left + 60}] $body tap]
        foreach item [lrange $segment 1 end] {
            if {[lindex $item 0] eq "@"} {
                set x [expr {max($x, round(200 * [lindex $item 1]))}]
                set previous ""
                continue
            }
            set instance [lindex $item 0]
            set name [lindex $item 1]
            set nets [lrange $item 2 end]
            lassign $MASTER($name,bbox) bx1 by1 bx2 by2
            # a MIM plate keeps 1.34 um from unrelated metal3, a resistor 0.5 um from diffusion
            set kinds [list $MASTER($name,kind) $previous]
            set gap [expr {"mim" in $kinds ? $MIM_GAP : $kinds eq {mos mos} ? $MOS_GAP : $DEVICE_GAP}]
            if {$previous ne ""} { set x [expr {$x - $DEVICE_GAP + $gap}] }
            set previous $MASTER($name,kind)
            set origin [expr {$x - $bx1}]
            lappend places [list $instance $name $origin]
            foreach terminal $MASTER($name,up) {
                lassign $terminal tx ty role layer
                lappend up [list [expr {$origin + $tx}] [lindex $nets $role] $ty $layer]
            }
            if {[info exists MASTER($name,mim)]} {
                set ROW($index,mim) 1
                lassign $MASTER($name,mim) m1 m2
                lappend ROW(keepout) [list [expr {$origin + $m1 - 140}] [expr {$origin + $m2 + 140}]]
            }
            foreach terminal $MASTER($name,down) {
                lassign $terminal tx role
                lappend down [list [expr {$origin + $tx}] [lindex $nets $role] pin]
            }
            set depth [expr {max($depth, -$by1)}]
            set rise  [expr {max($rise, $by2)}]
            set x [expr {$x + $bx2 - $bx1 + $DEVICE_GAP}]
        }
        set x [expr {$x - $DEVICE_GAP + $TAP_MARGIN}]
        lappend wells [list $left $x $body $segkind]
        set x [expr {$x + ($kind eq "i" ? 2 * $POCKET_GAP + 100 : $SEGMENT_GAP)}]
    }
    set width [expr {$x - ($kind eq "i" ? 2 * $POCKET_GAP + 100 : $SEGMENT_GAP)}]
    if {$kind eq "i"} {
        # n-well ring tap at the right end, inside the deep n-well margin
        lappend up [list [expr {$width + $POCKET_GAP + 60}] vdd ring]
        set width [expr {$width + $POCKET_GAP + $DNW_MARGIN}]
    }
    set ROW($index,kind)   $kind
    set ROW($index,nwell)  $nwell
    set ROW($index,places) $places
    set ROW($index,up)     $up
    set ROW($index,down)   $down
    set ROW($index,wells)  $wells
    set ROW($index,width)  $width
    set ROW($index,depth)  $depth

    # A row under 12 um keeps all its diffusion within 15 um of the upper
    # taps (latch-up rules LU.2, LU.3), so it needs no lower taps.
    set ROW($index,short) [expr {$depth + $rise < 2400}]
    if {$ROW($index,short)} { set ROW($index,down) [lsearch -all -inline -not -index 2 $down tap] }
}

# Tracks of a channel. Nets wired up from the row below take the lower
# tracks and nets wired down from the row above the upper ones, so that no
# upward stub meets a downward one; a net wired both ways has a track in each
# half, joined by its spine. Nets whose spans do not overlap share a track,
# taken from the left.
proc channel_tracks {below above} {
    global SPINE SIGNALS
    set lines {}
    foreach {direction stubs} [list up $below down $above] {
        set nets {}
        foreach stub $stubs { if {[lindex $stub 1] ni $nets} { lappend nets [lindex $stub 1] } }
        set spans {}
        foreach net $nets {
            set xs {}
            foreach stub $stubs { if {[lindex $stub 1] eq $net} { lappend xs [lindex $stub 0] } }
            if {[info exists SPINE($net)]} { lappend xs $SPINE($net) }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 40, $x1 + 200)}]
            lappend spans [list $net $x1 $x2]
        }
        set ends {}
        set members {}
        foreach span [lsort -integer -index 1 $spans] {
            lassign $span net x1 x2
            if {$net in $SIGNALS} continue
            set placed 0
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {$x1 > [lindex $ends $k] + 100} {
                    lset ends $k $x2
                    lset members $k end+1 [list $net $x1 $x2 $direction]
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                lappend ends $x2
                lappend members [list [list $net $x1 $x2 $direction]]
            }
        }

        # a signal net takes a track of its own between two empty ones
        foreach span $spans {
            lassign $span net x1 x2
            if {$net ni $SIGNALS} continue
            lappend members {} [list [list $net $x1 $x2 $direction]] {}
        }
        set lines [concat $lines $members]
    }
    return $lines
}

# -----------------------------------------------------------------------------
# Whole cell
# -----------------------------------------------------------------------------

proc draw_cell {cell rows ports} {
    global MASTER ROW SPINE TRACK_PITCH TRACK_WIDTH SPINE_PITCH SPINE_WIDTH STUB_WIDTH SIGNALS
    global TAP_HEIGHT POCKET_GAP DNW_MARGIN

    set count [llength $rows]
    set ROW(keepout) {}
    for {set r 0} {$r < $count} {incr r} {
        plan_row $r [lindex $rows $r]
    }
    set ROW(-1,up) {}
    set ROW(-1,kind) none
    set ROW(-1,nwell) 0
    set ROW($count,down) {}
    set width 0
    for {set r 0} {$r < $count} {incr r} { set width [expr {max($width, $ROW($r,width))}] }

    # Spines: every port, and every net on more than one track
    set seen {}
    for {set c 0} {$c <= $count} {incr c} {
        foreach stubs [list $ROW([expr {$c - 1}],up) $ROW($c,down)] {
            set nets {}
            foreach stub $stubs { if {[lindex $stub 1] ni $nets} { lappend nets [lindex $stub 1] } }
            set seen [concat $seen $nets]
        }
    }
    set spines $ports
    foreach net [lsort -unique $seen] {
        if {$net ni $spines && [llength [lsearch -all $seen $net]] > 1} { lappend spines $net }
    }

    # Ports get spines in their order at the right edge, signal ports 3 um
    # from their neighbours to keep coupling low; any other net gets the free
    # slot nearest the middle of its stubs, clear of MIM plates.
    array unset SPINE
    set xs [expr {$width + 400}]
    foreach net $ports {
        set quiet [expr {$net ni $SIGNALS}]
        set xs [expr {$xs + ($quiet ? 0 : 600 - $SPINE_PITCH)}]
        set SPINE($net) $xs
        set xs [expr {$xs + ($quiet ? $SPINE_PITCH : 600)}]
    }
    set cellwidth [expr {$xs + 200}]
    set slots [expr {$width / $SPINE_PITCH}]
    set taken {}
    foreach range $ROW(keepout) {
        lassign $range k1 k2
        for {set k [expr {$k1 / $SPINE_PITCH}]} {$k <= $k2 / $SPINE_PITCH + 1} {incr k} { lappend taken $k }
    }
    foreach net $spines {
        if {$net in $ports} continue
        set xlist {}
        for {set c 0} {$c <= $count} {incr c} {
            foreach stub [concat $ROW([expr {$c - 1}],up) $ROW($c,down)] {
                if {[lindex $stub 1] eq $net} { lappend xlist [lindex $stub 0] }
            }
        }
        set xlist [lsort -integer $xlist]
        set want [expr {[lindex $xlist [expr {[llength $xlist] / 2}]] / $SPINE_PITCH}]
        for {set d 0} {$d < 2 * $slots} {incr d} {
            set k [expr {$want + ($d % 2 ? -($d + 1) / 2 : $d / 2)}]
            if {$k >= 1 && $k < $slots && $k ni $taken} break
        }
        if {$d == 2 * $slots} { error "no spine slot left for $net" }
        lappend taken $k
        set SPINE($net) [expr {$k * $SPINE_PITCH}]
    }

    load $cell -force
    select top cell
    box values 0 0 0 0

    # Channel 0, then each row with the channel above it
    set y 100
    for {set c 0} {$c <= $count} {incr c} {
        set below [expr {$c - 1}]
        set lines [channel_tracks $ROW($below,up) $ROW($c,down)]
        set yt [expr {$y + $TRACK_WIDTH / 2}]
        set CHANNEL($c) {}
        foreach line $lines {
            foreach span $line { lappend CHANNEL($c) [concat $span $yt] }
            set yt [expr {$yt + $TRACK_PITCH}]
        }
        set y [expr {$yt - $TRACK_PITCH + $TRACK_WIDTH / 2 + 120}]
        if {$c == $count} break

        # A deep n-well keeps 4.5 um from any other n-well
        set kind $ROW($c,kind)
        if {($kind eq "i" && $ROW($below,nwell)) || ($ROW($c,nwell) && $ROW($below,kind) eq "i")} {
            set y [expr {$y + 900}]
        }
        if {$kind eq "i"} { set y [expr {$y + $DNW_MARGIN + $POCKET_GAP}] }

        # A MIM plate keeps 1.34 um from unrelated metal3
        set mimgap [expr {[info exists ROW($c,mim)] ? 300 : 0}]
        set y [expr {$y + $mimgap}]

        # Devices hang from the anchor line, just above the downward vias,
        # with a tap strip above them and, in a tall row, another below
        if {$ROW($c,short)} {
            set bottomtap ""
            set bottom [expr {$y + 20}]
            set anchor [expr {$y + 60 + $ROW($c,depth)}]
        } else {
            set bottomtap [expr {$y + 60}]
            set bottom [expr {$bottomtap - 40}]
            set anchor [expr {$bottomtap + $TAP_HEIGHT + 120 + $ROW($c,depth)}]
        }
        set ROW($c,anchor) $anchor
        set ROW($c,bottomtap) $bottomtap
        set top $anchor
        foreach place $ROW($c,places) {
            lassign $place instance name origin
            set oy [expr {$anchor - $MASTER($name,anchor)}]
            box values $origin $oy $origin $oy
            getcell $name child 0 0
            identify $instance
            lassign $MASTER($name,bbox) bx1 by1 bx2 by2
            set top [expr {max($top, $anchor + $by2)}]
            if {[llength $MASTER($name,bar)]} {
                lassign $MASTER($name,bar) b1 b2
                rect metal1 [expr {$origin + $b1}] [expr {$anchor - 23}] [expr {$origin + $b2}] [expr {$anchor + 23}]
            }
        }

        # Wells first: painting a well over a tap changes the tap's type
        set tapy [expr {$top + 120}]
        set ROW($c,tapy) $tapy
        set y [expr {$tapy + $TAP_HEIGHT + 160 + $mimgap}]
        if {$kind eq "i"} {
            set ringy [expr {$tapy + $TAP_HEIGHT + $POCKET_GAP}]
            set ROW($c,ringy) $ringy
            set dx2 $ROW($c,width)
            set dy1 [expr {$bottom - $POCKET_GAP - $DNW_MARGIN}]
            set dy2 [expr {$ringy + $TAP_HEIGHT + 40 + $DNW_MARGIN}]
            rect dnwell 0 $dy1 $dx2 $dy2
            rect nwell -80 [expr {$dy1 - 80}] [expr {$dx2 + 80}] [expr {$dy2 + 80}]
            foreach well $ROW($c,wells) {
                lassign $well x1 x2 body
                box values [expr {$x1 - $POCKET_GAP + 80}] [expr {$bottom - $POCKET_GAP + 80}] \
                           [expr {$x2 + $POCKET_GAP - 80}] [expr {$tapy + $TAP_HEIGHT + $POCKET_GAP - 80}]
                erase nwell
            }
            tap n $DNW_MARGIN [expr {$dx2 - $DNW_MARGIN / 2}] $ringy
            set y [expr {$dy2 + 80 + 200}]
        }
        foreach well $ROW($c,wells) {
            lassign $well x1 x2 body segkind
            if {$segkind eq "n"} {
                rect nwell $x1 $bottom $x2 [expr {$tapy + $TAP_HEIGHT + 40}]
                tap n [expr {$x1 + 40}] [expr {$x2 - 40}] $tapy
                if {$bottomtap ne ""} { tap n [expr {$x1 + 40}] [expr {$x2 - 40}] $bottomtap }
            } else {
                tap p [expr {$x1 + 40}] [expr {$x2 - 40}] $tapy
                if {$bottomtap ne ""} { tap p [expr {$x1 + 40}] [expr {$x2 - 40}] $bottomtap }
            }
        }
    }
    set height [expr {$y + 100}]

    # Stubs up from each row and down from the row above, then the tracks
    for {set c 0} {$c <= $count} {incr c} {
        set below [expr {$c - 1}]
        foreach track $CHANNEL($c) {
            lassign $track net x1 x2 direction yt
            foreach stub [expr {$direction eq "up" ? $ROW($below,up) : {}}] {
                lassign $stub x stubnet ytop layer
                if {$stubnet ne $net} continue
                switch $ytop {
                    tap     { set yv [expr {$ROW($below,tapy) + 50}] }
                    ring    { set yv [expr {$ROW($below,ringy) + 50}] }
                    default { set yv [expr {$ROW($below,anchor) + $ytop}] }
                }
                if {$layer eq "m4"} {
                    rect metal4 [expr {$x - 40}] $yv [expr {$x + 40}] $yt
                    via3 $x $yt
                } else {
                    via1 $x $yv
                    rect metal2 [expr {$x - $STUB_WIDTH/2}] $yv [expr {$x + $STUB_WIDTH/2}] $yt
                    via2 $x $yt
                }
            }
            if {$c < $count && $direction eq "down"} {
                foreach stub $ROW($c,down) {
                    lassign $stub x stubnet type
                    if {$stubnet ne $net} continue
                    if {$type eq "tap"} {
                        set yv [expr {$ROW($c,bottomtap) + 50}]
                    } else {
                        set anchor $ROW($c,anchor)
                        set yv [expr {$anchor - 75}]
                        rect metal1 [expr {$x - 26}] [expr {$yv - 32}] [expr {$x + 26}] $anchor
                    }
                    via1 $x $yv
                    rect metal2 [expr {$x - $STUB_WIDTH/2}] $yt [expr {$x + $STUB_WIDTH/2}] $yv
                    via2 $x $yt
                }
            }
            if {[info exists SPINE($net)]} {
                via3 $SPINE($net) $yt
                lappend SPINEY($net) $yt
            }
            rect metal3 $x1 [expr {$yt - $TRACK_WIDTH/2}] $x2 [expr {$yt + $TRACK_WIDTH/2}]
            box values $x1 [expr {$yt - $TRACK_WIDTH/2}] [expr {$x1 + 80}] [expr {$yt + $TRACK_WIDTH/2}]
            label $net center metal3
        }
    }

    # Spines run to the top edge, where the ports are labelled in order
    set index 1
    foreach net $spines {
        set xs $SPINE($net)
        if {$net in $ports} {
            set ylo [expr {$height - 200}]
            if {[info exists SPINEY($net)]} { set ylo [tcl::mathfunc::min $ylo {*}$SPINEY($net)] }
            rect metal4 [expr {$xs - $SPINE_WIDTH/2}] [expr {$ylo - 40}] [expr {$xs + $SPINE_WIDTH/2}] $height
            box values [expr {$xs - $SPINE_WIDTH/2}] [expr {$height - 80}] [expr {$xs + $SPINE_WIDTH/2}] $height
            label $net n metal4
            port make $index
            incr index
        } else {
            set ylo [tcl::mathfunc::min {*}$SPINEY($net)]
            set yhi [tcl::mathfunc::max {*}$SPINEY($net)]
            rect metal4 [expr {$xs - $SPINE_WIDTH/2}] [expr {$ylo - 40}] [expr {$xs + $SPINE_WIDTH/2}] [expr {$yhi + 40}]
        }
    }
    return [list $cellwidth $height]
}

# -----------------------------------------------------------------------------
# Device masters
# -----------------------------------------------------------------------------

set OUTDIR build/layout
file mkdir $OUTDIR
cd $OUTDIR
foreach stale [glob -nocomplain *.mag] { file delete $stale }

master tail     sky130_fd_pr__pfet_01v8      w $TAIL_W      l $TAIL_L      rotate 1
master sink     sky130_fd_pr__nfet_01v8      w $SINK_W      l $SINK_L      rotate 1
master follow   sky130_fd_pr__nfet_01v8_lvt  w $FOLLOW_W    l $FOLLOW_L    rotate 1
master split    sky130_fd_pr__nfet_01v8_lvt  w $SPLIT_W     l $SPLIT_L     rotate 1
master unit     sky130_fd_pr__nfet_01v8      w $UNIT_W      l $UNIT_L      rotate 1
master filter   sky130_fd_pr__nfet_01v8      w $FILTER_W    l $FILTER_L    rotate 1
master vdiode   sky130_fd_pr__pfet_01v8_lvt  w $DIODE_W     l $DIODE_L     rotate 1
master pair     sky130_fd_pr__pfet_01v8      w $PAIR_W      l $PAIR_L
master drive    sky130_fd_pr__pfet_01v8      w $DRIVE_W     l $DRIVE_L
master vcpdiode sky130_fd_pr__pfet_01v8_lvt  w $VCP_W       l $VCP_L
master vcndiode sky130_fd_pr__nfet_01v8_lvt  w $VCN_W       l $VCN_L       rotate 1
master cascode  sky130_fd_pr__nfet_01v8_lvt  w $CASCODE_W   l $CASCODE_L
master mirror   sky130_fd_pr__nfet_01v8_lvt  w $MIRROR_W    l $MIRROR_L
master pmirror  sky130_fd_pr__pfet_01v8_lvt  w $PMIRROR_W   l $PMIRROR_L
master pcascode sky130_fd_pr__pfet_01v8_lvt  w $PCASCODE_W  l $PCASCODE_L
master shunt    sky130_fd_pr__pfet_01v8      w $SHUNT_W     l $SHUNT_L
master followin sky130_fd_pr__pfet_01v8_lvt  w $FOLLOWIN_W  l $FOLLOWIN_L
master outcasp  sky130_fd_pr__pfet_01v8_lvt  w $OUTCAS_W    l $OUTCAS_L    nf 4
master outcasn  sky130_fd_pr__nfet_01v8_lvt  w $OUTCAS_W    l $OUTCAS_L    nf 4
master shift    sky130_fd_pr__nfet_01v8      w $SHIFT_W     l $SHIFT_L     nf 2
master invn     sky130_fd_pr__nfet_01v8_lvt  w $INVN_W      l $INVN_L
master gatecapn sky130_fd_pr__nfet_01v8      w $GATECAP_W   l $GATECAP_L
master switchn  sky130_fd_pr__nfet_01v8      w $SWITCH_W    l $SWITCH_L
master switchp  sky130_fd_pr__pfet_01v8      w $SWITCH_W    l $SWITCH_L
master groupn   sky130_fd_pr__nfet_01v8      w $GROUP_W     l $GROUP_L
master groupp   sky130_fd_pr__pfet_01v8      w $GROUP_W     l $GROUP_L
master invertn  sky130_fd_pr__nfet_01v8      w $INVERTER_NW l $SWITCH_L
master lead     sky130_fd_pr__cap_mim_m3_1   w $LEAD_W      l $LEAD_L
master source   sky130_fd_pr__res_high_po_0p35 l [snake_length $SOURCE_L $SOURCE_NX] nx $SOURCE_NX snake 1
master invert   sky130_fd_pr__res_high_po_0p35 l [snake_length $INVERT_L $INVERT_NX] nx $INVERT_NX snake 1
master sourcestrip sky130_fd_pr__res_high_po_0p35 l [snake_length $SOURCE_L $SOURCE_NX]
master invertstrip sky130_fd_pr__res_high_po_0p35 l [snake_length $INVERT_L $INVERT_NX]

# -----------------------------------------------------------------------------
# Rows, bottom first
# -----------------------------------------------------------------------------
# Slice j is drawn in its own column of every slice row, so that its local
# nets stay short; the shared bias, switch and conveyor devices follow the
# seventh column. Slice j belongs to group s1, s2 or s4, whose switched tail
# and sink lines are tg1, tg2, tg4 and ng1, ng2, ng4.

set GROUP   {0 1 2 2 4 4 4 4}
set SLICES  {1 2 3 4 5 6 7}
set COLUMN0 16
set COLUMNW 33

proc at {j} { list @ [expr {$::COLUMN0 + ($j - 1) * $::COLUMNW}] }

proc source_resistors_a {j} {
    fingers "d X N Y d" [list d [list RDA$j sourcestrip vss vss] \
        X [list RAN$j source vss rxa$j] N [list RGNA$j source vss ra$j] Y [list RBN$j source vss rxb$j]]
}

proc source_resistors_b {j} {
    fingers "d B C d" [list d [list RDB$j sourcestrip vss vss] \
        B [list RGNB$j source vss rb$j] C [list RGNC$j source vss rc$j]]
}

proc nmos_mirror {j} {
    fingers "d X B N C Y d" [list d [list DM$j mirror vss vss vss] \
        X [list MAN$j mirror ka$j da$j rxa$j] B [list MGNB$j mirror eb$j db$j rb$j] \
        N [list MGNA$j mirror ea$j da$j ra$j]  C [list MGNC$j mirror kc$j db$j rc$j] \
        Y [list MBN$j mirror kb$j da$j rxb$j]]
}

proc cascodes {j} {
    list [list MGKA$j cascode da$j vcn ea$j] [list MGKC$j cascode pd$j vcn kc$j] \
         [list MGKB$j cascode db$j vcn eb$j]
}

# The pair device and its MOS degeneration share the n-well of their source
# node; the two wells of a slice mirror each other.
proc pair {j} {
    list [concat [list sa$j] [fingers "d A A D D A A d" [list d [list DPA$j pair sa$j sa$j sa$j] \
             A [list MG1$j pair da$j fa$j sa$j] D [list MGDA$j drive ma$j fm sa$j]]]] \
         [concat [list sb$j] [fingers "d B B E E B B d" [list d [list DPB$j pair sb$j sb$j sb$j] \
             B [list MG2$j pair db$j fb$j sb$j] E [list MGDB$j drive ma$j fm sb$j]]]]
}

proc sinks {j half} {
    set g [lindex $::GROUP $j]
    fingers "A B A B B A B A" [list \
        A [list MGSA$j$half sink fa$j ng$g vss] B [list MGSB$j$half sink fb$j ng$g vss]]
}

proc pmos_mirror {j} {
    concat [fingers "d A D B d" [list d [list DQ$j pmirror vdd vdd vdd] \
        A [list MAP$j pmirror qa$j pd$j rpa$j] D [list MGPD$j pmirror qd$j pd$j rpd$j] \
        B [list MBP$j pmirror qb$j pd$j rpb$j]]] \
        [list [list MGQD$j pcascode pd$j vcp qd$j]]
}

proc pmos_resistors {j} {
    fingers "d A D B d" [list d [list RDP$j sourcestrip vdd vdd] \
        A [list RAP$j source rpa$j vdd] D [list RGPD$j source rpd$j vdd] B [list RBP$j source rpb$j vdd]]
}

# Tail array: the two tails of each slice side by side, in mirrored runs,
# with the tail diode MR1 (R), the reference copy MR2 (Q) and the cascode
# reference MR4 (M) at both ends; the second row runs the other way, so
# every tail has its centroid at the array's centre.
set run {}
foreach j $SLICES { lappend run A$j B$j }
foreach j [lreverse $SLICES] { lappend run B$j A$j }
set tails [list d {DT tail vdd vdd vdd} R {MR1 tail iota iota vdd} Q {MR2 tail nr tg vdd} M {MR4 tail vcn tg vdd}]
foreach j $SLICES {
    set g [lindex $GROUP $j]
    lappend tails A$j [list MGTA$j tail sa$j tg$g vdd] B$j [list MGTB$j tail sb$j tg$g vdd]
}
set tailrow1 [fingers [concat d R Q M $run M Q R d] $tails]
set tailrow2 {}
foreach item [fingers [concat d R Q M R [lreverse $run] Q M Q R d] $tails] {
    lset item 0 [lindex $item 0]b
    lappend tailrow2 $item
}

# Conveyor current units, MN6 and MN7 (MP6 and MP15) on one centroid
set nunits [fingers "d A B P B d A Q A B d" {d {DN unit vss vss vss} \
    A {MN6 unit an cbn vss} B {MN7 unit kn cbn vss} P {MN5 unit icdn icdn vss} Q {MN10 unit gn cbn vss}}]
set punits [fingers "d A B P B d A Q A B d" {d {DPU unit vss vss vss} \
    A {MP6 unit ap cbp vss} B {MP15 unit pb cbp vss} P {MP5 unit icdp icdp vss} Q {MP10 unit gp cbp vss}}]

# Source resistors of the NMOS mirrors, side A then side B
set items {}
foreach j $SLICES { set items [concat $items [list [at $j]] [source_resistors_a $j]] }
set items [concat $items [list [at 8]] [fingers "d A d" {d {RDC sourcestrip vss vss} A {RCN source vss rcn}}]]
set ROWS(sourcea) [list p [concat vss $items]]
set items {}
foreach j $SLICES { set items [concat $items [list [at $j]] [source_resistors_b $j]] }
set ROWS(sourceb) [list p [concat vss $items]]

# NMOS mirrors and their cascodes
set items {}
foreach j $SLICES { set items [concat $items [list [at $j]] [nmos_mirror $j] [cascodes $j]] }
lappend items [at 8] {MCN vcndiode vcn vcn rcn}
set ROWS(nmirror) [list p [concat vss $items]]

# Lead capacitors, the NMOS switches and the inverters
set items {}
foreach j $SLICES { lappend items [at $j] [list CG$j lead sa$j sb$j] }
lappend items [at 8] {MRS1N switchn tg settle iota} {MRS2N switchn ng settle nr} \
    {MNSN switchn cbn settle icdn} {MPSN switchn cbp settle icdp}
foreach k {1 2 4} {
    lappend items [list MG${k}TN groupn tg$k s$k tg] [list MG${k}NN groupn ng$k s$k ng] \
        [list MG${k}PD groupn ng$k s${k}b vss]
}
foreach {k in out} {0 settle settleb 1 s1 s1b 2 s2 s2b 3 s4 s4b} {
    lappend items [list MI${k}N invertn $out $in vss]
}
set ROWS(lead) [list p [concat vss $items]]

# Pairs
set segments {}
foreach j $SLICES { set segments [concat $segments [list [at $j]] [pair $j]] }
set ROWS(pairs) [concat n $segments]

# Tail array, with the filter gate capacitors beside it
# The fifteen further units of the reference copy MR2 sit beside the array:
# their current only sets the sink reference, so they need no centroid.
set copies1 [fingers "Q Q Q Q Q Q Q Q" {Q {MR2x tail nr tg vdd}}]
set copies2 [fingers "Q Q Q Q Q Q Q" {Q {MR2y tail nr tg vdd}}]
set ROWS(tails1) [list n [concat vdd $tailrow1 $copies1 [list {DC1 tail vdd vdd vdd}]] \
    {p:vss {MRC1_1 gatecapn vss tg vss} {MNC_1 gatecapn vss cbn vss}}]
set ROWS(tails2) [list n [concat vdd $tailrow2 $copies2 [list {DC2 tail vdd vdd vdd} \
    {MN11 vdiode vn vn vdd} {MP11 vdiode vp vp vdd}]] \
    {p:vss {MNC_2 gatecapn vss cbn vss} {MPC_1 gatecapn vss cbp vss} {MPC_2 gatecapn vss cbp vss}}]

# Followers, each in its own p-well tied to its source, and the split
# follower pair MGMA, MGMB in one p-well on fm
set segments [list {vss {DF1 follow vss vss vss}}]
foreach j $SLICES {
    lappend segments [at $j] [list fa$j [list MGFA$j follow vdd z fa$j]] [list fb$j [list MGFB$j follow vdd vcm fb$j]]
}
lappend segments [at 8] {fm {MGMA split vdd z fm} {MGMB split vdd vcm fm}} {vss {DF2 follow vss vss vss}}
set ROWS(followers) [concat i $segments]

# Follower sinks in two rows, with the NMOS reference diode MR3 (four units
# at each end of each row), the split
# follower's sink MGMS, MCS and the filter resistors
set items [concat [list {DS1 sink vss vss vss}] [fingers "R R R R" {R {MR3a sink nr nr vss}}]]
foreach j $SLICES { set items [concat $items [list [at $j]] [sinks $j a]] }
set items [concat $items [list [at 8]] [fingers "R R R R" {R {MR3b sink nr nr vss}}] [fingers "S S S S S S S S" {S {MGMSa sink fm ng vss}}] \
    [list {MCS_1 sink vcp ng vss} {DS2 sink vss vss vss}]]
set ROWS(sinks1) [list p [concat vss $items]]
set items [concat [list {DS3 sink vss vss vss}] [fingers "R R R R" {R {MR3c sink nr nr vss}}]]
foreach j $SLICES { set items [concat $items [list [at $j]] [sinks $j b]] }
set items [concat $items [list [at 8]] [fingers "R R R R" {R {MR3d sink nr nr vss}}] [fingers "S S S S S S S S" {S {MGMSb sink fm ng vss}}] \
    [list {MCS_2 sink vcp ng vss} {MCS_3 sink vcp ng vss} {DS4 sink vss vss vss}] \
    [list {MRF1 filter tg vdd iota} {MRF2 filter ng vdd nr} {MNF filter cbn vdd icdn} {MPF filter cbp vdd icdp}]]
set ROWS(sinks2) [list p [concat vss $items]]

# PMOS mirrors and the PMOS switches
set items {}
foreach j $SLICES { set items [concat $items [list [at $j]] [pmos_mirror $j]] }
lappend items [at 8] {MCP vcpdiode vcp vcp rcp} {MRS1P switchp tg settleb iota} {MRS2P switchp ng settleb nr} \
    {MNSP switchp cbn settleb icdn} {MPSP switchp cbp settleb icdp}
foreach k {1 2 4} {
    lappend items [list MG${k}PU groupp tg$k s$k vdd] [list MG${k}TP groupp tg$k s${k}b tg] \
        [list MG${k}NP groupp ng$k s${k}b ng]
}
foreach {k in out} {0 settle settleb 1 s1 s1b 2 s2 s2b 3 s4 s4b} {
    lappend items [list MI${k}P switchp $out $in vdd]
}
set ROWS(pmirror) [list n [concat vdd $items]]

# Source resistors of the PMOS mirrors
set items {}
foreach j $SLICES { set items [concat $items [list [at $j]] [pmos_resistors $j]] }
set items [concat $items [list [at 8]] [fingers "d A d" {d {RDV sourcestrip vdd vdd} A {RCP source rcp vdd}}]]
set ROWS(psource) [list n [concat vdd $items]]

# Conveyors and the xa and xb cascodes of all slices at the top right, next
# to the pins, so that the filter nodes on p, n, z, xa and xb see short
# wires: the PMOS shunts, input followers and both x-output cascode groups
# in a short top row, over the NMOS current units, output cascodes and
# inverting mirror, so that each follower loop closes through one channel.
set xcascodes {}
foreach j $SLICES { lappend xcascodes [list MAQ$j pcascode xa vcp qa$j] }
foreach j $SLICES { lappend xcascodes [list MBQ$j pcascode xb vcp qb$j] }
set items [concat [fingers "d A B B A d" {d {DSN shunt vdd vdd vdd} A {MN2 shunt n an vdd} B {MN3 shunt cn an vdd}}] \
    [fingers "d A B C D D C B A d" {d {DSP shunt vdd vdd vdd} \
        A {MP2 shunt p ap vdd} B {MP3 shunt dp ap vdd} C {MP16 shunt pb pb vdd} D {MP17 shunt kq pb vdd}}] \
    [list {MN4 outcasp z vn cn} {MP18 outcasp z vp kq}]]
set ncascodes {}
foreach j $SLICES { lappend ncascodes [list MAK$j cascode xa vcn ka$j] }
foreach j $SLICES { lappend ncascodes [list MBK$j cascode xb vcn kb$j] }
set ROWS(pconveyor) [list n [at 5] [concat vdd $items] {n {MN1 followin an gn n}} {p {MP1 followin ap gp p}} \
    [concat vdd $xcascodes] [concat p:vss $ncascodes]]
set items [concat $nunits $punits [list {MP19 outcasn dp vcm kd} {MP14 outcasn z vcm kp} {MN8 outcasn z vcm kn} \
    {MN9 shift vn vcm gn} {MP9 shift vp vcm gp}] \
    [fingers "d A B B A d" {d {DI invn vss vss vss} A {MP12 invn kd dp rp12} B {MP13 invn kp dp rp13}}] \
    [fingers "d A B d" {d {RDI invertstrip vss vss} A {RP12 invert vss rp12} B {RP13 invert vss rp13}}]]
set ROWS(nconveyor) [list p [at 5] [concat vss $items]]

# Row order: the tail and lead rows sit under the pairs, the followers and
# their sinks over them, then the mirrors and their resistors, and the
# conveyors come last, beside the pins.
set rows {}
foreach name {tails1 tails2 lead pairs sinks1 followers sinks2 nmirror pmirror psource
              sourcea sourceb nconveyor pconveyor} {
    lappend rows $ROWS($name)
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

set size [draw_cell cdta $rows {vdd vss vcm settle iota s1 s2 s4 icdp icdn p n z xa xb}]
puts "cdta: [expr {[lindex $size 0] / 200.0}] um by [expr {[lindex $size 1] / 200.0}] um"
save cdta
gds write cdta.gds
quit -noprompt
