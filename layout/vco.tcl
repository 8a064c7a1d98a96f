# sicring VCO layout

units internal
snap internal
set count 0

# Convert microns to internal units
proc u {v} { return [expr {round($v * 200.0)}] }

proc key {net y} { return [format "%s %.3f" $net $y] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Read a generated cell's rectangles back from its file, by layer
proc shapes {cell} {
    writeall force $cell
    set file [open $cell.mag]
    set layer ""
    set found [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect"} {
            dict lappend found $layer [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
        }
    }
    close $file
    return $found
}

# Queue a terminal for its net's track in the channel above, or in the one below
proc stub {net x y direction} {
    if {$direction eq "down"} {
        lappend ::below [list $net $x $y]
    } else {
        lappend ::above [list $net $x $y]
    }
}

# Place one kit device with its guard ring's lower left corner at x y and wire its fingers.
# Even diffusion strips are the source s, odd ones the drain d. A source tied to the body
# runs down to the ring's metal1 rail; other sources and drains get a metal2 strap each.
# Option "thin" keeps the strips' metal1 to the middle quarter, under the straps: on the
# input pair, full-length metal1 coupled each output 17 fF to the tail node.
proc device {x y type w l nf g s d b {options {}}} {
    set finger [expr {round($w / $nf * 200.0) / 200.0}]
    set short [expr {$nf > 1 && $l < 0.26}]
    set metal [expr {"thin" in $options ? {viasrc 25 viadrn 25} : {}}]
    box values [u $x] [u $y] [u $x] [u $y]
    set name d[incr ::count]
    magic::gencell sky130::$type $name w $finger l $l nf $nf topc 1 botc $short \
        guard 1 viagb 100 {*}$metal
    set cell [instance list celldef $name]
    lassign [lmap v [cellname list property $cell FIXED_BBOX] {expr {$v / 200.0}}] fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1}]
    set oy [expr {$y - $fy1}]
    set geometry [shapes $cell]
    set ::top [expr {max($::top, $y + $fy2 - $fy1)}]

    # Collect strips and gate pads in place
    set strips {}
    foreach layer {ndiffc pdiffc} {
        foreach r [expr {[dict exists $geometry $layer] ? [dict get $geometry $layer] : {}}] {
            lassign $r x1 y1 x2 y2
            lappend strips [list [expr {$ox + ($x1 + $x2) / 2}] [expr {$oy + $y1 - 0.06}] [expr {$oy + $y2 + 0.06}]]
        }
    }
    set strips [lsort -real -index 0 $strips]
    set upper {}
    set lower {}
    foreach r [lsort -real -index 0 [dict get $geometry polycont]] {
        lassign $r x1 y1 x2 y2
        set pad [list [expr {$ox + $x1 - 0.06}] [expr {$oy + $y1 - 0.03}] [expr {$ox + $x2 + 0.06}] [expr {$oy + $y2 + 0.03}]]
        if {$y1 > 0} { lappend upper $pad } else { lappend lower $pad }
    }
    lassign [lindex $strips 0] x0 ylow yhigh
    set pitch [expr {[lindex $strips 1 0] - $x0}]
    set ymid [expr {($ylow + $yhigh) / 2}]
    set rail [expr {$s eq $b}]

    # Pick where the gate leaves
    if {$rail} {
        set gx $x0
    } elseif {$nf > 1} {
        set gx [lindex $strips 2 0]
    } else {
        set gx [expr {$x0 - $pitch}]
    }

    # Strap the gates
    set x1 [expr {min($gx - 0.13, [lindex $upper 0 0])}]
    set x2 [expr {max($gx + 0.13, [lindex $upper end 2])}]
    set gy [expr {[lindex $upper 0 1] + 0.16}]
    if {$short} {
        set joint [expr {$x0 - 0.13 - 0.15}]
        set x1 [expr {min($x1, $joint - 0.16)}]
        rect metal1 $x1 [lindex $upper 0 1] $x2 [expr {[lindex $upper 0 1] + 0.32}]
        set bx2 [lindex $lower end 2]
        rect metal1 $x1 [expr {[lindex $lower 0 3] - 0.32}] $bx2 [lindex $lower 0 3]
        rect metal1 [expr {$joint - 0.16}] [expr {[lindex $lower 0 3] - 0.32}] $joint \
            [expr {[lindex $upper 0 1] + 0.32}]
    } else {
        rect metal1 $x1 [lindex $upper 0 1] $x2 [expr {[lindex $upper 0 1] + 0.32}]
    }
    via1 $gx $gy
    stub $g $gx $gy up

    # Strap sources and drains
    if {$rail} {
        set ya $ymid
        set yb $ymid
    } else {
        set ya [expr {$ymid - 0.25}]
        set yb [expr {$ymid + 0.25}]
    }
    set sources {}
    set drains {}
    set k 0
    foreach strip $strips {
        lassign $strip sx sy1 sy2
        if {$k % 2 == 0} {
            if {$rail} {
                rect metal1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] $sy2
            } else {
                via1 $sx $ya
                lappend sources $sx
            }
        } else {
            via1 $sx $yb
            lappend drains $sx
        }
        incr k
    }
    if {[llength $sources] > 1} {
        rect metal2 [expr {[lindex $sources 0] - 0.13}] [expr {$ya - 0.13}] [expr {[lindex $sources end] + 0.13}] [expr {$ya + 0.13}]
    }
    if {[llength $drains] > 1} {
        rect metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$yb - 0.13}] [expr {[lindex $drains end] + 0.13}] [expr {$yb + 0.13}]
    }
    if {!$rail} {
        stub $s $x0 $ya [expr {"sdown" in $options ? "down" : "up"}]
    }
    stub $d [lindex $drains 0] $yb up
    return [expr {$fx2 - $fx1}]
}

# Measure a device's ring without keeping it
proc extent {type w l nf} {
    set finger [expr {round($w / $nf * 200.0) / 200.0}]
    box values 0 0 0 0
    magic::gencell sky130::$type probe w $finger l $l nf $nf topc 1 botc [expr {$nf > 1 && $l < 0.26}] \
        guard 1 viagb 100
    lassign [cellname list property [instance list celldef probe] FIXED_BBOX] x1 y1 x2 y2
    select cell probe
    delete
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# Place a row of devices left to right, each entry a device's arguments or a gap in microns.
# Each run of abutting devices shares one ring rail, which climbs on a stub at its left end.
proc row {x y entries} {
    set start $x
    set net ""
    foreach entry $entries {
        if {[llength $entry] == 1} {
            if {$net ne ""} { rail $net $start $x $y }
            set x [expr {$x + $entry}]
            set start $x
            set net ""
            continue
        }
        set net [lindex $entry 7]
        set width [device $x $y {*}$entry]
        set x [expr {$x + $width + 0.5}]
    }
    if {$net ne ""} { rail $net $start [expr {$x - 0.5}] $y }
    return $x
}

proc rail {net x1 x2 y} {
    set xs [expr {$x1 - 0.6}]
    rect metal1 [expr {$xs - 0.13}] [expr {$y - 0.3}] $x2 [expr {$y + 0.115}]
    via1 $xs [expr {$y - 0.05}]
    stub $net $xs [expr {$y - 0.05}] up
}

# Draw a channel of tracks, listed bottom to top; bring up the stubs of the row below and
# down those of the row above. Nets in full span x1 to x2, the others span their own stubs,
# from x1 on when anchored.
proc channel {y x1 x2 nets full up down {anchored 0}} {
    set ::reach [dict create]
    set track [dict create]
    foreach net $nets {
        dict set track $net $y
        dict lappend ::tracks $net $y
        set y [expr {$y + 0.7}]
    }
    foreach item $up {
        lassign $item net x from
        set ty [dict get $track $net]
        rect metal2 [expr {$x - 0.13}] [expr {$from - 0.16}] [expr {$x + 0.13}] $ty
        via2 $x $ty
        dict lappend ::reach $net $x
    }
    foreach item $down {
        lassign $item net x from
        set ty [dict get $track $net]
        rect metal2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] [expr {$from + 0.16}]
        via2 $x $ty
        dict lappend ::reach $net $x
    }
    foreach net $nets {
        set ty [dict get $track $net]
        if {$net in $full} {
            set left $x1
            set right $x2
        } else {
            set xs [lsort -real [dict get $::reach $net]]
            set left [expr {$anchored ? $x1 : [lindex $xs 0] - 0.3}]
            set right [expr {[lindex $xs end] + 0.3}]
        }
        rect metal3 $left [expr {$ty - 0.2}] $right [expr {$ty + 0.2}]
        dict set ::span [key $net $ty] [list $left $right]
    }
}

# Take the stubs that the last row left
proc taken {} {
    set ::taken [list $::above $::below]
    set ::above {}
    set ::below {}
    return $::taken
}

# Join one net's tracks across channels on a metal4 line at x, lengthening each track to x
proc tie {net x} {
    set ys [lsort -real [dict get $::tracks $net]]
    foreach ty $ys {
        lassign [dict get $::span [key $net $ty]] left right
        rect metal3 [expr {min($left, $x - 0.3)}] [expr {$ty - 0.2}] [expr {max($right, $x + 0.3)}] [expr {$ty + 0.2}]
        via3 $x $ty
    }
    rect metal4 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
}

proc begin {} {
    set ::top 0
    set ::above {}
    set ::below {}
    set ::tracks [dict create]
    set ::span [dict create]
}

# Degeneration resistor in n straight segments in series, its ring on the row's rail
# The links are labelled with the schematic's inner nets, so each extracted segment traces
# to its own schematic device.
proc resistor {x y l n a b inner} {
    set pads {}
    for {set k 0} {$k < $n} {incr k} {
        box values [u $x] [u $y] [u $x] [u $y]
        set name r[incr ::count]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l $l guard 1 viagb 100
        set cell [instance list celldef $name]
        lassign [lmap v [cellname list property $cell FIXED_BBOX] {expr {$v / 200.0}}] fx1 fy1 fx2 fy2
        set ::top [expr {max($::top, $y + $fy2 - $fy1)}]
        set cx [expr {$x - $fx1}]
        set ends [lsort -real -index 1 [lmap r [dict get [shapes $cell] xpolycontact] {
            list $cx [expr {$y - $fy1 + ([lindex $r 1] + [lindex $r 3]) / 2}]
        }]]
        lappend pads $ends
        set x [expr {$x + $fx2 - $fx1 + 0.5}]
    }

    # Link the segments alternately at the top and the bottom
    for {set k 0} {$k < $n - 1} {incr k} {
        set side [expr {$k % 2 == 0 ? 1 : 0}]
        lassign [lindex $pads $k $side] x1 y1
        lassign [lindex $pads [expr {$k + 1}] $side] x2 y2
        rect metal1 $x1 [expr {$y1 - 0.2}] $x2 [expr {$y1 + 0.2}]
        pin $inner[expr {$k + 1}] metal1 [expr {($x1 + $x2) / 2}] $y1
    }
    set last [expr {($n - 1) % 2 == 0 ? 1 : 0}]
    lassign [lindex $pads 0 0] x1 y1
    via1 $x1 $y1
    stub $a $x1 $y1 up
    lassign [lindex $pads end $last] x2 y2
    via1 $x2 $y2
    stub $b $x2 $y2 up
    return [expr {$x - 0.5}]
}

# Label a net on a track
proc pin {net layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
}

# Delay cell
load vco_cell -quiet
begin
set ends {}

# Tail units and band switches
lappend ends [row 1.2 0 {
    {sky130_fd_pr__nfet_01v8 16 1 8 NTAIL VSS tx3 VSS}
    {sky130_fd_pr__nfet_01v8 8 1 4 NTAIL VSS tx2 VSS}
    {sky130_fd_pr__nfet_01v8 4 1 2 NTAIL VSS tx1 VSS}
    {sky130_fd_pr__nfet_01v8 2 1 1 NTAIL VSS tx0 VSS}
    {sky130_fd_pr__nfet_01v8 24 1 12 NTAIL VSS t VSS}
    {sky130_fd_pr__nfet_01v8 14.4 1 7 NTUNE VSS t VSS}
    {sky130_fd_pr__nfet_01v8 2 0.15 1 B0 tx0 t VSS}
    {sky130_fd_pr__nfet_01v8 4 0.15 2 B1 tx1 t VSS}
    {sky130_fd_pr__nfet_01v8 8 0.15 4 B2 tx2 t VSS}
    {sky130_fd_pr__nfet_01v8 16 0.15 8 B3 tx3 t VSS}
}]
lassign [taken] tail -
set tailnets {VSS NTAIL NTUNE B0 B1 B2 B3 tx0 tx1 tx2 tx3 t}
set ytail [expr {$top + 0.8}]
set ypair [expr {$ytail + 0.7 * [llength $tailnets] + 0.5}]
set pairnets {VSS INP INN OUTN OUTP}
set ymid [expr {$ypair + [lindex [extent sky130_fd_pr__nfet_01v8 50 0.18 10] 1] + 0.8}]
set yload [expr {$ymid + 0.7 * [llength $pairnets] + 0.5}]

# Loads, mirrored about the middle
set half {
    {sky130_fd_pr__pfet_01v8_lvt 7.2 0.7 12 VBP VDD OUT VDD}
    {sky130_fd_pr__pfet_01v8_lvt 4.8 0.7 8 G3 VDD OUT VDD}
    {sky130_fd_pr__pfet_01v8_lvt 8 0.7 8 VTRI VDD OUT VDD}
    {sky130_fd_pr__pfet_01v8_lvt 2.4 0.7 4 G2 VDD OUT VDD}
    {sky130_fd_pr__pfet_01v8_lvt 1.2 0.7 2 G1 VDD OUT VDD}
    {sky130_fd_pr__pfet_01v8_lvt 0.6 0.7 1 G0 VDD OUT VDD}
    {sky130_fd_pr__pfet_01v8 0.42 0.5 1 OUT VDD OUT VDD}
}
set loads [string map {OUT OUTP} $half]
set middle [expr {[row 1.2 $yload $loads] - 0.25}]
lappend ends [row [expr {$middle + 0.25}] $yload [lreverse [string map {OUT OUTN} $half]]]
lassign [taken] load -
set loadnets {VDD VBP G0 G1 G2 G3 VTRI OUTP OUTN}
set ytop [expr {$top + 0.8}]

# Input pair, common centroid
set a {sky130_fd_pr__nfet_01v8 50 0.18 10 INP t OUTN VSS {sdown thin}}
set b {sky130_fd_pr__nfet_01v8 50 0.18 10 INN t OUTP VSS {sdown thin}}
set width [lindex [extent sky130_fd_pr__nfet_01v8 50 0.18 10] 0]
row [expr {$middle - 2 * $width - 0.75}] $ypair [list $a $b $b $a]
lassign [taken] pair pairdown
set width [expr {[tcl::mathfunc::max {*}$ends] + 1.2}]

# Channels
channel $ytail 0 $width $tailnets {VSS NTAIL NTUNE B0 B1 B2 B3} $tail $pairdown
channel $ymid 0 $width $pairnets {VSS} $pair {}
channel $ytop 0 $width $loadnets {VDD VBP G0 G1 G2 G3 VTRI} $load {}
tie VSS 0.6
tie VSS [expr {$width - 0.6}]
tie OUTP [expr {$middle - 1.6}]
tie OUTN [expr {$middle + 1.6}]
set stage [dict create width $width top [expr {$ytop + 0.7 * [llength $loadnets]}] tracks $tracks \
    middle $middle]
save vco_cell
puts "vco: delay cell drawn, [format %.2f $width] um wide"

# Top cell
load vco -quiet
begin
set joins {VDD VSS VBP VTRI G0 G1 G2 G3 B0 B1 B2 B3 NTAIL NTUNE bb0 bb1 bb2 bb3 rt ru ptn ldum nlc a1 b1 d1 gx ls1 ls2}
set spine [expr {0.6 + 0.8 * [llength $joins] + 0.6}]
set x0 [expr {$spine + 1.2}]

# Mirrors, replica sinks, tuning line, band switches and servo, all on the substrate
set switches {}
foreach k {0 1 2 3} {
    lappend switches "sky130_fd_pr__nfet_01v8 1 0.15 1 B$k VSS bb$k VSS" "sky130_fd_pr__nfet_01v8 2 0.15 1 B$k VBP G$k VSS"
}
set x [row $x0 0 [concat {
    {sky130_fd_pr__nfet_01v8 10 1 5 ldum VSS ldum VSS}
    {sky130_fd_pr__nfet_01v8 10 1 5 nlc VSS nlc VSS}
    {sky130_fd_pr__nfet_01v8 55.25 1 25 nlc VSS rt VSS}
    {sky130_fd_pr__nfet_01v8 8 1 2 NTAIL VSS ru VSS}
    {sky130_fd_pr__nfet_01v8 10.2 1 5 nlc VSS ptn VSS}
    {sky130_fd_pr__nfet_01v8 2 1 1 NTUNE VSS NTUNE VSS}
} $switches {
    {sky130_fd_pr__nfet_01v8_lvt 4 0.5 1 rt a1 VDD VSS}
    {sky130_fd_pr__nfet_01v8_lvt 4 0.5 1 ru b1 VDD VSS}
    {sky130_fd_pr__nfet_01v8 2 1 1 NBG VSS a1 VSS}
    {sky130_fd_pr__nfet_01v8 2 1 1 NBG VSS b1 VSS}
    {sky130_fd_pr__nfet_01v8 18 1 2 d1 VSS d1 VSS}
    {sky130_fd_pr__nfet_01v8 18 1 2 d1 VSS VTRI VSS}
    {sky130_fd_pr__nfet_01v8_lvt 2 0.5 1 rt VSS gx VSS}
    {sky130_fd_pr__nfet_01v8 0.42 1 1 gx VSS VTRI VSS}
}]]
# Each segment carries its own heads, so ten of 5.98 um match one 69.862 um device at tt
set end [resistor [expr {$x + 0.5}] 0 5.98 10 ls1 ls2 rdeg]
rect metal1 [expr {$x - 0.6}] -0.3 $end 0.115
lassign [taken] lower -
set nets1 {VSS ldum nlc rt ru NTAIL ptn NTUNE B0 B1 B2 B3 bb0 bb1 bb2 bb3 VBP G0 G1 G2 G3 VDD a1 b1 NBG d1 VTRI gx ls1 ls2}
set y1 [expr {$top + 0.8}]
set ypmos [expr {$y1 + 0.7 * [llength $nets1] + 0.5}]

# Level control, replica loads, tuning line, band switches and servo in the wells
set switches {}
foreach k {0 1 2 3} {
    lappend switches "sky130_fd_pr__pfet_01v8 2 0.15 1 B$k VDD bb$k VDD" "sky130_fd_pr__pfet_01v8 2 0.15 1 bb$k VBP G$k VDD" \
        "sky130_fd_pr__pfet_01v8 1 0.15 1 B$k VDD G$k VDD"
}
set x [row $x0 $ypmos [concat {
    {sky130_fd_pr__pfet_01v8_lvt 40 0.5 8 VCTRL ls1 ldum ls1}
    2.0
    {sky130_fd_pr__pfet_01v8_lvt 40 0.5 8 VMID ls2 nlc ls2}
    2.0
    {sky130_fd_pr__pfet_01v8 22.4 8 3 PBG VDD ls1 VDD}
    {sky130_fd_pr__pfet_01v8 9.6 8 2 PCG VDD ls1 VDD}
    {sky130_fd_pr__pfet_01v8 9.6 8 2 PCG VDD ls2 VDD}
    {sky130_fd_pr__pfet_01v8 22.4 8 3 PBG VDD ls2 VDD}
    {sky130_fd_pr__pfet_01v8_lvt 8 0.7 8 VTRI VDD rt VDD}
    {sky130_fd_pr__pfet_01v8_lvt 4.8 0.7 8 VBP VDD ru VDD}
    {sky130_fd_pr__pfet_01v8 4 1 1 ptn VDD ptn VDD}
    {sky130_fd_pr__pfet_01v8 4 1 1 ptn VDD NTUNE VDD}
} $switches {
    {sky130_fd_pr__pfet_01v8 64 8 8 PCG VDD st VDD}
    {sky130_fd_pr__pfet_01v8 0.42 4 1 rt VDD gx VDD}
    2.0
    {sky130_fd_pr__pfet_01v8_lvt 12 1 4 a1 st d1 st}
    {sky130_fd_pr__pfet_01v8_lvt 12 1 4 b1 st VTRI st}
}]]
lassign [taken] upper -
set nets2 {VDD PBG PCG ls1 ls2 VTRI rt VBP ru ptn NTUNE B0 B1 B2 B3 bb0 bb1 bb2 bb3 G0 G1 G2 G3 st gx VCTRL VMID ldum nlc a1 b1 d1}
set y2 [expr {$top + 0.8}]
set yring [expr {$y2 + 0.7 * [llength $nets2] + 0.5}]
set right [expr {$x + 1.0}]
channel $y1 0.2 $right $nets1 {} $lower {} 1
channel $y2 0.2 $right $nets2 {VDD VTRI} $upper {} 1

# Servo capacitor beside the upper channel
# Start the plate 1.6 um past the tracks' ends, because a MIM bottom plate keeps 1.2 um from other metal3.
set plate [expr {$right + 1.6}]
box values [u $plate] [u [expr {$y2 - 0.6}]] [u $plate] [u [expr {$y2 - 0.6}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 w 7 l 7
rect metal3 $right [expr {$y2 - 0.2}] [expr {$plate + 1.0}] [expr {$y2 + 0.2}]
set ty [lindex [dict get $::tracks VTRI] end]
via3 [expr {$right - 0.3}] $ty
rect metal4 [expr {$right - 0.5}] [expr {$ty - 0.2}] [expr {$plate + 1.0}] [expr {$ty + 0.2}]
puts "vco: periphery drawn"

# Ring of three cells
set pitch [dict get $stage width]
set middle [dict get $stage middle]
for {set k 0} {$k < 3} {incr k} {
    box values [u [expr {$spine + $k * $pitch}]] [u $yring] [u [expr {$spine + $k * $pitch}]] [u $yring]
    getcell vco_cell child 0 0
}
set local [dict get $stage tracks]
dict for {net ys} $local {
    if {$net in {VSS NTAIL NTUNE B0 B1 B2 B3 VDD VBP G0 G1 G2 G3 VTRI}} {
        foreach ty $ys {
            set ty [expr {$yring + $ty}]
            rect metal3 0.2 [expr {$ty - 0.2}] $spine [expr {$ty + 0.2}]
            dict lappend ::tracks $net $ty
            dict set ::span [key $net $ty] [list 0.2 $spine]
        }
    }
}

# Join each cell's outputs to the next one's inputs over the ring
set links {
    o1p {0 OUTP 1 INP}
    o1n {0 OUTN 1 INN}
    o2p {1 OUTP 2 INP}
    o2n {1 OUTN 2 INN}
    OUTP {2 OUTP 0 INN}
    OUTN {2 OUTN 0 INP}
}
set offsets {OUTP -3.2 OUTN 3.2 INP -4.8 INN 4.8}

# Space the ring's tracks 3.6 um apart. At 0.3 um each neighbouring pair coupled 13 to 22 fF over its run,
# and at 1 um a node's two sides coupled 3 to 6 fF more than now, which the ring sees doubled.
set spread 4.0
set yover [expr {$yring + [dict get $stage top] + 1.0}]
set ty $yover
dict for {node link} $links {
    set xs {}
    foreach {cell port} $link {
        set centre [expr {$spine + $cell * $pitch + $middle}]
        set tx [expr {$centre + [dict get $offsets $port]}]
        set from [expr {$yring + [lindex [dict get $local $port] 0]}]

        # Run each tap's metal3 back to the cell's middle, since a cell's pair tracks end at their last stubs.
        rect metal3 $tx [expr {$from - 0.2}] $centre [expr {$from + 0.2}]
        via3 $tx $from
        via3 $tx $ty
        rect metal4 [expr {$tx - 0.2}] $from [expr {$tx + 0.2}] $ty
        lappend xs $tx
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.2}]
    dict set over $node $ty [lindex $xs 0]
    set ty [expr {$ty + $spread}]
}
puts "vco: ring drawn"

# Tie each net's tracks together on the spine
set k 0
foreach net $joins {
    tie $net [expr {0.6 + 0.8 * $k}]
    incr k
}

# Label the ports
foreach net {VDD VSS VCTRL VMID VBP NTAIL PBG PCG NBG B0 B1 B2 B3} {
    pin $net metal3 0.3 [lindex [lsort -real [dict get $::tracks $net]] 0]
}
foreach net {OUTP OUTN} {
    dict for {ty left} [dict get $over $net] {
        pin $net metal3 [expr {$left - 0.25}] $ty
    }
}
save vco
gds write vco.gds
puts "vco: wrote vco.gds"
quit -noprompt
