# ==============================================================================
# chopamp.tcl: chopper amplifier layout, drawn in Magic
# ==============================================================================

# ---- Transistors: name kind w l units drain gate source body ----
# w is the whole device's width: each unit is a separate single-finger device of w/units.
set transistors {
    XMNB0   n  4    24    1  IB    IB    VSS   VSS
    XMNB1   n  4    24    1  VBP   IB    VSS   VSS
    XMNB2   n  4    24    1  VCP   IB    VSS   VSS
    XMN1    n  4    24    1  F1    IB    VSS   VSS
    XMN2    n  4    24    1  F2    IB    VSS   VSS
    XMNO    n  12   24    3  VAMP  IB    VSS   VSS
    XMNC1   n  10   10    1  D1    VCN   S1    VSS
    XMNC2   n  10   10    1  OUT1  VCN   S2    VSS
    XMNCB   n  1    16    1  VCN   VCN   VSS   VSS
    XMNEN0  n  1    1     1  IB    ENB   VSS   VSS
    XMNEN1  n  1    1     1  VCN   ENB   VSS   VSS
    XMNEN2  n  0.5  8     1  VAMP  ENB   VSS   VSS
    XMNCL1  n  1    0.45  1  S1    ENB   VSS   VSS
    XMNCL2  n  1    0.45  1  VSS   ENB   S2    VSS
    XMSO1   n  0.5  0.45  1  F1    PO    S1    VSS
    XMSO2   n  0.5  0.45  1  F2    PO    S2    VSS
    XMSO3   n  0.5  0.45  1  F1    POB   S2    VSS
    XMSO4   n  0.5  0.45  1  F2    POB   S1    VSS
    XMSI1N  n  0.6  0.45  1  VN    PH1   G1    VSS
    XMSI2N  n  0.6  0.45  1  VP    PH1   G2    VSS
    XMSI3N  n  0.6  0.45  1  VN    PH2   G2    VSS
    XMSI4N  n  0.6  0.45  1  VP    PH2   G1    VSS
    XMSD1   n  0.3  0.45  1  G1    PH1B  G1    VSS
    XMSD2   n  0.3  0.45  1  G2    PH1B  G2    VSS
    XMSD3   n  0.3  0.45  1  G2    PH2B  G2    VSS
    XMSD4   n  0.3  0.45  1  G1    PH2B  G1    VSS
    XMPB0   p  4    16    1  VBP   VBP   AVDD  AVDD
    XMPB1   p  4    16    1  VCN   VBP   AVDD  AVDD
    XMPT    p  4    16    1  TAIL  VBP   AVDD  AVDD
    XMPCB   p  2    8     1  VCP   VCP   AVDD  AVDD
    XMPEN0  p  1    1     1  VBP   EN    AVDD  AVDD
    XMPEN1  p  1    1     1  VCP   EN    AVDD  AVDD
    XMPEN2  p  0.5  4     1  OUT1  EN    AVDD  AVDD
    XMPEN3  p  0.5  4     1  D1    EN    AVDD  AVDD
    XMPO    p  48   8     6  VAMP  OUT1  AVDD  AVDD
    XMPC1   p  8    8     1  D1    VCP   T1    AVDD
    XMPC2   p  8    8     1  OUT1  VCP   T2    AVDD
    XMPM1   p  8    8     1  M1    D1    AVDD  AVDD
    XMPM2   p  8    8     1  M2    D1    AVDD  AVDD
    XMSM1   p  0.5  0.45  1  M1    POB   T1    AVDD
    XMSM2   p  0.5  0.45  1  M2    POB   T2    AVDD
    XMSM3   p  0.5  0.45  1  M1    PO    T2    AVDD
    XMSM4   p  0.5  0.45  1  M2    PO    T1    AVDD
    XMPCL1  p  1    0.45  1  T1    EN    AVDD  AVDD
    XMPCL2  p  1    0.45  1  AVDD  EN    T2    AVDD
    XMP1    p  40   4     4  F1    G1    TAIL  TAIL
    XMP2    p  40   4     4  F2    G2    TAIL  TAIL
}

# ---- Rc and Rd: rhigh units in series, spread over the resistor rows ----
set rc_units   75
set rd_units   6
set res_w      1.0
set res_l      14.0
set res_rows   2
set res_pitch  2.0

# ---- MIM capacitors: name w l top bottom ----
set capacitors {
    XCC   66    66    S2    VAMP
    XCVP  25.8  25.8  VP    VSS
    XCVN  25.8  25.8  VN    VSS
    XCS1  5     5     S1    VAMP
}

# ---- Device rows, bottom to top: name well ring members ----
# A member is a transistor (its next unit) or dummy/W/L, a shorted device on the ring's net.
# The input pair takes two rows, ABBA over BAAB, so its centroids coincide. The clamps of S1 and
# S2 flank the output chopper, and those of T1 and T2 the mirror chopper, as mirror images (the
# second of each pair is listed source first), so that the chopped nodes carry equal loads.
set rows {
    RES0  sub   VSS   resistors
    RES1  sub   VSS   resistors
    NSW   sub   VSS   {dummy/10/10 XMNC1 XMNC2 dummy/10/10 XMNCB XMNEN0 XMNEN1 XMNEN2
                       dummy/1/0.45 XMNCL1 XMSO1 XMSO4 XMSO3 XMSO2 XMNCL2 dummy/1/0.45
                       XMSD1 XMSI1N XMSI4N XMSD4 XMSD3 XMSI3N XMSI2N XMSD2}
    PINA  well  TAIL  {dummy/10/4 XMP1 XMP2 XMP2 XMP1 dummy/10/4}
    PINB  well  TAIL  {dummy/10/4 XMP2 XMP1 XMP1 XMP2 dummy/10/4}
    NSINK sub   VSS   {dummy/4/24 XMN1 XMNB0 XMN2 dummy/4/24}
    NBIAS sub   VSS   {XMNO XMNB1 XMNO XMNB2 XMNO}
    PMIR  well  AVDD  {dummy/8/8 XMPC1 XMPM1 XMPM2 XMPC2 dummy/8/8
                       dummy/1/0.45 XMPCL1 XMSM1 XMSM4 XMSM3 XMSM2 XMPCL2 dummy/1/0.45}
    PBIAS well  AVDD  {XMPB0 XMPB1 XMPT XMPCB XMPEN0 XMPEN1 XMPEN2 XMPEN3
                       XMPO XMPO XMPO XMPO XMPO XMPO}
}

set ports {AVDD VSS EN ENB VP VS VAMP VFB IB PH1 PH1B PH2 PH2B PO POB}

# Chopped nodes, in pairs: their tracks come first in every channel, nearest the row
set near_nets {VN VP G1 G2 S1 S2 F1 F2 T1 T2 M1 M2}

# Inner nets that benches probe, labelled so that a planted layout fault keeps them
set probes {VN F1 F2 G1 G2}

# ---- Drawing rules, um ----
set grid          0.005
set device_gap    1.0
set ring_margin   1.2
set ring_width    0.4
set well_margin   0.8
set track_pitch   0.7
set wire          0.3
set channel_gap   1.0
set cap_gap       4.0

# ==============================================================================
# Primitives
# ==============================================================================
set drawing 1

proc snap {x} {
    global grid
    return [expr {round($x / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A rectangular tap ring of the given diffusion and contact, with metal1 over it.
proc ring {diffusion contact x1 y1 x2 y2} {
    global ring_width
    set w $ring_width
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                            $x1 [expr {$y2 - $w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $w}] $y2 \
                            [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect m1 $a $b $c $d
    }
}

# ==============================================================================
# Transistor unit
# ==============================================================================
# Source and drain widen on short gates so that their metal2 stubs clear the gate's stub.
proc source_drain_width {l} {
    return [snap [expr {max(0.40, 0.70 - $l / 2.0)}]]
}

proc unit_width {l} {
    return [expr {2 * [source_drain_width $l] + $l}]
}

# Draws one unit with its lower left diffusion corner at x0 y0; returns its terminals as
# {x y net} with metal1 pads and via1 in place, ready for a metal2 stub upward.
proc mos_unit {kind x0 y0 w l drain gate source} {
    set sd [source_drain_width $l]
    if {$kind eq "p"} {
        set diffusion hvpdiff
        set contact hvpdc
    } else {
        set diffusion hvndiff
        set contact hvndc
    }
    set x1 [expr {$x0 + 2 * $sd + $l}]
    set y1 [expr {$y0 + $w}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect poly [expr {$x0 + $sd}] [expr {$y0 - 0.18}] [expr {$x0 + $sd + $l}] [expr {$y1 + 0.37}]

    # gate contact
    set gx [expr {$x0 + $sd + $l / 2.0}]
    set gy [expr {$y1 + 0.22}]
    rect pc [expr {$gx - 0.08}] [expr {$y1 + 0.14}] [expr {$gx + 0.08}] [expr {$y1 + 0.30}]
    rect m1 [expr {$gx - 0.15}] [expr {$y1 + 0.07}] [expr {$gx + 0.15}] [expr {$y1 + 0.37}]
    square via1 $gx $gy 0.1

    # source and drain columns
    set ym [expr {$y0 + $w / 2.0}]
    set terminals [list [list $gx $gy $gate]]
    foreach cx [list [expr {$x0 + 0.15}] [expr {$x1 - 0.15}]] net [list $drain $source] {
        rect $contact [expr {$cx - 0.08}] [expr {$y0 + 0.07}] [expr {$cx + 0.08}] [expr {$y1 - 0.07}]
        rect m1 [expr {$cx - 0.15}] [expr {min($y0 + 0.07, $ym - 0.15)}] \
                [expr {$cx + 0.15}] [expr {max($y1 - 0.07, $ym + 0.15)}]
        square via1 $cx $ym 0.1
        lappend terminals [list $cx $ym $net]
    }
    return $terminals
}

# ==============================================================================
# Rows
# ==============================================================================
# Transistor units handed out so far, by device
array set taken {}

proc device {name} {
    global transistors
    foreach {n kind w l units drain gate source body} $transistors {
        if {$n eq $name} {
            return [list $kind [expr {double($w) / $units}] $l $units $drain $gate $source $body]
        }
    }
    error "no transistor $name in the table"
}

# A transistor row: units left to right, a tap ring, an NWell for a well row.
# Returns {top terminals}.
proc transistor_row {well ring_net members x0 y0} {
    global device_gap ring_margin ring_width well_margin taken
    set kind [expr {$well eq "well" ? "p" : "n"}]
    set units {}
    set height 0
    foreach member $members {
        if {[string match dummy/* $member]} {
            lassign [split $member /] - w l
            lappend units [list $w $l $ring_net $ring_net $ring_net]
        } else {
            lassign [device $member] k w l count drain gate source body
            if {$k ne $kind} { error "$member is not a $kind device" }
            lappend units [list $w $l $drain $gate $source]
            incr taken($member)
        }
        set height [expr {max($height, $w)}]
    }
    set inner [expr {$ring_margin + $ring_width}]
    set base [expr {$y0 + $inner}]
    set x [expr {$x0 + $inner + 0.6}]
    set terminals {}
    foreach unit $units {
        lassign $unit w l drain gate source
        set terminals [concat $terminals [mos_unit $kind $x $base $w $l $drain $gate $source]]
        set x [expr {$x + [unit_width $l] + $device_gap}]
    }
    set x1 [expr {$x - $device_gap + $inner}]
    set y1 [expr {$base + $height + 0.37 + $inner}]
    if {$kind eq "p"} {
        ring hvnsd hvnsc $x0 $y0 $x1 $y1
        rect nwell [expr {$x0 - $well_margin}] [expr {$y0 - $well_margin}] \
                   [expr {$x1 + $well_margin}] [expr {$y1 + $well_margin}]
    } else {
        ring hvpsd hvpsc $x0 $y0 $x1 $y1
    }
    set tx [expr {$x0 + 0.15 + 0.35}]
    set ty [expr {$y1 - $ring_width / 2.0}]
    square via1 $tx $ty 0.1
    lappend terminals [list $tx $ty $ring_net]
    return [list [expr {$y1 + ($kind eq "p" ? $well_margin : 0)}] $terminals]
}

# ---- Resistor slots: the series chains of Rc and Rd over all rows ----
# Slot k of the whole sequence holds Rc or Rd; the Rd units are spread evenly.
proc resistor_slots {} {
    global rc_units rd_units
    set total [expr {$rc_units + $rd_units}]
    set rd_at {}
    for {set k 0} {$k < $rd_units} {incr k} {
        lappend rd_at [expr {int(($k + 0.5) * $total / $rd_units)}]
    }
    set slots {}
    set rc 0
    set rd 0
    for {set s 0} {$s < $total} {incr s} {
        if {[lsearch $rd_at $s] >= 0} {
            incr rd
            set a [expr {$rd == 1 ? "VS" : "RD[expr {$rd - 1}]"}]
            set b [expr {$rd == $rd_units ? "VN" : "RD$rd"}]
            lappend slots [list d $rd $a $b]
        } else {
            incr rc
            set a [expr {$rc == 1 ? "VFB" : "RC[expr {$rc - 1}]"}]
            set b [expr {$rc == $rc_units ? "VN" : "RC$rc"}]
            lappend slots [list c $rc $a $b]
        }
    }
    return $slots
}

# One rhigh unit, body from y0 to y0 + res_l; returns the pads {bottom top} as {x y}.
proc rhigh_unit {xc y0} {
    global res_w res_l
    set half [expr {$res_w / 2.0}]
    set y1 [expr {$y0 + $res_l}]
    rect xres [expr {$xc - $half}] $y0 [expr {$xc + $half}] $y1
    rect poly [expr {$xc - $half}] [expr {$y0 - 0.43}] [expr {$xc + $half}] $y0
    rect poly [expr {$xc - $half}] $y1 [expr {$xc + $half}] [expr {$y1 + 0.43}]
    set pads {}
    foreach yc [list [expr {$y0 - 0.28}] [expr {$y1 + 0.28}]] {
        rect pc [expr {$xc - $half + 0.07}] [expr {$yc - 0.08}] [expr {$xc + $half - 0.07}] [expr {$yc + 0.08}]
        rect m1 [expr {$xc - $half + 0.02}] [expr {$yc - 0.15}] [expr {$xc + $half - 0.02}] [expr {$yc + 0.15}]
        lappend pads [list $xc $yc]
    }
    return $pads
}

# A resistor row: its share of the slots, a dummy at each end, the chain joined where two Rc
# units are one or two slots apart (metal1, or metal3 over an Rd unit), every other end a
# terminal. The serpentine keeps each Rc unit's far end beside the next unit's near end.
proc resistor_row {row_index x0 y0} {
    global res_rows res_pitch res_l ring_margin ring_width
    set slots [resistor_slots]
    set per [expr {int(ceil(double([llength $slots]) / $res_rows))}]
    set mine [lrange $slots [expr {$row_index * $per}] [expr {($row_index + 1) * $per - 1}]]
    set inner [expr {$ring_margin + $ring_width}]
    set base [expr {$y0 + $inner + 0.43}]
    set x [expr {$x0 + $inner + 1.0}]
    set y1 [expr {$base + $res_l + 0.43 + $inner}]

    # dummies, both ends to the ring
    set terminals {}
    set places {}
    set count [expr {[llength $mine] + 2}]
    for {set k 0} {$k < $count} {incr k} {
        set xc [expr {$x + $k * $res_pitch}]
        set pads [rhigh_unit $xc $base]
        if {$k == 0 || $k == $count - 1} {
            lassign [lindex $pads 0] px py
            rect m1 [expr {$px - 0.15}] $y0 [expr {$px + 0.15}] $py
            lassign [lindex $pads 1] px py
            rect m1 [expr {$px - 0.15}] $py [expr {$px + 0.15}] $y1
        } else {
            lappend places $pads
        }
    }

    # chain ends: Rc unit n has its near end low when n is odd
    set ends {}
    foreach slot $mine pads $places {
        lassign $slot type n a b
        if {$type eq "c" && $n % 2 == 0} {
            lappend ends [list $type $n [lindex $pads 1] $a [lindex $pads 0] $b]
        } else {
            lappend ends [list $type $n [lindex $pads 0] $a [lindex $pads 1] $b]
        }
    }
    set joined {}
    for {set i 0} {$i < [llength $ends]} {incr i} {
        lassign [lindex $ends $i] type n - - far net
        if {$type ne "c"} continue
        for {set j [expr {$i + 1}]} {$j <= $i + 2 && $j < [llength $ends]} {incr j} {
            lassign [lindex $ends $j] type2 n2 near net2
            if {$type2 ne "c" || $n2 != $n + 1} continue
            lassign $far fx fy
            lassign $near nx ny
            if {$j == $i + 1} {
                rect m1 $fx [expr {$fy - 0.15}] $nx [expr {$fy + 0.15}]
            } else {
                foreach px [list $fx $nx] {
                    rect m2 [expr {$px - 0.15}] [expr {$fy - 0.25}] [expr {$px + 0.15}] [expr {$fy + 0.25}]
                    square via1 $px $fy 0.1
                    square via2 $px $fy 0.1
                }
                rect m3 [expr {$fx - 0.15}] [expr {$fy - 0.15}] [expr {$nx + 0.15}] [expr {$fy + 0.15}]
            }
            lappend joined "$i/far" "$j/near"
        }
    }

    # the other ends: the top pad itself, or a bottom pad led into the gap on its right
    set gap_x [expr {$res_pitch / 2.0}]
    for {set i 0} {$i < [llength $ends]} {incr i} {
        lassign [lindex $ends $i] type n near a far b
        foreach side {near far} pad [list $near $far] net [list $a $b] {
            if {[lsearch $joined "$i/$side"] >= 0} continue
            lassign $pad px py
            if {$py > $base} {
                square via1 $px $py 0.1
                lappend terminals [list $px $py $net]
            } else {
                set gx [expr {$px + $gap_x}]
                rect m1 $px [expr {$py - 0.15}] [expr {$gx + 0.15}] [expr {$py + 0.15}]
                square via1 $gx $py 0.1
                lappend terminals [list $gx $py $net]
            }
        }
    }
    set x1 [expr {$x + ($count - 1) * $res_pitch + 1.0 + $inner}]
    ring hvpsd hvpsc $x0 $y0 $x1 $y1
    set tx [expr {$x0 + 0.5}]
    set ty [expr {$y1 - $ring_width / 2.0}]
    square via1 $tx $ty 0.1
    lappend terminals [list $tx $ty VSS]
    return [list $y1 $terminals]
}

# ---- MIM capacitors in a row; returns terminals {x y net} for metal4 stubs downward ----
proc capacitor_row {x0 y0} {
    global capacitors cap_gap
    set terminals {}
    set x $x0
    set top_y $y0
    foreach {name w l top bottom} $capacitors {
        set plate_x1 [expr {$x + $w + 1.2}]
        set plate_y0 [expr {$y0 + 4.0}]
        set plate_y1 [expr {$plate_y0 + $l + 1.2}]
        rect m5 $x $plate_y0 $plate_x1 $plate_y1
        set top_y [expr {max($top_y, $plate_y1)}]
        rect mimcap [expr {$x + 0.6}] [expr {$plate_y0 + 0.6}] [expr {$x + 0.6 + $w}] [expr {$plate_y0 + 0.6 + $l}]
        rect mimcc [expr {$x + 0.8}] [expr {$plate_y0 + 0.8}] [expr {$x + 0.4 + $w}] [expr {$plate_y0 + 0.4 + $l}]

        # bottom plate: a metal5 tab below the plate
        set bx [expr {$x + 1.5}]
        rect m5 [expr {$bx - 0.5}] [expr {$y0 + 0.5}] [expr {$bx + 0.5}] $plate_y0
        square via4 $bx [expr {$y0 + 1.0}] 0.1
        rect m4 [expr {$bx - 0.15}] [expr {$y0 + 0.75}] [expr {$bx + 0.15}] [expr {$y0 + 1.25}]
        lappend terminals [list $bx [expr {$y0 + 1.0}] $bottom]

        # top plate: TopMetal1 down past the plate to a metal5 island
        set tx [expr {$x + $w / 2.0 + 0.6}]
        rect m6 [expr {$tx - 1.0}] [expr {$y0 + 0.2}] [expr {$tx + 1.0}] [expr {$plate_y0 + 0.6 + $l / 2.0}]
        rect m5 [expr {$tx - 0.8}] [expr {$y0 + 0.4}] [expr {$tx + 0.8}] [expr {$y0 + 2.0}]
        square via5 $tx [expr {$y0 + 1.2}] 0.5
        square via4 $tx [expr {$y0 + 1.0}] 0.1
        rect m4 [expr {$tx - 0.15}] [expr {$y0 + 0.75}] [expr {$tx + 0.15}] [expr {$y0 + 1.25}]
        lappend terminals [list $tx [expr {$y0 + 1.0}] $top]
        set x [expr {$plate_x1 + $cap_gap}]
    }
    return [list $top_y $terminals]
}

# ==============================================================================
# Routing
# ==============================================================================
# Each row's terminals rise on metal2 (the capacitors' fall on metal4) to one metal3 track a
# net in the channel above the row. A net that reaches more than one channel, and every port,
# has a vertical metal4 spine left of the rows, joined to its tracks. Every track runs from the
# cell's left edge to the channel's right end.
# The chopped nodes take the tracks nearest the row, each pair on neighbouring tracks, and every
# stub ends at its own track, so a switch's gate stub runs beside its drain and source stubs for
# a few um only. Stubs run to the channel's last track put 7.6 fF from PH1 and PH2 onto VP and
# VN (19 uV at tt in the whole chain). A VSS shield runs between every two tracks and every two
# spines, because without the shields the clocks coupled into VN, G1, G2 and the chopped nodes
# (111 uV).
proc shielded {a b} {
    return [expr {[lsearch {AVDD VSS} $a] < 0 && [lsearch {AVDD VSS} $b] < 0}]
}

proc track_order {nets} {
    global near_nets
    set sorted {}
    foreach net $near_nets {
        if {[lsearch $nets $net] >= 0} { lappend sorted $net }
    }
    foreach net [lsort -unique $nets] {
        if {[lsearch $near_nets $net] < 0} { lappend sorted $net }
    }
    set order {}
    foreach net $sorted {
        if {[llength $order] > 0 && [shielded [lindex $order end] $net]} { lappend order VSS }
        lappend order $net
    }
    return $order
}

proc channel {terminals y0 spine_name from_above} {
    global track_pitch wire
    upvar 1 $spine_name spine_x
    set nets {}
    set right 0.0
    foreach t [concat $terminals $from_above] {
        set net [lindex $t 2]
        if {[lsearch $nets $net] < 0} { lappend nets $net }
        set right [expr {max($right, [lindex $t 0] + 1.0)}]
    }
    set h [expr {$wire / 2.0}]
    set order [track_order $nets]
    set tracks {}
    set k 0
    foreach net $order {
        set ty [expr {$y0 + $track_pitch * ($k + 0.5)}]
        rect m3 0.0 [expr {$ty - $h}] $right [expr {$ty + $h}]
        foreach t $terminals {
            lassign $t x y n
            if {$n ne $net} continue
            rect m2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$ty + $h}]
            square via2 $x $ty 0.1
        }
        foreach t $from_above {
            lassign $t x y n
            if {$n ne $net} continue
            rect m4 [expr {$x - $h}] [expr {$ty - $h}] [expr {$x + $h}] [expr {$y + $h}]
            square via3 $x $ty 0.1
        }
        lappend tracks [list $net $ty]
        incr k
    }
    return [list [expr {$y0 + $track_pitch * $k}] $tracks]
}

# ==============================================================================
# Floorplan: a dry pass finds the nets of each channel, the drawing pass paints
# ==============================================================================
proc build_rows {x0 spine_name} {
    global rows channel_gap drawing track_pitch taken
    upvar $spine_name spine_x
    array unset taken
    set y 0.0
    set channels {}
    set last [expr {[llength $rows] / 4 - 1}]
    set r 0
    set resistor_index 0
    foreach {name well ring_net members} $rows {
        if {$members eq "resistors"} {
            lassign [resistor_row $resistor_index $x0 $y] top terminals
            incr resistor_index
        } else {
            lassign [transistor_row $well $ring_net $members $x0 $y] top terminals
        }
        set y [expr {$top + $channel_gap}]
        set from_above {}
        if {$r == $last} {
            set saved $drawing
            set drawing 0
            lassign [capacitor_row $x0 0] - from_above
            set drawing $saved
            set nets [lsort -unique [lmap t [concat $terminals $from_above] {lindex $t 2}]]
            set cap_y [expr {$y + $track_pitch * [llength [track_order $nets]] + $channel_gap}]
            lassign [capacitor_row $x0 $cap_y] cap_top from_above
        }
        lassign [channel $terminals $y spine_x $from_above] channel_top tracks
        set y [expr {$r == $last ? $cap_top : $channel_top + $channel_gap}]
        lappend channels $tracks
        incr r
    }
    return [list $y $channels]
}

# Every unit of every transistor is placed exactly once.
proc check_units {} {
    global transistors taken
    foreach {n kind w l units drain gate source body} $transistors {
        set placed [expr {[info exists taken($n)] ? $taken($n) : 0}]
        if {$placed != $units} { error "$n: $placed of $units units placed" }
    }
}

# ---- dry pass: which nets need a spine ----
set drawing 0
array set spine_x {}
lassign [build_rows 0.0 spine_x] - channels
check_units
array set seen {}
foreach tracks $channels {
    foreach t $tracks { incr seen([lindex $t 0]) }
}
set spined {}
foreach net [concat $ports $probes] { lappend spined $net }
foreach net [lsort [array names seen]] {
    if {$seen($net) > 1 && [lsearch $spined $net] < 0} { lappend spined $net }
}
set shields {}
set k 0
foreach net $spined {
    lappend shields [expr {$track_pitch * (2 * $k + 0.5)}]
    set spine_x($net) [expr {$track_pitch * (2 * $k + 1.5)}]
    incr k
}
lappend shields [expr {$track_pitch * (2 * $k + 0.5)}]
set rows_x [expr {$track_pitch * 2 * $k + 2.0}]

# ---- drawing pass ----
set drawing 1
cellname rename (UNNAMED) chopamp
load chopamp
drc off
lassign [build_rows $rows_x spine_x] top channels
check_units

# spines, with the port labels on them, and the shields between them
set h [expr {$wire / 2.0}]
set grounds {}
foreach tracks $channels {
    foreach t $tracks {
        if {[lindex $t 0] eq "VSS"} { lappend grounds [lindex $t 1] }
    }
}
set grounds [lsort -real $grounds]
foreach x $shields {
    rect m4 [expr {$x - $h}] [expr {[lindex $grounds 0] - $h}] [expr {$x + $h}] [expr {[lindex $grounds end] + $h}]
    foreach y $grounds { square via3 $x $y 0.1 }
}
foreach net $spined {
    set ys {}
    foreach tracks $channels {
        foreach t $tracks {
            if {[lindex $t 0] eq $net} { lappend ys [lindex $t 1] }
        }
    }
    if {[llength $ys] == 0} { error "port $net reaches no device" }
    set ys [lsort -real $ys]
    set x $spine_x($net)
    set y0 [expr {min([lindex $ys 0], [lindex $ys end] - 2.0)}]
    rect m4 [expr {$x - $h}] [expr {$y0 - $h}] [expr {$x + $h}] [expr {[lindex $ys end] + $h}]
    foreach y $ys { square via3 $x $y 0.1 }
    if {[lsearch [concat $ports $probes] $net] >= 0} {
        box [snap [expr {$x - $h}]]um [snap [expr {$y0 - $h}]]um [snap [expr {$x + $h}]]um [snap [expr {$y0 + $h}]]um
        label $net c metal4
        if {[lsearch $ports $net] >= 0} { port make }
    }
}
set index 1
foreach net $ports {
    port $net index $index
    incr index
}

# ==============================================================================
# Output
# ==============================================================================
select top cell
expand
if {[info exists env(GDS_OUT)]} {
    set gds_out $env(GDS_OUT)
} else {
    set gds_out build/gds/chopamp.gds
}
# Magic's own rules, while drawing
if {[info exists env(DRC_MAGIC)]} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] [lrange $boxes 0 2]"
    }
}
gds write $gds_out
quit -noprompt
