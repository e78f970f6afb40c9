load jurma_chop
units microns
box 0 0 0 0

source layout/draw.tcl

# SUBSTRATE AND WELL TAPS
proc tap {kind x y1 y2} {
    if {$kind eq "N"} { set diffusion nsubdiff; set contact nsc } \
    else              { set diffusion psubdiff; set contact psc }
    rect $diffusion [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# The pfets are 4 fingers of 4 um with their gate contacts below. The nfets are separate fingers
# of 4 um, two for each output switch and one for each input switch. Two fingers of l = 0.15 um in
# one generated nfet get their gate contacts alternately above and below, which these rows have no
# room to wire.
set pfet [generate sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 4 guard 0 topc 0 botc 1]
set nfet [generate sky130_fd_pr__nfet_01v8_lvt w 4 l 0.15 nf 1 guard 0 topc 1 botc 0]

# FLOOR PLAN
# Four columns, P side left and N side mirrored right. Top to bottom: the output pfets in their
# n-well, the four output gate trunks, the output nfets, the input gate trunks and the input
# switches. Source and drain strips reach metal2 trunks on the far side of each row.
set columnX {-5.325 -1.775 1.775 5.325}
set trackPitch 0.6
set trunkWidth 0.3
set clearance 0.55 ;# strip end or gate pad to its first trunk

set pfetY 0.0
set pfetPadY [expr {$pfetY - 2.32}]
set pfetTrack [expr {$pfetY + 2.0 + $clearance}]
proc pfetTrunkY {k} { global pfetTrack trackPitch; return [expr {$pfetTrack + $k * $trackPitch}] }

set gateTrack [expr {$pfetPadY - $clearance}]
proc gateTrunkY {net} {
    global gateTrack trackPitch
    return [expr {$gateTrack - [lsearch {CHN CHBN CHB CH} $net] * $trackPitch}]
}

set outputPadY [expr {[gateTrunkY CH] - $clearance}]
set outputY [expr {$outputPadY - 2.275}]
set outputTrack [expr {$outputY - 2.0 - $clearance}]
proc outputTrunkY {k} { global outputTrack trackPitch; return [expr {$outputTrack - $k * $trackPitch}] }

# a VSSA trunk on track 3 keeps the input phases off the outputs
set inputGateTrack [expr {[outputTrunkY 3] - $trackPitch}]
proc inputGateY {net} {
    global inputGateTrack trackPitch
    return [expr {$inputGateTrack - [lsearch {CHBI CHI} $net] * $trackPitch}]
}

set inputPadY [expr {[inputGateY CHI] - $clearance}]
set inputY [expr {$inputPadY - 2.275}]
set inputTrack [expr {$inputY - 2.0 - $clearance}]
proc inputTrunkY {k} { global inputTrack trackPitch; return [expr {$inputTrack - $k * $trackPitch}] }

set tapX 7.5
set innerSpine 8.4
set outerSpine 9.3
set edge 9.7

# trunk extents by key, widened as vias are dropped on them
array set span {}
proc reach {key x} {
    global span
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    } else {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
}

# metal1 from a strip end to its trunk
proc riser {x yStrip yTrunk key} {
    vbar metal1 $x $yStrip $yTrunk 0.23
    via1 $x $yTrunk
    reach $key $x
}

# OUTPUT PFETS
# strips alternate between the V net (outer) and the O net. The V nets share the middle track,
# and OP and ON swap tracks between the rows, so that both outputs see the same wiring.
set pfetTracks {OP 0 VP 1 VN 1 ON 2}
set nfetTracks {ON 0 VP 1 VN 1 OP 2}
set pfetNames {XOAPP XOBPP XOBNP XOANP}
set vNets {VP VP VN VN}
set oNets {OP ON OP ON}
set pfetGates {CHN CHBN CHBN CHN}
set outputGates {CH CHB CHB CH}
for {set c 0} {$c < 4} {incr c} {
    set x [lindex $columnX $c]
    set v [lindex $vNets $c]
    set o [lindex $oNets $c]
    place $pfet [lindex $pfetNames $c] $x [expr {$pfetY - 0.18}]
    foreach k {0 1 2 3 4} {
        set xs [expr {$x + ($k - 2) * 0.64}]
        set net [expr {$k % 2 == 0 ? $v : $o}]
        riser $xs [expr {$pfetY + 1.9}] [pfetTrunkY [dict get $pfetTracks $net]] P,$net
    }
    set gate [lindex $pfetGates $c]
    hbar metal1 [expr {$x - 1.115}] [expr {$x + 1.115}] $pfetPadY 0.23
    vbar metal1 $x $pfetPadY [gateTrunkY $gate] 0.26
    via1 $x [gateTrunkY $gate]
}

# OUTPUT NFETS
set nfetNames {XOAPN XOBPN XOBNN XOANN}
for {set c 0} {$c < 4} {incr c} {
    set x [lindex $columnX $c]
    set v [lindex $vNets $c]
    set o [lindex $oNets $c]
    set name [lindex $nfetNames $c]
    foreach finger {0 1} side {-1 1} {
        set xf [expr {$x + 0.7 * $side}]
        place $nfet ${name}_$finger $xf [expr {$outputY + 0.155}]
        riser [expr {$xf + 0.22 * $side}] [expr {$outputY - 1.9}] [outputTrunkY [dict get $nfetTracks $v]] N,$v
        riser [expr {$xf - 0.22 * $side}] [expr {$outputY - 1.9}] [outputTrunkY [dict get $nfetTracks $o]] N,$o
    }
    set gate [lindex $outputGates $c]
    hbar metal1 [expr {$x - 0.845}] [expr {$x + 0.845}] $outputPadY 0.23
    vbar metal1 $x $outputPadY [gateTrunkY $gate] 0.26
    via1 $x [gateTrunkY $gate]
}

# INPUT SWITCHES
# The halves are mirrored, so the left tracks hold GP, AP, AN and the right ones GN, AN, AP, and
# AP and AN cross at the axis.
set inputNames {XIAP XIBP XIBN XIAN}
set inputStrips {{AP GP} {GP AN} {AP GN} {GN AN}}
set inputGates {CHI CHBI CHBI CHI}
set inputTracks(L) {GP 0 AP 1 AN 2}
set inputTracks(R) {GN 0 AN 1 AP 2}
for {set c 0} {$c < 4} {incr c} {
    set x [lindex $columnX $c]
    set half [expr {$c < 2 ? "L" : "R"}]
    place $nfet [lindex $inputNames $c] $x [expr {$inputY + 0.155}]
    foreach dx {-0.22 0.22} net [lindex $inputStrips $c] {
        riser [expr {$x + $dx}] [expr {$inputY - 1.9}] \
            [inputTrunkY [dict get $inputTracks($half) $net]] I$half,$net
    }
    set gate [lindex $inputGates $c]
    vbar metal1 $x $inputPadY [inputGateY $gate] 0.26
    via1 $x [inputGateY $gate]
}

# AP crosses on metal3 at the axis, AN on metal1 beside it
set crossing 0.6
via2 0 [inputTrunkY 1]
via2 0 [inputTrunkY 2]
vbar metal3 0 [expr {[inputTrunkY 2] - 0.2}] [expr {[inputTrunkY 1] + 0.2}] 0.4
reach IL,AP 0
reach IR,AP 0
set crossingY [expr {([inputTrunkY 1] + [inputTrunkY 2]) / 2.0}]
via1 [expr {-$crossing}] [inputTrunkY 2]
via1 $crossing [inputTrunkY 1]
vbar metal1 [expr {-$crossing}] [inputTrunkY 2] $crossingY 0.26
hbar metal1 [expr {-$crossing - 0.13}] [expr {$crossing + 0.13}] $crossingY 0.23
vbar metal1 $crossing $crossingY [inputTrunkY 1] 0.26
reach IL,AN [expr {-$crossing}]
reach IR,AN $crossing

# WELL AND TAPS
rect nwell [expr {-$tapX - 0.45}] [expr {$pfetY - 2.55}] [expr {$tapX + 0.45}] [expr {$pfetY + 2.4}]
set vddaY [pfetTrunkY 3]
set vssaY [inputTrunkY 3]
set shieldY [outputTrunkY 3]
foreach x [list [expr {-$tapX}] $tapX] {
    tap N $x [expr {$pfetY - 2.0}] [expr {$pfetY + 2.0}]
    vbar metal1 $x [expr {$pfetY + 1.9}] $vddaY 0.23
    via1 $x $vddaY
    tap P $x [expr {$inputY - 2.0}] [expr {$outputY + 2.0}]
    vbar metal1 $x [expr {$inputY - 1.9}] $vssaY 0.23
    via1 $x $vssaY
    via1 $x $shieldY
}
hbar metal2 [expr {-$tapX - 0.2}] [expr {$tapX + 0.2}] $vddaY $trunkWidth
hbar metal2 [expr {-$tapX - 0.2}] [expr {$tapX + 0.2}] $vssaY $trunkWidth
hbar metal2 [expr {-$tapX - 0.2}] [expr {$tapX + 0.2}] $shieldY $trunkWidth

# OUTPUT SPINES
# VP and OP leave on the left, VN and ON on the right, joining the trunks of both rows
foreach {net x} [list \
        VP [expr {-$innerSpine}] \
        OP [expr {-$outerSpine}] \
        VN $innerSpine \
        ON $outerSpine] {
    set yTop [pfetTrunkY [dict get $pfetTracks $net]]
    set yBottom [outputTrunkY [dict get $nfetTracks $net]]
    via2 $x $yTop
    via2 $x $yBottom
    vbar metal3 $x [expr {$yBottom - 0.2}] [expr {$yTop + 0.2}] 0.4
    reach P,$net $x
    reach N,$net $x
}

# TRUNKS
foreach {key y} [list \
        P,OP [pfetTrunkY 0] P,VP [pfetTrunkY 1] P,VN [pfetTrunkY 1] P,ON [pfetTrunkY 2] \
        N,ON [outputTrunkY 0] N,VP [outputTrunkY 1] N,VN [outputTrunkY 1] N,OP [outputTrunkY 2] \
        IL,GP [inputTrunkY 0] IL,AP [inputTrunkY 1] IL,AN [inputTrunkY 2] \
        IR,GN [inputTrunkY 0] IR,AN [inputTrunkY 1] IR,AP [inputTrunkY 2]] {
    lassign $span($key) low high
    if {$key eq "IL,GP" || $key eq "IL,AP"} { set low [expr {-$edge}] }
    if {$key eq "IR,GN" || $key eq "IR,AN"} { set high $edge }
    hbar metal2 [expr {$low - 0.2}] [expr {$high + 0.2}] $y $trunkWidth
}

# gate trunks run edge to edge, so that both phases see the same wiring
foreach net {CHN CHBN CHB CH} {
    hbar metal2 [expr {-$edge - 0.2}] [expr {$edge + 0.2}] [gateTrunkY $net] $trunkWidth
}
foreach net {CHBI CHI} {
    hbar metal2 [expr {-$edge - 0.2}] [expr {$edge + 0.2}] [inputGateY $net] $trunkWidth
}

# PORTS
set spineY [expr {([pfetTrunkY 0] + [outputTrunkY 0]) / 2.0}]
pin VP metal3 [expr {-$innerSpine}] $spineY
pin OP metal3 [expr {-$outerSpine}] $spineY
pin VN metal3 $innerSpine $spineY
pin ON metal3 $outerSpine $spineY
foreach net {CHN CHBN CHB CH} {
    pin $net metal2 [expr {-$edge}] [gateTrunkY $net]
}
foreach net {CHBI CHI} {
    pin $net metal2 [expr {-$edge}] [inputGateY $net]
}
pin GP metal2 [expr {-$edge}] [inputTrunkY 0]
pin AP metal2 [expr {-$edge}] [inputTrunkY 1]
pin GN metal2 $edge [inputTrunkY 0]
pin AN metal2 $edge [inputTrunkY 1]
pin VDDA metal2 0 $vddaY
pin VSSA metal2 0 $vssaY

select top cell
puts "jurma_chop: [box width] x [box height] um"
gds write build/layout/jurma_chop.gds
quit -noprompt
