# FLOOR PLAN
# Bottom to top: four rows of folding sinks (XMN1/XMN1C in rows 1 and 4, XMN2/XMN2C in rows 2 and 3,
# each row symmetric about XMNA), the interdigitated input pair in its own n-well, the NMOS and PMOS
# cascodes, and two rows of PMOS mirrors with XMP5/XMP6 interleaved. The CMFB capacitors and their
# switches sit left (P side) and right (N side), mirrored. Every row has metal2 trunks above and below
# it, and metal3 spines at both sides join the trunks of a net.

set OUT build/layout/jurma_ota.gds
file mkdir build/layout

# HELPERS
proc r5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc B {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [r5 $x1]um [r5 $y1]um [r5 $x2]um [r5 $y2]um
}
proc P {layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; paint $layer }
# via stacks centred at x y
proc V1 {x y} {
    P m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    P m2 [expr {$x-0.16}] [expr {$y-0.15}] [expr {$x+0.16}] [expr {$y+0.15}]
    P via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    P m2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
    P m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    P via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    P m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    P m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    P via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc LBL {name layer x1 y1 x2 y2} {
    # a small label inside the wire
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    B [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
    label $name c $layer
    port make
}

# DEVICES
# key -> generator, w, l, gate-to-poly-contact distance
set DEV [dict create \
    NS  {sky130_fd_pr__nfet_01v8     1.2  4    0.275} \
    NCS {sky130_fd_pr__nfet_01v8     0.95 1.5  0.275} \
    NB  {sky130_fd_pr__nfet_01v8     0.42 6    0.275} \
    PM  {sky130_fd_pr__pfet_01v8     1.05 2    0.32} \
    PL  {sky130_fd_pr__pfet_01v8_lvt 5    1    0.32} \
    PCL {sky130_fd_pr__pfet_01v8_lvt 1    4    0.32} \
    SWN {sky130_fd_pr__nfet_01v8_lvt 0.42 0.15 0.275} \
    SWP {sky130_fd_pr__pfet_01v8_lvt 0.42 0.35 0.32} \
]
# the generators' own cells are made once in a scratch cell, then placed with getcell
load jurma_ota_scratch
box values 0 0 0 0
set CELLS [dict create]
proc devcell {key nf} {
    global DEV CELLS
    if {[dict exists $CELLS $key,$nf]} { return [dict get $CELLS $key,$nf] }
    lassign [dict get $DEV $key] gen w l gtp
    set p [sky130::${gen}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    dict set p botc 1
    load jurma_ota_scratch
    box values 0 0 0 0
    magic::gencell sky130::$gen tmp_${key}_$nf {*}$p
    set def [instance list celldef tmp_${key}_$nf]
    dict set CELLS $key,$nf $def
    load jurma_ota
    return $def
}
proc geo {key} {
    # w, l, gtp, finger pitch, y of the gate centre above the cell origin
    lassign [dict get $::DEV $key] gen w l gtp
    return [list $w $l $gtp [expr {$l + 0.29}] [expr {($gtp + 0.035) / 2.0}] $gen]
}

load jurma_ota
box values 0 0 0 0

# ROWS
# A row is a list of units {name key nf colnets gatenet}; nf+1 contact columns.
# Neighbouring units of the same device type share their end column when its net agrees.
# {tap P|N net} is a substrate or well tap.
set ROWS [dict create]
set NAMECOUNT [dict create]
set TRUNKS [dict create] ;# row,net -> {y x1 x2}

proc rowwidth {units} {
    # width of the row from its first to its last column (dry run of placement)
    return [placerow "" 0 0 $units 0]
}

proc placerow {rname Y x0 units draw} {
    global NAMECOUNT
    set x $x0
    set prevnet ""
    set prevgen ""
    set first 1
    set cols {}
    set gates {}
    set taps {}
    set hwmax 0
    set padmin 1e9
    foreach u $units {
        if {[lindex $u 0] eq "tap"} {
            lassign $u - kind net
            if {!$first} { set x [expr {$x + 0.9}] }
            lappend taps [list $x $kind $net]
            lappend cols [list $x $net 0]
            set prevnet ""
            set prevgen tap
            set first 0
            set x [expr {$x + 0.9}]
            continue
        }
        lassign $u name key nf cnets gnet
        lassign [geo $key] w l gtp dx gc gen
        set hw [expr {$w / 2.0}]
        if {$hw > $hwmax} { set hwmax $hw }
        if {!$first} {
            if {$prevgen eq "tap"} {
                set x $x
            } elseif {[lindex $cnets 0] ne $prevnet || $gen ne $prevgen || $w != $prevw || $l < 0.5} {
                set x [expr {$x + ($gen eq $prevgen ? 0.9 : 1.6)}]
            }
        }
        set X0 [expr {$x + $nf * $dx / 2.0}]
        if {$draw} {
            set def [devcell $key $nf]
            set k 0
            if {[dict exists $NAMECOUNT $name]} { set k [dict get $NAMECOUNT $name] }
            dict set NAMECOUNT $name [expr {$k + 1}]
            box values 0 0 0 0
            getcell $def child 0 0 parent [r5 $X0]um [r5 [expr {$Y - $gc}]]um
            identify ${name}_$k
        }
        for {set j 0} {$j <= $nf} {incr j} {
            lappend cols [list [expr {$x + $j * $dx}] [lindex $cnets $j] $hw]
        }
        set pad [expr {$Y - $hw - $gtp}]
        if {$pad < $padmin} { set padmin $pad }
        set hl [expr {max($l / 2.0 - 0.02, 0.115)}]
        lappend gates [list [expr {$x + $dx / 2.0 - $hl}] [expr {$x + ($nf - 0.5) * $dx + $hl}] \
            $pad $X0 $gnet $key]
        set x [expr {$x + $nf * $dx}]
        set prevnet [lindex $cnets end]
        set prevgen $gen
        set prevw $w
        set first 0
    }
    if {!$draw} { return [expr {$x - $x0}] }
    return [list $cols $gates $taps $hwmax $padmin]
}

# Draw a row with its gate centres on Y, columns starting at x0.
# up: trunk nets above (in order, lowest first); dn: gate trunk nets below (highest first).
# Returns the y of the top of the row's space (above the last up trunk).
proc drawrow {rname Y x0 units up dn {well ""}} {
    global TRUNKS ROWS
    lassign [placerow $rname $Y $x0 $units 1] cols gates taps hwmax padmin
    # trunk heights
    set ytr [dict create]
    set k 0
    foreach n $up {
        dict set ytr $n [expr {$Y + $hwmax + 0.75 + $k * 0.8}]
        incr k
    }
    set k 0
    foreach n $dn {
        dict set ytr G$n [expr {$padmin - 0.75 - $k * 0.8}]
        incr k
    }
    set xs {}
    # contact columns (and taps) rise on metal1 to their trunk
    foreach c $cols {
        lassign $c x net hw
        if {$hw == 0} { set hw [expr {min($hwmax, 0.6)}] }
        lappend xs $x
        set yt [dict get $ytr $net]
        P m1 [expr {$x - 0.115}] [expr {$Y + $hw - 0.1}] [expr {$x + 0.115}] [expr {$yt + 0.16}]
        V1 $x $yt
        addtrunk $rname $net $yt $x
    }
    # gates: a metal1 bar over the unit's gate contacts, and a drop to the gate trunk
    foreach g $gates {
        lassign $g x1 x2 pad xc net key
        P m1 $x1 [expr {$pad - 0.115}] $x2 [expr {$pad + 0.115}]
        set yt [dict get $ytr G$net]
        P m1 [expr {$xc - 0.13}] [expr {$yt - 0.16}] [expr {$xc + 0.13}] $pad
        V1 $xc $yt
        addtrunk $rname G$net $yt $xc
    }
    # taps
    foreach t $taps {
        lassign $t x kind net
        set h [expr {min($hwmax, 0.6)}]
        if {$h < 0.3} { set h 0.3 }
        if {$kind eq "N"} { set d nsubdiff; set c nsc } else { set d psubdiff; set c psc }
        P $d [expr {$x - 0.21}] [expr {$Y - $h}] [expr {$x + 0.21}] [expr {$Y + $h}]
        P $c [expr {$x - 0.085}] [expr {$Y - $h + 0.06}] [expr {$x + 0.085}] [expr {$Y + $h - 0.06}]
        P li [expr {$x - 0.085}] [expr {$Y - $h - 0.02}] [expr {$x + 0.085}] [expr {$Y + $h + 0.02}]
        P mcon [expr {$x - 0.085}] [expr {$Y - $h + 0.06}] [expr {$x + 0.085}] [expr {$Y + $h - 0.06}]
        P m1 [expr {$x - 0.115}] [expr {$Y - $h}] [expr {$x + 0.115}] [expr {$Y + $h}]
    }
    set xl [expr {[tcl::mathfunc::min {*}$xs] - 0.21}]
    set xr [expr {[tcl::mathfunc::max {*}$xs] + 0.21}]
    if {$well ne ""} {
        P nwell [expr {$xl - 0.4}] [expr {$Y - $hwmax - 0.7}] [expr {$xr + 0.4}] [expr {$Y + $hwmax + 0.45}]
    }
    set ytop [expr {$Y + $hwmax + 0.75 + ([llength $up] - 1) * 0.8 + 0.2}]
    set ybot [expr {$padmin - 0.75 - ([llength $dn] - 1) * 0.8 - 0.2}]
    dict set ROWS $rname [list $xl $xr $ybot $ytop $Y]
    return $ytop
}

proc addtrunk {rname net y x} {
    global TRUNKS
    set key $rname,$net
    if {[dict exists $TRUNKS $key]} {
        lassign [dict get $TRUNKS $key] y0 a b
        dict set TRUNKS $key [list $y0 [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set TRUNKS $key [list $y $x $x]
    }
}
# extend a trunk to x and drop a via2 there (to a metal3 spine)
proc tap2 {rname net x {via 1}} {
    global TRUNKS
    lassign [dict get $TRUNKS $rname,$net] y a b
    dict set TRUNKS $rname,$net [list $y [expr {min($a, $x - 0.25)}] [expr {max($b, $x + 0.25)}]]
    if {$via} { V2 $x $y }
    return $y
}
proc trunky {rname net} { return [lindex [dict get $::TRUNKS $rname,$net] 0] }
proc paintrunks {} {
    global TRUNKS
    dict for {k v} $TRUNKS {
        lassign $v y a b
        P m2 [expr {$a - 0.2}] [expr {$y - 0.15}] [expr {$b + 0.2}] [expr {$y + 0.15}]
    }
}
# height of a row below and above its gate line
proc rowspan {units up dn} {
    set hw 0; set pad 0
    foreach u $units {
        if {[lindex $u 0] eq "tap"} continue
        lassign [geo [lindex $u 1]] w l gtp
        set hw [expr {max($hw, $w / 2.0)}]
        set pad [expr {max($pad, $w / 2.0 + $gtp)}]
    }
    set below [expr {$pad + 0.75 + ([llength $dn] - 1) * 0.8 + 0.2}]
    set above [expr {$hw + 0.75 + ([llength $up] - 1) * 0.8 + 0.2}]
    return [list $below $above]
}

# UNIT LISTS
# folding sinks: A XMN1 (FP, VBN), B XMN2 (FN, VBN), C XMN1C (FP, CMC), D XMN2C (FN, CMC),
# N XMNA (RN, VBN); c and d are the single odd fingers of XMN1C and XMN2C.
set U(A) {XMN1 NS 2 {VSSA FP VSSA} VBN}
set U(B) {XMN2 NS 2 {VSSA FN VSSA} VBN}
set U(C) {XMN1C NS 2 {VSSA FP VSSA} CMC}
set U(D) {XMN2C NS 2 {VSSA FN VSSA} CMC}
set U(N) {XMNA NS 2 {VSSA RN VSSA} VBN}
set U(c) {XMN1C NS 1 {FP VSSA} CMC}
set U(d) {XMN2C NS 1 {VSSA FN} CMC}
# input pair: a XMP1 (FN, INP), b XMP2 (FP, INN)
set U(a) {XMP1 PL 2 {TAIL FN TAIL} INP}
set U(b) {XMP2 PL 2 {TAIL FP TAIL} INN}
# PMOS mirrors, gate IBIAS: T tail, 5/6 sources, M diode, R XMPA, Q XMPB
set U(T) {XMPT PM 2 {VDDA TAIL VDDA} IBIAS}
set U(5) {XMP5 PM 2 {VDDA SP VDDA} IBIAS}
set U(6) {XMP6 PM 2 {VDDA SN VDDA} IBIAS}
set U(M) {XMPD PM 2 {VDDA IBIAS VDDA} IBIAS}
set U(R) {XMPA PM 2 {VDDA RP VDDA} IBIAS}
set U(Q) {XMPB PM 2 {VDDA VBNC VDDA} IBIAS}
# "|" in a pattern is a tap (within 15 um of every diffusion, LU.2 and LU.3)
proc units {pattern tap} {
    global U
    set l [list $tap]
    foreach ch [split [string map {" " ""} $pattern] ""] {
        if {$ch eq "|"} { lappend l $tap } else { lappend l $U($ch) }
    }
    lappend l $tap
    return $l
}
proc alt {n a b} {
    # n columns alternating a, b
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l [expr {$i % 2 ? $b : $a}] }
    return $l
}

set PT  {tap P VSSA}
set NTV {tap N VDDA}
set NTT {tap N TAIL}

set S1 [units "cAC|ACA|CAC|ACA|CA" $PT]
set S2 [units "BDB|DBD|BDB|DBD|BD" $PT]
set S3 [units "DBD|BDB|NBD|BDB|DBd" $PT]
set S4 [units "ACA|CAC|ACA|CAC|AC" $PT]
set IP [units "abbaabba|abbaabba" $NTT]
set NC [list $PT \
    {XMNB NB 1 {VSSA VBNC} VBNC} $PT \
    [list XMN3 NCS 15 [alt 16 FP OUTP] VBNC] $PT \
    {XMNAC NCS 1 {RN VBN} VBNC} $PT \
    [list XMN4 NCS 15 [alt 16 OUTN FN] VBNC] $PT \
    {XMNC NB 1 {VBPC VSSA} VBNC} $PT]
set PC [list $NTV \
    {XMPC PCL 1 {VDDA VBPC} VBPC} $NTV \
    [list XMP3 PL 15 [alt 16 SP OUTP] VBPC] $NTV \
    {XMPAC PL 1 {RP VBN} VBPC} $NTV \
    [list XMP4 PL 15 [alt 16 OUTN SN] VBPC] $NTV]
set M1 [units "T56T6|5TMT5|6T6RT|M56T6|5TMT5|6T56T|T" $NTV]
set M2 [units "T65T5|6TMT6|5TQT5|6T65T|M5T65|TT65T|T" $NTV]

# the fold nets lowest, VSSA above them as a shield from the gate trunks of the next row
set upSP {FP VSSA}
set upSN {FN VSSA}
set upS3 {RN FN VSSA}
set dnS  {VBN CMC}
set upIP {FP TAIL FN}
set dnIP {INP INN}
# OUTP and OUTN with like neighbours, a supply between them
set upNC {RN VBN FP OUTP VSSA OUTN FN VBNC VBPC}
set dnNC {VBNC}
set upPC {RP VBN SP OUTP VDDA OUTN SN VBPC}
set dnPC {VBPC}
set upM1 {VDDA IBIAS TAIL SP SN RP}
set upM2 {VDDA IBIAS TAIL SP SN VBNC}
set dnM  {IBIAS}

# CMFB switches, P side (left) and N side (right); each device stands alone
proc swrow {side kind} {
    if {$side eq "L"} { set o OUTP; set t TP; set b BP; set i1 1; set i5 5; set i2 2; set i6 6 } \
    else              { set o OUTN; set t TN; set b BN; set i1 3; set i5 7; set i2 4; set i6 8 }
    if {$kind eq "N"} { set k SWN; set ga P1; set gb P2; set tp {tap P VSSA} } \
    else              { set k SWP; set ga P1B; set gb P2B; set tp {tap N VDDA} }
    set l [list \
        [list XS$i1$kind $k 1 [list $o $t] $ga] \
        [list XS$i5$kind $k 1 [list $t VCM] $gb] \
        [list XS$i2$kind $k 1 [list CMC $b] $ga] \
        [list XS$i6$kind $k 1 [list $b VBN] $gb]]
    if {$side eq "L"} { return [concat [list $tp] $l] }
    # mirror for the right side: reverse order and column order
    set r {}
    foreach u [lreverse $l] {
        lassign $u n k nf c g
        lappend r [list $n $k $nf [lreverse $c] $g]
    }
    return [concat $r [list $tp]]
}
set upSWL {OUTP TP VCM CMC BP VBN}
set upSWR {OUTN TN VCM CMC BN VBN}
set dnSWN {P1 P2}
set dnSWP {P1B P2B}

# PLACE ROWS
set XC 80.0
proc centred {units} { return [expr {$::XC - [rowwidth $units] / 2.0}] }
set y 0.0
set Ytop 0
foreach {rn units up dn well} [list \
        S1 $S1 $upSP $dnS "" \
        S2 $S2 $upSN $dnS "" \
        S3 $S3 $upS3 $dnS "" \
        S4 $S4 $upSP $dnS ""] {
    lassign [rowspan $units $up $dn] below above
    set Y [expr {$y + $below + 0.3}]
    set y [drawrow $rn $Y [centred $units] $units $up $dn $well]
}
set ybandlo $y
# middle band
foreach {rn units up dn well} [list \
        IP $IP $upIP $dnIP TAIL \
        NC $NC $upNC $dnNC "" \
        PC $PC $upPC $dnPC VDDA] {
    lassign [rowspan $units $up $dn] below above
    set Y [expr {$y + $below + 0.3}]
    if {$rn eq "IP"} { set Y [expr {$Y + 0.5}] }
    if {$rn eq "NC"} { set Y [expr {$Y + 0.8}] }
    set y [drawrow $rn $Y [centred $units] $units $up $dn $well]
}
set ymid $y

# SPINES
# metal3 spines left and right of the middle rows (innermost first)
# mirrored where both sides have the net; VSSA shields the output spines
set SL {FP OUTP VSSA RN VBN VBNC TAIL SP RP VDDA CMC}
set SR {FN OUTN VSSA VBPC VBN IBIAS SN VDDA CMC}
lassign [dict get $ROWS NC] ncxl ncxr
set SPX [dict create]
set k 0
foreach n $SL { dict set SPX L,$n [expr {$ncxl - 1.2 - $k * 1.0}]; incr k }
set k 0
foreach n $SR { dict set SPX R,$n [expr {$ncxr + 1.2 + $k * 1.0}]; incr k }
set SPY [dict create] ;# side,net -> list of y to join
proc spinepoint {side net y} {
    global SPY
    dict lappend SPY $side,$net $y
}
set xbL [expr {[dict get $SPX L,[lindex $SL end]] - 1.0}]
set xbR [expr {[dict get $SPX R,[lindex $SR end]] + 1.0}]

# CMFB BLOCKS
# switches in two rows (NMOS, then PMOS in a VDDA well), the capacitors above them:
# the sense capacitor (10 x 10) outside, the stored one (7 x 7) inside.
proc mimcell {w} {
    global CELLS
    if {[dict exists $CELLS MIM,$w]} { return [dict get $CELLS MIM,$w] }
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    load jurma_ota_scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 tmp_mim_$w {*}$p
    set def [instance list celldef tmp_mim_$w]
    dict set CELLS MIM,$w $def
    load jurma_ota
    return $def
}
set upSWN_L {OUTP TP VCM CMC BP VBN VSSA}
set upSWN_R {OUTN TN VCM CMC BN VBN VSSA}
set upSWP_L {OUTP TP VCM CMC BP VBN VDDA}
set upSWP_R {OUTN TN VCM CMC BN VBN VDDA}
set capw 22.6
set blockxo(L) [expr {$xbL - $capw}]
set blockxo(R) [expr {$xbR + $capw}]
foreach side {L R} {
    set xb [expr {$side eq "L" ? $xbL : $xbR}]
    set y $ybandlo
    foreach kind {N P} {
        set units [swrow $side $kind]
        set up [set upSW${kind}_$side]
        set dn [expr {$kind eq "N" ? $dnSWN : $dnSWP}]
        set wl [rowwidth $units]
        set x0 [expr {$side eq "L" ? $xb - 0.8 - $wl : $xb + 0.8}]
        lassign [rowspan $units $up $dn] below above
        set Y [expr {$y + $below + 0.3 + ($kind eq "P" ? 0.6 : 0.0)}]
        set y [drawrow SW$kind$side $Y $x0 $units $up $dn [expr {$kind eq "P" ? "VDDA" : ""}]]
        # trunks span the whole block
        dict for {key v} $TRUNKS {
            if {[string match SW$kind$side,* $key]} {
                lassign [split $key ,] r n
                addtrunk $r $n [lindex $v 0] $blockxo($side)
                addtrunk $r $n [lindex $v 0] $xb
            }
        }
    }
    # capacitors: bottoms level, 1.6 um over the switch trunks
    set yc0 [expr {$y + 2.8}]
    if {$side eq "L"} {
        set cxs [expr {$xb - 0.6 - 4.43}]
        set cxc [expr {$cxs - 4.43 - 1.3 - 5.93}]
        set tx [expr {$cxs - 1.5}]; set bx [expr {$cxs + 2.5}]
        set o OUTP; set t TP; set b BP; set nc XCCP; set ns XCSP
        set orient h
        set topx1 [expr {$cxc - 4.07}]; set topx2 [expr {$cxc + 5.53}]
        set spx [dict get $SPX L,OUTP]
    } else {
        set cxs [expr {$xb + 0.6 + 4.43}]
        set cxc [expr {$cxs + 4.43 + 1.3 + 5.93}]
        set tx [expr {$cxs + 1.5}]; set bx [expr {$cxs - 2.5}]
        set o OUTN; set t TN; set b BN; set nc XCCN; set ns XCSN
        set orient h
        set topx1 [expr {$cxc - 5.53}]; set topx2 [expr {$cxc + 4.07}]
        set spx [dict get $SPX R,OUTN]
    }
    box values 0 0 0 0
    if {$side eq "L"} {
        getcell [mimcell 10] h child 0 0 parent [r5 $cxc]um [r5 [expr {$yc0 + 5.2}]]um
        identify ${nc}_0
        getcell [mimcell 7] child 0 0 parent [r5 $cxs]um [r5 [expr {$yc0 + 3.7}]]um
        identify ${ns}_0
        set tpx1 [expr {$cxs - 4.03}]; set tpx2 [expr {$cxs + 2.57}]
    } else {
        getcell [mimcell 10] child 0 0 parent [r5 $cxc]um [r5 [expr {$yc0 + 5.2}]]um
        identify ${nc}_0
        getcell [mimcell 7] h child 0 0 parent [r5 $cxs]um [r5 [expr {$yc0 + 3.7}]]um
        identify ${ns}_0
        set tpx1 [expr {$cxs - 2.57}]; set tpx2 [expr {$cxs + 4.03}]
    }
    # sense capacitor: top plate (OUT) on metal4 over the stored capacitor to the OUT spine
    set yo [expr {$yc0 + 5.2 + 3.3}]
    P m4 [expr {min($topx1 + 0.5, $spx)}] [expr {$yo - 0.3}] [expr {max($topx2 - 0.5, $spx)}] [expr {$yo + 0.3}]
    V3 $spx $yo
    spinepoint $side $o $yo
    # sense capacitor bottom plate (CMC) and stored capacitor bottom plate (B) down on metal3
    foreach {x net ytop} [list $cxc CMC [expr {$yc0 + 0.1}] $bx $b [expr {$yc0 + 0.1}]] {
        set ylo 1e9
        foreach kind {N P} { set ylo [expr {min($ylo, [trunky SW$kind$side $net])}] }
        P m3 [expr {$x - 0.25}] [expr {$ylo - 0.25}] [expr {$x + 0.25}] $ytop
        foreach kind {N P} { V2 $x [trunky SW$kind$side $net] }
    }
    # stored capacitor top plate (T): metal4 down past the capacitor, via3, metal3 to the trunks
    set yv [expr {$yc0 - 1.9}]
    P m4 [expr {$tx - 0.3}] [expr {$yv - 0.25}] [expr {$tx + 0.3}] [expr {$yc0 + 1.5}]
    V3 $tx $yv
    set ylo [expr {min([trunky SWN$side $t], [trunky SWP$side $t])}]
    P m3 [expr {$tx - 0.25}] [expr {$ylo - 0.25}] [expr {$tx + 0.25}] $yv
    foreach kind {N P} { V2 $tx [trunky SW$kind$side $t] }
    # VCM of the two switch rows
    set xv [expr {$side eq "L" ? $xb - 1.2 : $xb + 1.2}]
    set y1 [trunky SWN$side VCM]
    set y2 [trunky SWP$side VCM]
    P m3 [expr {$xv - 0.25}] [expr {$y1 - 0.25}] [expr {$xv + 0.25}] [expr {$y2 + 0.25}]
    V2 $xv $y1
    V2 $xv $y2
    set blocktop($side) [expr {$yc0 + 10.4}]
}
# VCM and the phases cross between the blocks on metal4
foreach {r n} {SWNL VCM SWNL P1 SWNL P2 SWPL VCM SWPL P1B SWPL P2B} {
    set key $n
    if {$n in {P1 P2 P1B P2B}} { set key G$n }
    set rr [string range $r 0 2]
    set y [trunky ${rr}L $key]
    if {abs($y - [trunky ${rr}R $key]) > 0.001} { error "blocks not level for $n" }
    foreach side {L R} xb [list $xbL $xbR] {
        V2 $xb $y
        V3 $xb $y
    }
    P m4 [expr {$xbL - 0.25}] [expr {$y - 0.25}] [expr {$xbR + 0.25}] [expr {$y + 0.25}]
    set XLINE($n,$r) $y
}

# PMOS MIRRORS
set y [expr {max($ymid, $blocktop(L), $blocktop(R)) + 0.5}]
foreach {rn units up dn} [list M1 $M1 $upM1 $dnM M2 $M2 $upM2 $dnM] {
    lassign [rowspan $units $up $dn] below above
    set Y [expr {$y + $below + 0.3 + 0.6}]
    set y [drawrow $rn $Y [centred $units] $units $up $dn VDDA]
}

# JOIN TRUNKS TO SPINES
dict for {key v} $TRUNKS {
    lassign [split $key ,] r n
    set net $n
    if {[string index $n 0] eq "G"} { set net [string range $n 1 end] }
    lassign $v y a b
    set sides {}
    foreach s {L R} { if {[dict exists $SPX $s,$net]} { lappend sides $s } }
    if {$sides eq {}} continue
    if {[string match SW?L $r]} { set sides [lsearch -inline $sides L] }
    if {[string match SW?R $r]} { set sides [lsearch -inline $sides R] }
    if {$sides eq {}} continue
    if {$r in {S1 S2 S3 S4 M1 M2}} {
        set use {}
        foreach s $sides {
            set x [dict get $SPX $s,$net]
            if {$x >= $a && $x <= $b} { lappend use $s }
        }
        if {$use eq {}} { set use $sides }
    } else {
        # middle rows: the nearest spine
        set best ""; set bd 1e9
        foreach s $sides {
            set d [expr {abs([dict get $SPX $s,$net] - ($a + $b) / 2.0)}]
            if {$d < $bd} { set bd $d; set best $s }
        }
        set use [list $best]
    }
    foreach s $use {
        tap2 $r $n [dict get $SPX $s,$net]
        spinepoint $s $net $y
    }
}
dict for {key ys} $SPY {
    lassign [split $key ,] s net
    set x [dict get $SPX $key]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    P m3 [expr {$x - 0.25}] [expr {$y1 - 0.3}] [expr {$x + 0.25}] [expr {$y2 + 0.3}]
}
paintrunks

# PORTS
proc spinelabel {side net} {
    global SPX SPY
    set x [dict get $SPX $side,$net]
    set ys [dict get $SPY $side,$net]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    LBL $net metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
spinelabel L OUTP
spinelabel R OUTN
spinelabel L CMC
spinelabel R IBIAS
spinelabel L VDDA
spinelabel L VSSA
foreach n {INP INN} {
    lassign [dict get $TRUNKS IP,G$n] y a b
    LBL $n metal2 [expr {($a + $b) / 2.0 - 0.2}] [expr {$y - 0.2}] [expr {($a + $b) / 2.0 + 0.2}] [expr {$y + 0.2}]
}
foreach {n r} {VCM SWNL P1 SWNL P2 SWNL P1B SWPL P2B SWPL} {
    set y $XLINE($n,$r)
    LBL $n metal4 [expr {$XC - 0.25}] [expr {$y - 0.25}] [expr {$XC + 0.25}] [expr {$y + 0.25}]
}

# WRITE
select top cell
puts "jurma_ota: [box width] x [box height] (internal units of 5 nm)"
gds write $OUT
quit -noprompt
