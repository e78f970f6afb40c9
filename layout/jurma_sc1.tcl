load jurma_sc1
units microns
box 0 0 0 0

source layout/draw.tcl

set pitch 16.77 ;# capacitor column pitch
set rowPitch 11.5
set wire 0.4

# CAPACITOR ARRAY
# The unit origin sits 0.73 um right of the capm centre, so units are placed by their capm centre.
set mim [generate sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85]

proc unitX {col} { global pitch; return [expr {($col - 3.5) * $pitch}] }
proc unitY {row} { global rowPitch; return [expr {($row - 2.5) * $rowPitch}] }
proc channelX {k} { global pitch; return [expr {($k - 3) * $pitch}] }

# flipped units have their bottom-plate met4 strip on the left
proc placeUnit {name col row flipped} {
    global mim
    set x [unitX $col]
    set y [unitY $row]
    if {$flipped} {
        place $mim $name [expr {$x - 0.73}] $y h
    } else {
        place $mim $name [expr {$x + 0.73}] $y
    }
}

set nets {A {TOPP BOTP XCSP} B {TOPN BOTN XCSN} C {AN OUTP XCIP} D {AP OUTN XCIN}}
set pattern {
    {C D A B C D}
    {D C B A D C}
    {C D A B C D}
    {D C B A D C}
}
set sides {
    C,0 left D,0 right D,1 left C,1 right A,2 left B,2 right
    A,3 left B,3 right D,4 left C,4 right C,5 left D,5 right
}

# channel wires, keyed by channel and side: net letter and the rows of its stubs
array set channelRows {}
array set unitCount {A 0 B 0 C 0 D 0}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set letter [lindex $pattern $r $c]
        set side [dict get $sides $letter,$c]
        set prefix [lindex [dict get $nets $letter] 2]
        set name ${prefix}_[incr unitCount($letter)]
        set col [expr {$c + 1}]
        set row [expr {$r + 1}]
        set x [unitX $col]
        set y [unitY $row]
        if {$side eq "left"} {
            placeUnit $name $col $row 0
            set k $c
            set channelSide R
            set xc [channelX $k]
            rect metal4 [expr {$x - 4.73}] [expr {$y + 0.5}] [expr {$xc + 0.2}] [expr {$y + 2.5}]
            rect metal3 [expr {$x - 5.125}] [expr {$y - 2.5}] [expr {$xc + 0.9}] [expr {$y - 0.5}]
        } else {
            placeUnit $name $col $row 1
            set k [expr {$c + 1}]
            set channelSide L
            set xc [channelX $k]
            rect metal4 [expr {$x + 4.73}] [expr {$y + 0.5}] [expr {$xc - 0.2}] [expr {$y + 2.5}]
            rect metal3 [expr {$x + 5.125}] [expr {$y - 2.5}] [expr {$xc - 0.9}] [expr {$y - 0.5}]
        }
        lappend channelRows($k,$channelSide) $letter $y
    }
}

# dummy ring, both plates on VSSA
set dummyCount 0
for {set col 0} {$col < 8} {incr col} {
    foreach row {0 5} {
        placeUnit XDUM_[incr dummyCount] $col $row [expr {$col < 4}]
    }
}
for {set row 1} {$row < 5} {incr row} {
    placeUnit XDUM_[incr dummyCount] 0 $row 1
    placeUnit XDUM_[incr dummyCount] 7 $row 0
}

set arrayLeft [expr {[unitX 0] - 6.585}]
set arrayRight [expr {[unitX 7] + 6.585}]
set ringX [expr {$arrayLeft + 0.5}]

# dummy top plates to their bottom strips, except the bottom row, which its bar covers
for {set col 0} {$col < 8} {incr col} {
    set x [unitX $col]
    set y [unitY 5]
    if {$col < 4} {
        rect metal4 [expr {$x - 6.565}] [expr {$y - 1}] [expr {$x - 4.73}] [expr {$y + 1}]
    } else {
        rect metal4 [expr {$x + 4.73}] [expr {$y - 1}] [expr {$x + 6.565}] [expr {$y + 1}]
    }
}
for {set row 1} {$row < 5} {incr row} {
    set y [unitY $row]
    set x [unitX 0]
    rect metal4 [expr {$x - 6.565}] [expr {$y - 1}] [expr {$x - 4.73}] [expr {$y + 1}]
    set x [unitX 7]
    rect metal4 [expr {$x + 4.73}] [expr {$y - 1}] [expr {$x + 6.565}] [expr {$y + 1}]
}

# ring bars: met3 along the top row, met4 along the bottom row and over the outer strips
hbar metal3 $arrayLeft $arrayRight [unitY 5] 2.0
hbar metal4 $arrayLeft $arrayRight [unitY 0] 2.0
foreach x [list [expr {[unitX 0] - 6.325}] [expr {[unitX 7] + 6.325}]] {
    vbar metal4 $x [unitY 0] [unitY 5] 0.48
}

# BUSES
# top plates leave northwards on met4 to met3 buses, bottom plates southwards on met3 to met4 buses
set northY {AN 36.0 AP 37.2 TOPP 38.4 TOPN 39.6}
set southY {OUTP -35.0 OUTN -36.2 BOTP -37.4 BOTN -38.6}
array set northSpan {}
array set southSpan {}

proc spanAdd {arrayName net x} {
    upvar $arrayName span
    if {![info exists span($net)]} {
        set span($net) [list $x $x]
    } else {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

foreach key [array names channelRows] {
    lassign [split $key ,] k channelSide
    set xc [channelX $k]
    set letter [lindex $channelRows($key) 0]
    set ys {}
    foreach {l y} $channelRows($key) { lappend ys $y }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    lassign [dict get $nets $letter] topNet bottomNet
    if {$channelSide eq "L"} {
        set x4 [expr {$xc - 0.4}]
        set x3 [expr {$xc - 1.1}]
    } else {
        set x4 [expr {$xc + 0.4}]
        set x3 [expr {$xc + 1.1}]
    }
    set yTop [dict get $northY $topNet]
    set yBottom [dict get $southY $bottomNet]
    vbar metal4 $x4 [expr {$low + 0.5}] $yTop $wire
    via3 $x4 $yTop
    spanAdd northSpan $topNet $x4
    vbar metal3 $x3 $yBottom [expr {$high - 0.5}] $wire
    via3 $x3 $yBottom
    spanAdd southSpan $bottomNet $x3
}

# SUMMING-NODE SWITCHES
set northRail 42.0
set sampleNfet [generate sky130_fd_pr__nfet_01v8 w 4 l 0.15 viagb 100 botc 0]
set clampNfet [generate sky130_fd_pr__nfet_01v8 w 2 l 0.5 viagb 100 botc 0]
set sampleY [expr {$northRail + 2.475}]
set clampY [expr {$northRail + 1.475}]
set p2Y [expr {$sampleY + 2.32}]
set p1Y 48.2
set vcmiY 49.0

place $sampleNfet XTSP -6.0 [expr {$sampleY + 0.155}]
place $sampleNfet XTSN 6.0 [expr {$sampleY + 0.155}] h
place $clampNfet XTCP -12.0 [expr {$clampY + 0.155}]
place $clampNfet XTCN 12.0 [expr {$clampY + 0.155}] h

# source and drain strips to their columns
foreach sign {-1 1} {
    set topNet [expr {$sign < 0 ? "TOPP" : "TOPN"}]
    set sumNet [expr {$sign < 0 ? "AN" : "AP"}]

    set x [expr {6.0 * $sign}]
    via1 [expr {$x - 0.22 * $sign}] $sampleY
    hbar metal2 [expr {$x - 0.22 * $sign}] [expr {$x - 1.5 * $sign}] $sampleY 0.32
    via1 [expr {$x + 0.22 * $sign}] $sampleY
    hbar metal2 [expr {$x + 0.22 * $sign}] [expr {$x + 1.5 * $sign}] $sampleY 0.32
    foreach column [list [expr {$x + 1.5 * $sign}] [expr {$x - 1.5 * $sign}]] \
            net [list $topNet $sumNet] {
        via2 $column $sampleY
        via3 $column $sampleY
        square metal3 $column $sampleY 0.5
        set yBus [dict get $northY $net]
        vbar metal4 $column $yBus $sampleY $wire
        via3 $column $yBus
        spanAdd northSpan $net $column
    }

    set x [expr {12.0 * $sign}]
    via1 [expr {$x - 0.395 * $sign}] $clampY
    hbar metal2 [expr {$x - 0.395 * $sign}] [expr {$x - 1.5 * $sign}] $clampY 0.32
    via1 [expr {$x + 0.395 * $sign}] $clampY
    hbar metal2 [expr {$x + 0.395 * $sign}] [expr {$x + 1.5 * $sign}] $clampY 0.32
    set column [expr {$x - 1.5 * $sign}]
    via2 $column $clampY
    via3 $column $clampY
    square metal3 $column $clampY 0.5
    set yBus [dict get $northY $topNet]
    vbar metal4 $column $yBus $clampY $wire
    via3 $column $yBus
    spanAdd northSpan $topNet $column
    set column [expr {$x + 1.5 * $sign}]
    via2 $column $clampY
    vbar metal3 $column $clampY $vcmiY $wire
    via2 $column $vcmiY

    # gates
    set x [expr {6.0 * $sign}]
    rect metal1 [expr {$x - 0.13}] [expr {$sampleY + 2.16}] [expr {$x + 0.13}] [expr {$sampleY + 2.48}]
    via1 $x $p2Y
    set x [expr {12.0 * $sign}]
    rect metal1 [expr {$x - 0.13}] [expr {$clampY + 1.16}] [expr {$x + 0.13}] [expr {$p1Y + 0.16}]
    via1 $x $p1Y
}
hbar metal2 -6.6 6.6 $p2Y 0.4
hbar metal2 -12.6 12.6 $p1Y 0.4
hbar metal2 -14.1 14.1 $vcmiY 0.4

foreach {net y} $northY {
    lassign $northSpan($net) low high
    hbar metal3 [expr {$low - 0.6}] [expr {$high + 0.6}] $y 0.6
}

# SOUTH DEVICE ROWS
# Devices sit on a 5.25 um pitch. Every terminal owns one met3 column, pfets at -1.5, 0 and
# 1.5 um from their centre and nfets shifted 0.75 um towards the middle, so that no two
# columns meet between the rows.
set pRail -50.0
set nRail -61.6
set devicePitch 5.25
proc deviceX {i} {
    global devicePitch
    set x [expr {($i - 5.5) * $devicePitch}]
    return [expr {$i < 6 ? $x - 0.75 : $x + 0.75}]
}

set tracks {
    P1DB 0 UPB 1 DOWNB 2 BOTP 3 BOTN 3 VREFP 4 VREFN 5 INP 6 INN 6
    UP 7 DOWN 8 P1D 9 P2D 10 Y1 11 Y1B 11 UPM 12 DNM 12
}
proc trackY {net} {
    global tracks pRail
    return [expr {$pRail - 1.0 - 0.8 * [dict get $tracks $net]}]
}
array set trackSpan {}

set kinds {
    plvt8 {sky130_fd_pr__pfet_01v8_lvt 8 0.35}
    p1 {sky130_fd_pr__pfet_01v8 1 0.15}
    p2 {sky130_fd_pr__pfet_01v8 2 0.15}
    nlvt4 {sky130_fd_pr__nfet_01v8_lvt 4 0.15}
    n1 {sky130_fd_pr__nfet_01v8 1 0.15}
}
array set cellOf {}
foreach {kind spec} $kinds {
    lassign $spec model w l
    if {[string index $kind 0] eq "p"} {
        set cellOf($kind) [generate $model w $w l $l viagb 100 topc 0]
    } else {
        set cellOf($kind) [generate $model w $w l $l viagt 100 botc 0]
    }
}

set pRow {
    XSIPP plvt8 INP P1DB BOTP
    XRPPP plvt8 VREFP UPB BOTP
    XRNPP plvt8 VREFN DOWNB BOTP
    XGUPPA p1 VDDA P2D UPB
    XGUPPB p1 VDDA Y1 UPB
    XGUPIP p2 VDDA UPB UP
    XGDNIP p2 DOWN DOWNB VDDA
    XGDNPB p1 DOWNB Y1B VDDA
    XGDNPA p1 DOWNB P2D VDDA
    XRPNP plvt8 BOTN DOWNB VREFP
    XRNNP plvt8 BOTN UPB VREFN
    XSINP plvt8 BOTN P1DB INN
}
set nRow {
    XSIPN nlvt4 INP P1D BOTP
    XRPPN nlvt4 VREFP UP BOTP
    XRNPN nlvt4 VREFN DOWN BOTP
    XGUPNA n1 UPM P2D UPB
    XGUPNB n1 VSSA Y1 UPM
    XGUPIN n1 VSSA UPB UP
    XGDNIN n1 DOWN DOWNB VSSA
    XGDNNB n1 DNM Y1B VSSA
    XGDNNA n1 DOWNB P2D DNM
    XRPNN nlvt4 BOTN DOWN VREFP
    XRNNN nlvt4 BOTN UP VREFN
    XSINN nlvt4 BOTN P1D INN
}

# one terminal down its column to a track, or onto the rail
proc column {net x y rail} {
    global trackSpan
    if {$net eq "VDDA" || $net eq "VSSA"} {
        vbar metal3 $x $y $rail 0.4
        via2 $x $rail
        via1 $x $rail
        return
    }
    set yTrack [trackY $net]
    vbar metal3 $x $y $yTrack 0.4
    via2 $x $yTrack
    spanAdd trackSpan $net $x
}

foreach rowName {pRow nRow} {
    set i 0
    foreach {name kind left gate right} [set $rowName] {
        lassign [dict get $kinds $kind] model w l
        set x [deviceX $i]
        set half [expr {$w / 2.0}]
        set strip [expr {$l / 2.0 + 0.145}]
        set orient [expr {$i < 6 ? 0 : "h"}]
        if {$rowName eq "pRow"} {
            set rail $pRail
            set y [expr {$pRail + $half + 0.835}]
            set origin [expr {$y - 0.18}]
            set shift 0.0
            set gateY [expr {$y - $half - 0.365}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - $half - 0.525}] [expr {$x + 0.13}] [expr {$y - $half - 0.205}]
        } else {
            set rail $nRail
            set y [expr {$nRail - $half - 0.785}]
            set origin [expr {$y + 0.155}]
            set shift [expr {$i < 6 ? 0.75 : -0.75}]
            set x [expr {$x + $shift}]
            set gateY [expr {$y + $half + 0.32}]
            rect metal1 [expr {$x - 0.13}] [expr {$y + $half + 0.16}] [expr {$x + 0.13}] [expr {$y + $half + 0.48}]
        }
        place $cellOf($kind) $name $x $origin $orient

        via1 [expr {$x - $strip}] $y
        hbar metal2 [expr {$x - $strip}] [expr {$x - 1.5}] $y 0.32
        via1 [expr {$x + $strip}] $y
        hbar metal2 [expr {$x + $strip}] [expr {$x + 1.5}] $y 0.32
        foreach dx {-1.5 1.5} net [list $left $right] {
            via2 [expr {$x + $dx}] $y
            column $net [expr {$x + $dx}] $y $rail
        }
        via1 $x $gateY
        via2 $x $gateY
        column $gate $x $gateY $rail
        incr i
    }
}

# body rails
set pEnd [expr {[deviceX 11] + 1.2}]
hbar metal1 [expr {-$pEnd}] $pEnd $pRail 0.23
hbar metal1 [expr {$ringX - 0.2}] [expr {-$ringX + 0.2}] $nRail 0.23
hbar metal1 [expr {$ringX - 0.2}] [expr {-$ringX + 0.2}] $northRail 0.23

# bottom plates down to the device rows
foreach {net sign} {BOTP -1 BOTN 1} {
    set x [expr {[deviceX [expr {$sign < 0 ? 2 : 9}]] + 3.0 * -$sign}]
    set yBus [dict get $southY $net]
    via3 $x $yBus
    spanAdd southSpan $net $x
    rect metal3 $x [expr {$yBus - 0.3}] [expr {$sign * 15.67}] [expr {$yBus + 0.3}]
    column $net $x $yBus $pRail
}

foreach {net y} $southY {
    lassign $southSpan($net) low high
    hbar metal4 [expr {$low - 0.6}] [expr {$high + 0.6}] $y 0.6
}

foreach net [array names trackSpan] {
    lassign $trackSpan($net) low high
    hbar metal2 [expr {$low - 0.6}] [expr {$high + 0.6}] [trackY $net] 0.4
}

# VSSA: corner dummies' plates to both nfet rails
foreach x [list $ringX [expr {-$ringX}]] {
    vbar metal3 $x [unitY 5] [expr {$northRail + 0.2}] 1.0
    vbar metal3 $x [expr {$nRail - 0.2}] [unitY 0] 1.0
    foreach y [list $nRail $northRail] {
        square metal1 $x $y 0.4
        via1 $x $y
        via2 $x $y
    }
}

# PORTS
foreach {net y} $northY {
    if {$net in {AN AP}} {
        lassign $northSpan($net) low high
        pin $net metal3 [expr {$net eq "AN" ? $low - 0.45 : $high + 0.45}] $y
    }
}
foreach net {OUTP OUTN} {
    lassign $southSpan($net) low high
    pin $net metal4 [expr {$net eq "OUTP" ? $low - 0.45 : $high + 0.45}] [dict get $southY $net]
}
foreach net {INP VREFP VREFN P1D P1DB P2D Y1} {
    lassign $trackSpan($net) low high
    pin $net metal2 [expr {$low - 0.45}] [trackY $net]
}
foreach net {INN Y1B} {
    lassign $trackSpan($net) low high
    pin $net metal2 [expr {$high + 0.45}] [trackY $net]
}
pin VCMI metal2 -13.95 $vcmiY
pin P1 metal2 -12.45 $p1Y
pin P2 metal2 -6.45 $p2Y
pin VDDA metal1 [expr {-$pEnd}] $pRail
pin VSSA metal3 $ringX [expr {[unitY 5] + 6.0}]

# P2DB is a port of the schematic that no device uses
hbar metal2 -17.0 -15.6 [trackY P2D] 0.4
pin P2DB metal2 -16.3 [trackY P2D]

select top cell
gds write build/layout/jurma_sc1.gds
quit -noprompt
