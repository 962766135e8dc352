drc off
cellname create wavzero_core
load wavzero_core

# HELPERS

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic's own rules want the metal of both layers drawn around a via, not only
# the metal that the via itself carries.
proc cut {layer x y} {
    set below [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
    set above [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
    pad $below $x $y
    pad $above $x $y
    pad $layer $x $y 0.1
}

# one cell of the kit's generator for each set of parameters
proc device {generator args} {
    global made
    set key "$generator $args"
    if {![info exists made($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$args
        set made($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $made($key)
}

# TopVia2 with the TopMetal2 that TM2.a wants around it
proc topvia {x y} {
    pad metal7 $x $y 1.0
    pad via6 $x $y 0.95
}

proc place {name cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# ROW BUSES AND TRUNKS
# Every pin rises in metal2 to the metal3 bus of its net in its row, and metal4 trunks join the rows.

proc row {name y buses} {
    global bus
    foreach {net offset} $buses {
        set bus($name,$net) [expr {$y + $offset}]
    }
}

proc level {row net} {
    global bus
    if {![info exists bus($row,$net)]} {
        error "row $row has no bus for $net"
    }
    return $bus($row,$net)
}

proc reach {row net x} {
    global span
    if {[info exists span($row,$net)]} {
        lassign $span($row,$net) x0 x1
        set span($row,$net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set span($row,$net) [list $x $x]
    }
}

proc link {row net x y} {
    set yb [level $row $net]
    cut via1 $x $y
    cut via2 $x $yb
    set y0 [expr {min($y, $yb) - 0.15}]
    set y1 [expr {max($y, $yb) + 0.15}]
    if {$y1 - $y0 < 0.5} {
        set middle [expr {($y0 + $y1) / 2.0}]
        set y0 [expr {$middle - 0.25}]
        set y1 [expr {$middle + 0.25}]
    }
    rect metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    reach $row $net $x
}

# Narrow or short devices take their diffusion pins out sideways on a metal1 tab,
# so that the via clears the gate strip and the gate's own metal2.
proc diffusion {row net x y w l side} {
    if {$net eq "-"} return
    set yb [level $row $net]
    set room [expr {max(0.0, $w / 2.0 - 0.22)}]
    set py [expr {min(max($yb, $y - $room), $y + $room)}]
    if {$w < 0.5 || $l < 1} {
        set tx [expr {$x + $side * 0.4}]
        set tall [expr {min(0.15, $w / 2.0 - 0.07)}]
        rect metal1 $x [expr {$py - $tall}] $tx [expr {$py + $tall}]
        set x $tx
    }
    link $row $net $x $py
}

proc gate {row net x y w l {dx 0}} {
    if {$net eq "-"} return
    set yb [level $row $net]
    set side [expr {$yb >= $y ? 1 : -1}]
    set gx [expr {$x + $dx}]
    set gy [expr {$y + $side * ($w / 2.0 + 0.22)}]
    if {$l < 1} {
        set ty [expr {$gy + $side * 0.45}]
        rect metal1 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] $ty
        set gy $ty
    }
    link $row $net $gx $gy
}

proc mos {name type w l x y row left gatenet right {dx 0}} {
    set cell [device sg13_hv_$type w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
    place $name $cell $x $y
    set half [expr {$l / 2.0 + 0.19}]
    # the kit's gate strips of a short device are under the metal1 area rule alone
    if {$l < 1} {
        set reach [expr {$w / 2.0 + 0.14}]
        set edge [expr {$l / 2.0 - 0.02}]
        rect metal1 [expr {$x - $edge}] [expr {$y + $reach}] [expr {$x + $edge}] [expr {$y + $reach + 0.3}]
        rect metal1 [expr {$x - $edge}] [expr {$y - $reach}] [expr {$x + $edge}] [expr {$y - $reach - 0.3}]
    }
    diffusion $row $left [expr {$x - $half}] $y $w $l -1
    diffusion $row $right [expr {$x + $half}] $y $w $l 1
    gate $row $gatenet $x $y $w $l $dx
}

proc dummy {name type w l x y row tie} {
    mos $name $type $w $l $x $y $row $tie $tie $tie
}

proc trunk {net x {width 0.3}} {
    global trunks
    lappend trunks [list $net $x $width]
}

# a fixed point that a trunk must reach, with its via stack from metal1 or metal5
proc anchor {net x y {from metal1}} {
    global anchors
    if {$from eq "metal1"} {
        cut via1 $x $y
        cut via2 $x $y
        cut via3 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.45}]
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.45}]
    } else {
        cut via4 $x $y
        rect metal5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    lappend anchors($net) $y
}

proc wire_all {} {
    global bus span trunks anchors
    foreach entry $trunks {
        lassign $entry net x width
        set ys {}
        if {[info exists anchors($net)]} {
            set ys $anchors($net)
        }
        foreach key [array names bus *,$net] {
            set row [lindex [split $key ,] 0]
            reach $row $net $x
            cut via3 $x $bus($key)
            lappend ys $bus($key)
        }
        set ys [lsort -real $ys]
        rect metal4 [expr {$x - $width / 2.0}] [expr {[lindex $ys 0] - 0.15}] \
            [expr {$x + $width / 2.0}] [expr {[lindex $ys end] + 0.15}]
    }
    foreach key [array names span] {
        lassign $span($key) x0 x1
        set y $bus($key)
        rect metal3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    }
}

proc ptap {x0 y0 x1 y1} {
    rect hvpsd $x0 $y0 $x1 $y1
    rect hvpsc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal1 $x0 [expr {$y0 + 0.15}] $x1 [expr {$y1 - 0.15}]
}

# substrate tie beside a row, on its VSS bus
proc row_tie {row x} {
    set yb [level $row VSS]
    ptap [expr {$x - 0.3}] [expr {$yb - 0.6}] [expr {$x + 0.3}] [expr {$yb + 0.6}]
    link $row VSS $x [expr {$yb + 0.3}]
}

proc ntap {x0 y0 x1 y1} {
    rect hvnsd $x0 $y0 $x1 $y1
    rect hvnsc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal1 $x0 [expr {$y0 + 0.15}] $x1 [expr {$y1 - 0.15}]
}

# GRID
# Ten columns of 10 um devices, rows from the filter at the bottom up to the pMOS sources

set column {}
for {set c 0} {$c < 10} {incr c} {
    lappend column [expr {8.0 + 12.4 * $c}]
}
proc col {c} {
    global column
    return [lindex $column $c]
}

set yR6 96.5
set yR5 105.1
set yR4 113.7
set yR3 118.1
set yR2 122.5
set yR1 126.9
set yLower 134.9
set yUpper 139.3
set yGates [expr {($yLower + $yUpper) / 2.0}]

row upper [expr {$yUpper + 2.4}] {VDD 0}
row gates $yGates {PG 0}
row lower $yLower {NG -1.9 A -2.5 B -3.1 VREFC -3.7}
row R1 $yR1 {NG 1.8 PG 1.2 S1 0.6 S2 0.0 SR -0.6 VSS -1.2}
row R2 $yR2 {NG 1.8 PG 1.2 S1 0.6 S2 0.0 SR -0.6 VSS -1.2}
row R3 $yR3 {NG 1.8 PG 1.2 VREFC 0.6 SR -0.6 VSS -1.2}
row R4 $yR4 {VDD 2.4 VREFC 1.8 ARM 1.2 A 0.0 B -0.6 S1 -1.2 VSS -1.8 CL1 -2.4 NG -3.0}
row R5 $yR5 {VDD 4.0 B 3.0 D3 2.0 VREFC 1.0 D5 0.0 VSS -1.0 S2 -2.0 A -3.0 S1 -4.0 ARM -4.6 PG -5.2}
row R6 $yR6 {VREFC 1.2 S2 0.0 VSS -1.2}

trunk VSS 0.8 1.0
trunk VDD 127.4 1.0
trunk VREFC 22.0
trunk PG 64.0
trunk NG 65.0

# PMOS SOURCES
# Units of the loop and the stack, each two 10 um devices in series (upper at VDD),
# interdigitated about the array's centre with a dummy column at each end.

proc current_source {c upper lower out} {
    global yUpper yLower yGates
    set x [col $c]
    set cell [device sg13_hv_pmos w 2 l 10 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
    place $upper $cell $x $yUpper
    place $lower $cell $x $yLower
    set left [expr {$x - 5.19}]
    set right [expr {$x + 5.19}]

    # series node
    cut via1 $left $yUpper
    cut via1 $left $yLower
    rect metal2 [expr {$left - 0.15}] [expr {$yLower - 0.15}] [expr {$left + 0.15}] [expr {$yUpper + 0.15}]

    # both gates on one bridge
    rect metal1 [expr {$x - 4.5}] [expr {$yLower + 1.14}] [expr {$x + 4.5}] [expr {$yUpper - 1.14}]
    diffusion upper VDD $right $yUpper 2 10 1

    if {$out eq "VDD"} {
        cut via1 $right $yLower
        rect metal2 [expr {$right - 0.15}] [expr {$yLower - 0.15}] [expr {$right + 0.15}] [expr {$yUpper + 0.9}]
        link upper VDD $left $yUpper
        cut via1 $x $yGates
        rect metal2 [expr {$left - 0.15}] [expr {$yGates - 0.15}] [expr {$x + 0.15}] [expr {$yGates + 0.15}]
        return
    }
    link gates PG $x $yGates
    if {$out eq "PG"} {
        diffusion gates PG $right $yLower 2 10 1
    } else {
        diffusion lower $out $right $yLower 2 10 1
    }
}

current_source 0 DSRC1 DSRC2 VDD
current_source 1 XMP4a1 XMP4a2 A
current_source 2 XMP6a1 XMP6a2 B
current_source 3 XMP7a1 XMP7a2 VREFC
current_source 4 XMP1a XMP1b NG
current_source 5 XMP2a XMP2b PG
current_source 6 XMP7b1 XMP7b2 VREFC
current_source 7 XMP6b1 XMP6b2 B
current_source 8 XMP4b1 XMP4b2 A
current_source 9 DSRC3 DSRC4 VDD

rect nwell 1.8 [expr {$yLower - 2.0}] 126.4 [expr {$yUpper + 3.55}]
ntap 2.6 [expr {$yUpper + 2.05}] 125.6 [expr {$yUpper + 2.75}]
for {set c 0} {$c < 9} {incr c} {
    cut via1 [expr {[col $c] + 6.2}] [expr {$yUpper + 2.4}]
    link upper VDD [expr {[col $c] + 6.2}] [expr {$yUpper + 2.4}]
}

# LOOP
# M1 in the middle of eight M2 units (3 x 3), dummies at the row ends.

foreach {r names} {R1 {XM2a XM2b XM2c} R2 {XM2d XM1 XM2e} R3 {XM2f XM2g XM2h}} {
    set y [set y$r]
    dummy DL${r}a nmos 2 10 [col 0] $y $r VSS
    foreach name $names c {1 2 3} {
        if {$name eq "XM1"} {
            mos $name nmos 2 10 [col $c] $y $r NG NG VSS
        } else {
            mos $name nmos 2 10 [col $c] $y $r PG NG SR
        }
    }
    dummy DL${r}b nmos 2 10 [col 4] $y $r VSS
}

# MR1 as its five series devices, joined in metal1
foreach name {XMR1a XMR1b XMR1c XMR1d XMR1e} c {5 6 7 8 9} left {SR - - - -} right {- - - - VSS} {
    mos $name nmos 0.5 10 [col $c] $yR3 R3 $left VREFC $right
    if {$c > 5} {
        rect metal1 [expr {[col $c] - 7.34}] [expr {$yR3 - 0.15}] [expr {[col $c] - 5.06}] [expr {$yR3 + 0.15}]
    }
}

trunk SR 30.0

# STACK
# Tail units interleaved in two rows, M5a and M5b about M3 with M6 above and M7 below
# (same column), M4 beside M6, dummies around them.

foreach {r names} {R1 {XMT1a XMT2a XMT1b} R2 {XMT2b XMT1c XMT2c}} {
    set y [set y$r]
    dummy DS${r}a nmos 2 10 [col 5] $y $r VSS
    foreach name $names c {6 7 8} {
        mos $name nmos 2 10 [col $c] $y $r [expr {[string match XMT1* $name] ? "S1" : "S2"}] NG VSS
    }
    dummy DS${r}b nmos 2 10 [col 9] $y $r VSS
}

dummy DS4a nmos 2 10 [col 5] $yR4 R4 VSS
mos XM4 nmos 1 10 [col 6] $yR4 R4 A A VSS
mos XM6 nmos 2 10 [col 7] $yR4 R4 B B S1
dummy DS4b nmos 2 10 [col 8] $yR4 R4 VSS

dummy DS5a nmos 10 10 [col 5] $yR5 R5 VSS
mos XM5a nmos 10 10 [col 6] $yR5 R5 D5 B S2
mos XM3 nmos 10 10 [col 7] $yR5 R5 D3 A S1
mos XM5b nmos 10 10 [col 8] $yR5 R5 D5 B S2
dummy DS5b nmos 10 10 [col 9] $yR5 R5 VSS

dummy DS6a nmos 2 10 [col 6] $yR6 R6 VSS
mos XM7 nmos 2 10 [col 7] $yR6 R6 VREFC VREFC S2
dummy DS6b nmos 2 10 [col 8] $yR6 R6 VSS

# cascodes, MC5 in two 10 um fingers
mos XMC3 nmos 10 2 [col 3] $yR5 R5 VDD B D3
set x [col 4]
place XMC5 [device sg13_hv_nmos w 10 l 2 nf 2 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0] $x $yR5
diffusion R5 VDD [expr {$x - 2.38}] $yR5 10 2 -1
diffusion R5 D5 $x $yR5 10 2 1
diffusion R5 VDD [expr {$x + 2.38}] $yR5 10 2 1
gate R5 VREFC $x $yR5 10 2 1.19

trunk A 70.0
trunk B 71.0
trunk S1 72.0
trunk S2 73.0

# FILTER
# Eighty 52 um rhigh bars in series under eight 28.85 um cap_cmim (two rows of four),
# whose bottom plates are one VSS sheet of metal5.

set bar [device rhigh w 0.5 l 52 bar 0 guard 0 vias 0]
set yBar 31.0
set headTop [expr {$yBar + 26.24}]
set headBottom [expr {$yBar - 26.24}]
for {set k 0} {$k < 80} {incr k} {
    set x [expr {24.0 + 1.2 * $k}]
    place XR$k $bar $x $yBar
    if {$k > 0} {
        set yHead [expr {$k % 2 ? $headTop : $headBottom}]
        rect metal1 [expr {$x - 1.43}] [expr {$yHead - 0.145}] [expr {$x + 0.23}] [expr {$yHead + 0.145}]
    }
}
rect metal1 21.85 [expr {$headBottom - 0.145}] 24.23 [expr {$headBottom + 0.145}]
anchor VREFC 22.0 $headBottom
rect metal1 118.57 [expr {$headBottom - 0.145}] 124.15 [expr {$headBottom + 0.145}]
anchor VREF 124.0 $headBottom

# capacitor array
# The pitch of 30.1 um keeps the top plates 1.64 um apart (TM1.b).
set cap [device cap_cmim w 28.85 l 28.85]
set capX {16.575 46.675 76.775 106.875}
set capY {16.575 46.675}
set k 1
foreach y $capY {
    foreach x $capX {
        place XC$k $cap $x $y
        incr k
    }
}
rect metal5 0.3 1.55 121.9 61.7
foreach y {5.0 12.0 21.0 31.0 41.0 50.0 58.0} {
    anchor VSS 0.8 $y metal5
}

# top plates up to TopMetal2, then down to the VREF trunk
# Magic's MIM.e takes any TopMetal1 that leaves a top plate for unrelated metal beside
# the MIM, so the plates are joined in TopMetal2 alone.
foreach y $capY {
    foreach x $capX {
        topvia $x $y
    }
    rect metal7 [expr {[lindex $capX 0] - 1.0}] [expr {$y - 1.0}] 125.0 [expr {$y + 1.0}]
}
rect metal7 123.0 [expr {[lindex $capY 0] - 1.0}] 125.0 [expr {[lindex $capY 1] + 1.0}]
set y [lindex $capY 0]
topvia 124.0 $y
rect metal6 123.05 [expr {$y - 2.2}] 124.95 [expr {$y + 0.95}]
rect metal5 123.7 [expr {$y - 2.75}] 124.3 [expr {$y - 1.1}]
pad via5 124.0 [expr {$y - 1.4}] 0.31
anchor VREF 124.0 [expr {$y - 2.6}] metal5

trunk VREF 124.0

# PRECHARGE
# Timer, follower with its tail units and the T-switch in two nMOS rows and one pMOS row
# between the filter and the stack. The threshold chain and the interlock fill the right
# of these rows under the timer capacitor, with a second pMOS row above the third.

set yP1 68.0
set yP2 76.8
set yP3 87.5

row P1 $yP1 {NG 1.2 TBK 0.6 TB 0.0 VSS -1.2}
row P2 $yP2 {VDD 6.0 TMR 5.4 PG 4.8 X 4.2 X2 3.6 X1 3.0 EFB 2.4 ES 1.8 ESB 1.2 EF 0.6 TB 0.0 TBK -0.6
    TAIL -1.2 VREFC -1.8 D1 -2.4 FOUT -3.0 MID -3.6 VREF -4.2 VSS -4.8 ARM -5.4}
row P3 $yP3 {VDD 3.5 PG 2.7 TMR 2.1 D1 1.5 FOUT 0.9 ES 0.3 ESB -0.3 EF -0.9
    TAIL -1.5 MID -2.1 VREF -2.7 VREFC -3.3 ARM -3.9}

# The interlock's pMOS keep the P3 tracks of their shared nets and put HA, X and EFB on
# the tracks of ARM, MID and TAIL, which end left of x = 76: nothing of those three may
# move right of there.
row Q3 $yP3 {VDD 3.5 PG 2.7 ES 0.3 ESB -0.3 EF -0.9 EFB -1.5 X -2.1 HA -3.9}
row P4 $yP3 {EF 7.1 EFB 6.5 ARM 5.9 VDD 3.5 PG 2.7}

dummy DP1a nmos 2 10 [col 0] $yP1 P1 VSS
foreach name {XMTLa XMTLb XMTLc XMTLd XMTLe XMTLf XMTLg XMTLh} c {1 2 3 4 5 6 7 8} {
    mos $name nmos 2 10 [col $c] $yP1 P1 [expr {$c < 3 ? "TB" : "TBK"}] NG VSS
}
dummy DP1b nmos 2 10 [col 9] $yP1 P1 VSS

dummy DP2a nmos 10 10 [col 0] $yP2 P2 VSS
mos XMIN1 nmos 10 10 [col 1] $yP2 P2 D1 VREFC TAIL
mos XMIN2 nmos 10 10 [col 2] $yP2 P2 FOUT FOUT TAIL
dummy DP2b nmos 10 10 [col 3] $yP2 P2 VSS

set yHigh [expr {$yP2 + 2.8}]
set yLow [expr {$yP2 - 3.0}]
mos XMEN nmos 2 1 56.0 $yHigh P2 TAIL EF TB
mos XMTR nmos 1 1 62.2 $yHigh P2 TMR ARM VSS
mos XMENK nmos 2 1 68.4 $yHigh P2 TAIL EF TBK
mos XMOFF3 nmos 0.5 0.5 59.1 $yLow P2 FOUT EFB VSS
mos XMS1N nmos 1 0.5 65.3 $yLow P2 MID ES FOUT
mos XMS2N nmos 1 0.5 71.5 $yLow P2 VREF ES MID
mos XMS3N nmos 1 0.5 77.7 $yLow P2 VREFC ESB MID

# the timer's current source as its two series devices, joined in metal1
mos XMTCb pmos 0.45 10 8.7 $yP3 P3 TMR PG -
mos XMTCa pmos 0.45 10 20.3 $yP3 P3 - PG VDD
rect metal1 13.75 [expr {$yP3 - 0.15}] 15.25 [expr {$yP3 + 0.15}]
mos XMPL1 pmos 2 4 31.0 $yP3 P3 D1 D1 VDD
mos XMPL2 pmos 2 4 38.0 $yP3 P3 FOUT D1 VDD
mos XMOFF1 pmos 0.5 0.5 56.5 $yP3 P3 D1 EF VDD
mos XMOFF2 pmos 0.5 0.5 60.5 $yP3 P3 TAIL EF VDD
mos XMS1P pmos 1 0.5 64.5 $yP3 P3 MID ESB FOUT
mos XMS2P pmos 1 0.5 68.5 $yP3 P3 VREF ESB MID
mos XMS3P pmos 1 0.5 72.5 $yP3 P3 VREFC ES MID

# timer capacitor, its bottom plate strapped to the filter's
place XCT [device cap_cmim w 26 l 26] 108.5 78.5
rect metal5 100.0 59.8 117.0 65.5
topvia 119.0 80.6
rect metal7 118.0 79.6 126.2 81.6
topvia 125.2 80.6
rect metal6 124.25 77.9 126.15 81.55
pad via5 125.2 78.9 0.31
rect metal5 124.7 77.4 125.7 79.5
anchor TMR 125.2 77.75 metal5

trunk TMR 125.2
trunk TBK 39.5
trunk TB 40.5
trunk D1 41.5
trunk FOUT 42.5
trunk TAIL 43.5
trunk EF 44.5
trunk ESB 45.5
trunk ES 46.5
trunk MID 47.5

foreach row {P1 P2} {
    foreach x {26.7 51.4 76.2 101.0 126.0} {
        row_tie $row $x
    }
}

# threshold chain and interlock
# The nMOS sit on the switches' line and each pMOS stage beside its PG header, joined in
# metal1: the chain's in the top of P2, the interlock's in P3 and the EF driver in P4.
# The nMOS and the chain's pMOS reach the same P2 tracks from both sides, so keep their
# risers 0.5 um apart when moving either.

mos XMI1N nmos 0.3 10 86.5 $yLow P2 X1 TMR VSS
foreach {name x left gate right} {
    XMI2N 94.3 VSS X1 X2
    XMI3N 97.0 VSS X2 X
    XMA1N 100.0 ESB X -
    XMA2N 102.2 - EF VSS
    XMS4N 105.0 VSS ESB ES
    XMO1N 108.2 EFB X VSS
    XMO2N 111.0 VSS ES EFB
    XMF4N 113.8 VSS EFB EF
} {
    mos $name nmos 0.3 1 $x $yLow P2 $left $gate $right
}
rect metal1 100.69 [expr {$yLow - 0.1}] 101.51 [expr {$yLow + 0.1}]

set yChain [expr {$yP2 + 3.5}]
foreach {header stage x w in out} {
    XMH1 XMI1P 85.4 0.5 TMR X1
    XMH2 XMI2P 98.8 0.3 X1 X2
    XMH3 XMI3P 112.6 0.3 X2 X
} {
    mos $header pmos 0.5 10 $x $yChain P2 VDD PG -
    mos $stage pmos $w 1 [expr {$x + 6.8}] $yChain P2 - $in $out
    rect metal1 [expr {$x + 5.19}] [expr {$yChain - 0.1}] [expr {$x + 6.11}] [expr {$yChain + 0.1}]
}

foreach {header x} {XMHS 83.2 XMHO 97.0} {
    mos $header pmos 0.5 10 $x $yP3 Q3 VDD PG -
    rect metal1 [expr {$x + 5.19}] [expr {$yP3 - 0.1}] [expr {$x + 6.11}] [expr {$yP3 + 0.1}]
}
mos XMS4P pmos 0.3 1 90.0 $yP3 Q3 - ESB ES
mos XMO1P pmos 0.3 1 103.8 $yP3 Q3 - X -
mos XMO2P pmos 0.3 1 106.0 $yP3 Q3 - ES EFB
rect metal1 104.49 [expr {$yP3 - 0.1}] 105.31 [expr {$yP3 + 0.1}]

# MA1P and MA2P in parallel, sharing ESB; MA2P's far pin returns to HA on its own track
mos XMHA pmos 0.5 10 113.0 $yP3 Q3 VDD PG HA
mos XMA1P pmos 0.3 1 119.8 $yP3 Q3 - X -
mos XMA2P pmos 0.3 1 122.0 $yP3 Q3 - EF HA
rect metal1 118.19 [expr {$yP3 - 0.1}] 119.11 [expr {$yP3 + 0.1}]
rect metal1 120.49 [expr {$yP3 - 0.1}] 121.31 [expr {$yP3 + 0.1}]
link Q3 ESB 120.9 $yP3

set yKeep [expr {$yP3 + 5.4}]
mos XMHF pmos 0.5 10 110.0 $yKeep P4 VDD PG -
mos XMF4P pmos 0.3 1 116.8 $yKeep P4 - EFB EF
rect metal1 115.19 [expr {$yKeep - 0.1}] 116.11 [expr {$yKeep + 0.1}]

trunk X 78.5
trunk EFB 79.5

rect nwell 2.3 [expr {$yP3 - 3.9}] 80.0 [expr {$yP3 + 4.5}]
rect nwell 79.0 [expr {$yChain - 1.0}] 124.0 [expr {$yKeep + 1.0}]
ntap 3.0 [expr {$yP3 + 3.15}] 123.0 [expr {$yP3 + 3.85}]
foreach x {4.0 27.0 79.0 95.0 115.0} {
    cut via1 $x [expr {$yP3 + 3.5}]
    link P3 VDD $x [expr {$yP3 + 3.5}]
}

# STARTUP
# The VREFC sense, the ARM clamp and MKNG in row R4 where the loop leaves it free, the
# kick string folded under the sense, the keep string and its switch in P4.

foreach name {XMSINKa XMSINKb XMSINKc} c {0 1 2} left {ARM - -} right {- - VSS} {
    mos $name nmos 0.3 5 [col $c] $yR4 R4 $left VREFC $right
    if {$c > 0} {
        rect metal1 [expr {[col $c] - 9.84}] [expr {$yR4 - 0.1}] [expr {[col $c] - 2.56}] [expr {$yR4 + 0.1}]
    }
}
mos XMCLa nmos 0.3 10 [col 3] $yR4 R4 ARM ARM CL1
mos XMCLb nmos 0.3 10 [col 4] $yR4 R4 CL1 CL1 VSS
mos XMKNG nmos 0.3 10 [col 9] $yR4 R4 VDD ARM NG

# kick string
# Twelve in series on four lines of three, from PG at the right of the lowest line to VSS
# at the right of the top one. The lines keep their links clear of the row ties at x = 26.7.
set k 0
foreach y {97.0 99.4 101.8 106.0} order {{2 1 0} {0 1 2} {2 1 0} {0 1 2}} {
    foreach c $order {
        set right [lindex {PG - - - - - - - - - - VSS} $k]
        mos XMINJ[lindex {a b c d e f g h i j k l} $k] nmos 0.3 10 [col $c] $y R5 - ARM $right
        if {$c > 0} {
            rect metal1 [expr {[col $c] - 7.34}] [expr {$y - 0.1}] [expr {[col $c] - 5.06}] [expr {$y + 0.1}]
        }
        incr k
    }
}

# line ends joined in metal1
foreach {x0 x1 strap y0 y1} {
    2.26 2.94 2.26 97.0 99.4
    37.86 38.54 38.24 99.4 101.8
    2.26 2.94 2.26 101.8 106.0
} {
    rect metal1 $x0 [expr {$y0 - 0.1}] $x1 [expr {$y0 + 0.1}]
    rect metal1 $x0 [expr {$y1 - 0.1}] $x1 [expr {$y1 + 0.1}]
    rect metal1 $strap [expr {$y0 - 0.1}] [expr {$strap + 0.3}] [expr {$y1 + 0.1}]
}

# keep string and its switch, whose HOLD is the precharge's EFB
# MKEEPb takes VDD through the pin of MHF beside it.
mos XMKSW pmos 0.3 1 80.5 $yKeep P4 ARM EFB -
mos XMKEEPa pmos 0.3 10 87.4 $yKeep P4 - PG -
mos XMKEEPb pmos 0.3 10 99.0 $yKeep P4 - PG -
foreach {x0 x1} {81.19 82.21 92.59 93.81 104.19 104.81} {
    rect metal1 $x0 [expr {$yKeep - 0.1}] $x1 [expr {$yKeep + 0.1}]
}

mos XMLEAK pmos 2 0.5 76.5 $yP3 P3 ARM VDD VDD
rect nwell 74.0 [expr {$yP3 - 3.9}] 80.0 [expr {$yP3 + 4.5}]

# kick capacitor over the startup devices, top plate to VDD
place XCC [device cap_cmim w 10 l 10] 7.8 100.6
rect metal5 2.6 93.8 3.4 95.2
anchor ARM 3.0 94.2 metal5
topvia 7.8 100.6
rect metal7 6.8 99.6 12.0 101.6
rect metal7 10.0 99.6 12.0 139.6
topvia 11.0 138.6
rect metal6 10.05 137.65 11.95 141.55
pad via5 11.0 140.9 0.31
rect metal5 10.4 140.3 11.6 142.2
cut via4 11.0 140.7
rect metal4 10.85 140.55 11.15 141.85
cut via3 11.0 [expr {$yUpper + 2.4}]
reach upper VDD 11.0

trunk ARM 3.0

# SUBSTRATE TIES

ptap 0.3 1.7 1.3 129.0
ptap 0.3 1.7 122.0 2.5
foreach y {2.1 20.0 40.0 60.0 70.0 80.0 90.0 100.0 110.0 120.0 128.0} {
    anchor VSS 0.8 $y
}

# every nMOS within 20 um of a tie
foreach row {R1 R2 R3 R4 R5 R6} {
    foreach x {26.7 51.4 76.2 101.0 126.0} {
        row_tie $row $x
    }
}

# WIRING

wire_all

# PORTS

foreach {name x y} {VDD 127.4 93.0 VSS 0.8 64.0 VREF 124.0 50.0 VREFC 22.0 64.0 PG 64.0 100.0 NG 65.0 100.0} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c metal4
}

# OUTPUT

select top cell
save wavzero_core
gds write wavzero_core_magic.gds

# MAGIC DRC
# signoff runs the kit's KLayout deck, and Magic's own rules stop the build here. The GDS
# is written first because Magic's full DRC style changes its GDS output.

drc style drc(full)
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts stderr "Magic DRC: [llength $boxes] x $why [lrange $boxes 0 2]"
    incr errors [llength $boxes]
}
if {$errors > 0} {
    exit 1
}

quit -noprompt
