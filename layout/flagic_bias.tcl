# flagic_bias layout: the beta-multiplier reference of cells/flagic_bias.spice, drawn from the kit's
# device generators (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim) and wired with explicit boxes.
# Run in build/layout (see the Makefile's layout target):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../layout/flagic_bias.tcl
# It writes flagic_bias.mag (with its generated subcells) and flagic_bias.gds here.
#
# Floorplan (um, origin at the lower left), rows from the bottom:
#   RB     rppd 1u x 67u, lying along the bottom edge (NS at its left end, AVSS at its right end)
#   MO3    20u/4u as 4 fingers of 5u/4u, a dummy at each end
#   CORE   M1, M2, MO1, MO2 in 5u/2u fingers, three diffusions in one row: M2 (4 fingers) | MO1 M1
#          MO2 (2 + 2 + 2) | M2 (4 fingers), so M1 and M2 share their centroid (the row's middle)
#          and MO1, MO2 sit symmetrically about it; every diffusion has a dummy at each end (M2's
#          own dummies have gate, source and drain on NS: M2's source is not AVSS)
#   PMOS   MPXA/MPXB (one diffusion of two 0.3u/10u fingers, XA the shared strip), the mirror
#          M3/M4 as 8 fingers of 2.5u/2u, drain strips ABBA (M3 = A, M4 = B) with end dummies,
#          and MQ
#   START  MNX (2 x 5u/2u, end dummies), MS, MR, then CRI and CX
#   right  CNB (below) and CPB (above), cap_cmim 18u x 18u
# Wiring: Metal1 is the generators' own (plus the ring ties); Metal2 tracks run along each row with
# a Via1 on each strip of the track's net, and Metal2 buses below the rows gather the gates (NB
# between MO3 and CORE, PB between CORE and PMOS, NB again below START); Metal3 risers join the
# rows; Metal4 carries AVSS to CRI; Metal5 reaches the bottom plates; TopMetal1 (Magic's metal6)
# the top plates.

set cell flagic_bias
file delete -force $cell.mag $cell.gds
load $cell
catch {cellname delete (UNNAMED)}
units microns
snap internal

# ---- small helpers (the shared ones in layout/procs.tcl) ----------------------------------
source [file join [file dirname [file normalize [info script]]] procs.tcl]




# Stack of vias from Metal(lo) to Metal(hi) at (x, y), each via region 0.3 um square with a
# 0.6 um metal pad on both sides (TopVia1: 0.62 um region, 1.0 um Metal5 pad, 2.0 um TopMetal1
# pad: TM1.a 1.64 um width, TV1.d 0.42 um enclosure).
proc stack {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        set up [expr {$m + 1}]
        if {$m == 5} {
            rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            via via5 $x $y 0.31 0.31
        } else {
            rect metal$m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect metal$up [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            via via$m $x $y 0.15 0.15
        }
    }
}

# Move the selected cell so that its bounding box is centred at (cx, cy).
proc centre_sel {cx cy} {
    set b [box values]
    set dx [g [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]
    set dy [g [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# Place a generated device so that its bounding box is centred at (cx, cy).
proc gen {type name cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    centre_sel $cx $cy
}



# Tie an end strip (0 or nf) to the guard ring beside it in Metal1, over the strip's height.
proc tie_end {d j} {
    dict with d {
        set hs [expr {$w / 2.0 - 0.07}]
        set x [strip_x $d $j]
        if {$j == 0} {
            rect metal1 [expr {$x - 0.59}] [expr {$cy - $hs}] $x [expr {$cy + $hs}]
        } else {
            rect metal1 $x [expr {$cy - $hs}] [expr {$x + 0.59}] [expr {$cy + $hs}]
        }
    }
}
proc tie_ends {d} {
    tie_end $d 0
    tie_end $d [dict get $d nf]
}




# Metal2 stubs from the gate pads of fingers ks to height y (a bus or a track).
proc gate_stubs {d side ks y} {
    dict with d {
        set hp [expr {$l / 2.0 - 0.11}]
        lassign [pad_y $d $side] y0 y1
        foreach k $ks {
            set x [gate_x $d $k]
            rect metal2 [expr {$x - $hp}] [expr {min($y, $y0)}] [expr {$x + $hp}] \
                [expr {max($y, $y1)}]
        }
    }
}

# A Metal2 bus at height y (half height 0.25) from x0 to x1.
proc bus {y x0 x1} {
    rect metal2 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}


# A Via1 on strip j of a narrow device (w 0.5 or 1) at its centre line, with a Metal2 arm out
# over the guard ring to x = xto (the arm keeps 0.2 um from the gate pads' Metal2).
proc strip_arm {d j xto} {
    dict with d {
        set x [strip_x $d $j]
        via via1 $x $cy 0.10 0.10
        rect metal2 [expr {min($x - 0.11, $xto)}] [expr {$cy - 0.15}] \
            [expr {max($x + 0.11, $xto)}] [expr {$cy + 0.15}]
    }
}


# Any error stops the script with exit status 1 (Magic itself would exit 0) and leaves no GDS.
if {[catch {

# ---- devices ----------------------------------------------------------------------------------
# Every MOS is one generator call: nf fingers of width w in one diffusion, gate contacts with Via1
# at both ends, no source or drain vias (the tracks place their own), guard ring on the bulk.
set mos {viasrc 0 viadrn 0 viagate 100 guard 1 topc 1 botc 1 conn_gates 0}

# RB: rppd 1u x 67u, no contact bar (CntB.h1), turned to lie along x, centre (38.75, 2.0): its
# heads' Via1 at x = 38.75 -/+ 33.74 (NS on the left, AVSS on the right).
set rbx 38.75
set rby 2.0
box values 0 0 0 0
magic::gencell sg13g2::rppd RB w 1 l 67 bar 0
select cell RB
rotate 90
centre_sel $rbx $rby
# Magic's GDS has no EXTBlock (111/0) over the rppd body: a mask hint in the top cell draws it,
# the resistor's GatPoly (heads included: 67.86u x 1u, turned) grown by 0.18 um (Rppd.d), in
# internal units of 5 nm.
units internal
property MASKHINTS_EXTBLOCK [format "%d %d %d %d" [expr {round(($rbx - 34.11) * 200)}] \
    [expr {round(($rby - 0.68) * 200)}] [expr {round(($rbx + 34.11) * 200)}] \
    [expr {round(($rby + 0.68) * 200)}]]
units microns

# MO3: 6 fingers of 5u/4u = dummy + 4 + dummy, centre (18.11, 9.2).
set mo3 [dict create cx 18.11 cy 9.2 w 5.0 l 4.0 nf 6]
gen sg13_hv_nmos MO3 18.11 9.2 w 5 l 4 nf 6 {*}$mos
# CORE row, centre height 16.8: M2 halves (6 fingers = dummy + 4 + dummy) either side of the
# centre diffusion (8 fingers = dummy + MO1 MO1 M1 M1 MO2 MO2 + dummy), 1 um apart.
set m2a [dict create cx 12.11 cy 16.8 w 5.0 l 2.0 nf 6]
set ctr [dict create cx 31.71 cy 16.8 w 5.0 l 2.0 nf 8]
set m2b [dict create cx 51.31 cy 16.8 w 5.0 l 2.0 nf 6]
gen sg13_hv_nmos M2A 12.11 16.8 w 5 l 2 nf 6 {*}$mos
gen sg13_hv_nmos CTR 31.71 16.8 w 5 l 2 nf 8 {*}$mos
gen sg13_hv_nmos M2B 51.31 16.8 w 5 l 2 nf 6 {*}$mos
# PMOS row, centre height 24.5: MPX (2 fingers of 0.3u/10u), the mirror (10 fingers of 2.5u/2u
# = dummy + 8 + dummy), MQ (1u/2u).
set mpx [dict create cx 15.66 cy 24.5 w 0.3 l 10.0 nf 2]
set mir [dict create cx 42.48 cy 24.5 w 2.5 l 2.0 nf 10]
set mq  [dict create cx 60.17 cy 24.5 w 1.0 l 2.0 nf 1]
gen sg13_hv_pmos MPX 15.66 24.5 w 0.3 l 10 nf 2 {*}$mos
gen sg13_hv_pmos MIR 42.48 24.5 w 2.5 l 2 nf 10 {*}$mos
gen sg13_hv_pmos MQ 60.17 24.5 w 1 l 2 nf 1 {*}$mos
# START row: MNX (4 fingers of 5u/2u = dummy + 2 + dummy) at height 32.0, MS (1u/1u) and MR
# (0.5u/1u) at 33.0.
set mnx [dict create cx 9.73 cy 32.0 w 5.0 l 2.0 nf 4]
set ms  [dict create cx 19.0 cy 33.0 w 1.0 l 1.0 nf 1]
set mr  [dict create cx 23.5 cy 33.0 w 0.5 l 1.0 nf 1]
gen sg13_hv_nmos MNX 9.73 32.0 w 5 l 2 nf 4 {*}$mos
gen sg13_hv_nmos MS 19.0 33.0 w 1 l 1 nf 1 {*}$mos
gen sg13_hv_nmos MR 23.5 33.0 w 0.5 l 1 nf 1 {*}$mos
# Capacitors: Metal5 bottom plates w + 1.2 um square. CRI 8u (RUN / AVSS), CX 6u (X / AVDD),
# CNB 18u (NB / AVSS), CPB 18u (PB / AVDD).
gen cap_cmim CRI 31.5 32.9 w 8 l 8
gen cap_cmim CX 43.5 32.5 w 6 l 6
gen cap_cmim CNB 75.6 13.6 w 18 l 18
gen cap_cmim CPB 75.6 34.3 w 18 l 18

# ---- MO3 (drain IB3) ----------------------------------------------------------------------------
# Strips 0..6: 2 and 4 are IB3, the others AVSS; fingers 0 and 5 are dummies on the ring.
set y [dict get $mo3 cy]
track $mo3 [expr {$y + 1.2}] 0.3 0 6 {0 1 3 5 6}   ;# AVSS
track $mo3 [expr {$y - 1.2}] 0.3 2 4 {2 4}         ;# IB3
tie_ends $mo3
tie_gate $mo3 0
tie_gate $mo3 5
# IB3 out to the left edge.
rect metal2 0.3 [expr {$y - 1.5}] [strip_x $mo3 2] [expr {$y - 0.9}]

# ---- CORE: M2 halves (drain PB, source NS) ------------------------------------------------------
# Strips 0..6: 2 and 4 are PB, the others NS; fingers 0 and 5 are dummies with their gates on NS
# (gate, source and drain on one net: LVS drops them).
set yc 16.8
foreach d [list $m2a $m2b] {
    track $d [expr {$yc - 1.2}] 0.3 2 4 {2 4}       ;# PB
    foreach j {0 1 3 5 6} { via via1 [strip_x $d $j] [expr {$yc + 1.2}] 0.10 0.20 }
    gate_stubs $d top {0 5} [expr {$yc + 1.2}]
}
# NS: one Metal2 track over the whole row at yc + 1.2 (no Via1 on the centre diffusion).
rect metal2 [expr {[strip_x $m2a 0] - 0.3}] [expr {$yc + 0.9}] [expr {[strip_x $m2b 6] + 0.3}] \
    [expr {$yc + 1.5}]

# ---- CORE: centre diffusion MO1 MO1 M1 M1 MO2 MO2 (sources AVSS) -----------------------------
# Strips 0..8: 2 is IB1, 4 is NB (M1's drain), 6 is IB2, the others AVSS; fingers 0 and 7 are
# dummies on the ring.
track $ctr $yc 0.3 0 8 {0 1 3 5 7 8}               ;# AVSS
track $ctr [expr {$yc - 1.2}] 0.3 2 2 {2}          ;# IB1
track $ctr [expr {$yc - 1.2}] 0.3 6 6 {6}          ;# IB2
tie_ends $ctr
tie_gate $ctr 0
tie_gate $ctr 7

# ---- NB bus between MO3 and CORE (y 13.0) -----------------------------------------------------
set ynb 13.0
bus $ynb 2.2 64.3
gate_stubs $mo3 top {1 2 3 4} $ynb
gate_stubs $m2a bot {1 2 3 4} $ynb
gate_stubs $m2b bot {1 2 3 4} $ynb
gate_stubs $ctr bot {1 2 3 4 5 6} $ynb
# M1's diode: strip 4 down to its own gate pads (fingers 3 and 4), which sit on the bus.
set x4 [strip_x $ctr 4]
via via1 $x4 [expr {$yc - 2.1}] 0.10 0.15
lassign [pad_y $ctr bot] yp0 yp1
rect metal2 [expr {[gate_x $ctr 3] - 0.89}] $yp0 [expr {[gate_x $ctr 4] + 0.89}] $yp1
rect metal2 [expr {$x4 - 0.15}] [expr {$yp1 - 0.05}] [expr {$x4 + 0.15}] [expr {$yc - 1.85}]

# ---- AVSS rings: metal1 bridges between the CORE rings, a Metal3 spine at the left edge -------
foreach {xa xb} [list [expr {[strip_x $m2a 6] + 0.43}] [expr {[strip_x $ctr 0] - 0.43}] \
                     [expr {[strip_x $ctr 8] + 0.43}] [expr {[strip_x $m2b 0] - 0.43}]] {
    rect metal1 $xa [expr {$yc - 0.3}] $xb [expr {$yc + 0.3}]
}
# Spine at x = 1.2 from RB's ring to MNX's ring; straps from each ring's left side (x 4.38..4.54,
# RB's left end 4.18..4.34).
riser 1.2 $rby 32.0 {}
foreach yy [list $rby 9.2 $yc 32.0] {
    stack 1.2 $yy 1 3
    rect metal1 0.9 [expr {$yy - 0.3}] 4.5 [expr {$yy + 0.3}]
}

# ---- RB: NS up to the CORE's NS track, AVSS end to its ring and up to CNB's bottom plate ------
set xr1 [expr {$rbx - 33.74}]
set xr2 [expr {$rbx + 33.74}]
stack $xr1 $rby 2 3
riser $xr1 $rby [expr {$yc + 1.2}] [list [expr {$yc + 1.2}]]
# R2 head to the ring's right end in Metal1.
rect metal1 [expr {$xr2 - 0.15}] [expr {$rby - 0.4}] [expr {$rbx + 34.5}] [expr {$rby + 0.4}]
stack $xr2 $rby 2 5
rect metal5 [expr {$xr2 - 0.5}] [expr {$rby - 0.5}] [expr {$xr2 + 0.5}] 4.3

# ---- IB1, IB2: Metal3 from the centre diffusion down to the bottom edge ------------------------
set xib1 [strip_x $ctr 2]
set xib2 [strip_x $ctr 6]
riser $xib1 0.5 [expr {$yc - 1.2}] [list [expr {$yc - 1.2}]]
riser $xib2 0.5 [expr {$yc - 1.2}] [list [expr {$yc - 1.2}]]

# ---- PB: M2's drains up to the PB bus (y 21.95) under the PMOS row -------------------------------
set ypb 21.95
bus $ypb 11.8 63.8
riser [strip_x $m2a 3] [expr {$yc - 1.2}] $ypb [list [expr {$yc - 1.2}] $ypb]
riser [strip_x $m2b 3] [expr {$yc - 1.2}] $ypb [list [expr {$yc - 1.2}] $ypb]

# ---- mirror M3 (A: drain NB) and M4 (B: drain PB, the diode) -----------------------------------
# Strips 0..10: drain strips 2, 4, 6, 8 in the order A B B A, the others AVDD; gates of fingers
# 1..8 on PB (bottom pads, on the PB bus), dummies 0 and 9 on the ring.
set yp [dict get $mir cy]
track $mir [expr {$yp + 0.8}] 0.25 2 8 {2 8}               ;# NB
track $mir $yp 0.25 0 10 {0 1 3 5 7 9 10}                  ;# AVDD
track $mir [expr {$yp - 0.8}] 0.25 4 6 {4 6}               ;# PB
tie_ends $mir
tie_gate $mir 0
tie_gate $mir 9
gate_stubs $mir bot {1 2 3 4 5 6 7 8} $ypb
# M4's diode: the pads of fingers 4 and 5 joined up to the PB track.
lassign [pad_y $mir bot] yp0 yp1
rect metal2 [expr {[gate_x $mir 4] - 0.89}] $yp0 [expr {[gate_x $mir 5] + 0.89}] \
    [expr {$yp - 0.6}]
# NB: the mirror's NB track down to the NB bus.
riser 40.0 $ynb [expr {$yp + 0.8}] [list $ynb [expr {$yp + 0.8}]]

# ---- MQ: drain RUN, gate PB, source AVDD ------------------------------------------------------
tie_end $mq 0
gate_stubs $mq bot {0} $ypb
strip_arm $mq 1 62.2
riser 61.9 $yp 27.0 [list $yp 27.0]

# ---- MPXA/MPXB: strip 0 AVDD, strip 1 XA, strip 2 X; gates RUN (top pads) -----------------------
tie_end $mpx 0
gate_bar $mpx top 0 1
# XA: the shared strip's Metal1 widened to the minimum area (0.6 x 0.16 um).
set xa [strip_x $mpx 1]
rect metal1 [expr {$xa - 0.3}] [expr {$yp - 0.08}] [expr {$xa + 0.3}] [expr {$yp + 0.08}]
# X: Metal1 up from strip 2 between the gate pad and the ring, a Via1, Metal2 out to x + 1.3.
set xx [strip_x $mpx 2]
rect metal1 [expr {$xx - 0.06}] [expr {$yp - 0.08}] [expr {$xx + 0.245}] [expr {$yp + 0.47}]
via via1 [expr {$xx + 0.095}] [expr {$yp + 0.29}] 0.10 0.10
rect metal2 [expr {$xx - 0.01}] [expr {$yp + 0.14}] [expr {$xx + 1.3}] [expr {$yp + 0.44}]
set xxr [expr {$xx + 1.0}]
via via2 $xxr [expr {$yp + 0.29}] 0.15 0.10

# ---- AVDD rings: Metal1 bridges MPX - mirror - MQ, on to CPB's bottom plate ---------------------
rect metal1 [expr {[strip_x $mpx 2] + 0.43}] [expr {$yp - 0.25}] [expr {[strip_x $mir 0] - 0.43}] \
    [expr {$yp + 0.25}]
rect metal1 [expr {[strip_x $mir 10] + 0.43}] [expr {$yp - 0.25}] [expr {[strip_x $mq 0] - 0.43}] \
    [expr {$yp + 0.25}]
rect metal1 [expr {[strip_x $mq 1] + 0.43}] [expr {$yp - 0.3}] 65.3 [expr {$yp + 0.3}]
stack 65.0 $yp 1 5
rect metal5 64.5 [expr {$yp - 0.5}] 66.3 25.0

# ---- START row: MNX (drain X), MS (PB - NB, gate X), MR (RUN - AVSS, gate X) ------------------
set ys [dict get $mnx cy]
track $mnx [expr {$ys + 1.2}] 0.3 0 4 {0 1 3 4}    ;# AVSS
track $mnx [expr {$ys - 1.2}] 0.25 2 2 {2}         ;# X
tie_ends $mnx
tie_gate $mnx 0
tie_gate $mnx 3
# NB bus below MNX (y 28.2), from the left NB riser to MS's source.
set ynb2 28.2
bus $ynb2 2.2 20.9
gate_stubs $mnx bot {1 2} $ynb2
riser 2.5 $ynb $ynb2 [list $ynb $ynb2]
# X track (y 30.8) from MNX's drain to CX's stack, with the gates of MS and MR on it.
set yx [expr {$ys - 1.2}]
bus $yx [expr {[strip_x $mnx 2] - 0.3}] 38.6
gate_stubs $ms bot {0} $yx
gate_stubs $mr bot {0} $yx
riser $xxr [expr {$yp + 0.29}] $yx [list $yx]
# MS: strip 0 PB (arm left, riser down to the PB bus), strip 1 NB (arm right, riser down to the
# NB bus below MNX).
strip_arm $ms 0 17.1
riser 17.4 $ypb 33.0 [list $ypb 33.0]
strip_arm $ms 1 20.9
riser 20.6 $ynb2 33.0 [list $ynb2 33.0]
# MR: strip 0 AVSS (ring), strip 1 RUN (arm right, riser down to MPX's gate bar).
tie_end $mr 0
strip_arm $mr 1 25.4
riser 25.1 [expr {$yp + 0.37}] 33.0 [list [expr {$yp + 0.37}] 27.0 33.0]
# AVSS rings MNX - MS - MR.
rect metal1 [expr {[strip_x $mnx 4] + 0.43}] 32.6 [expr {[strip_x $ms 0] - 0.43}] 33.4
rect metal1 [expr {[strip_x $ms 1] + 0.43}] 32.6 [expr {[strip_x $mr 0] - 0.43}] 33.4

# ---- RUN: Metal2 line (y 27.0) from MR's riser to MQ's riser; up to CRI's top plate ---------------
# (TopMetal1 straps 2 um wide, TM1.a; 1.64 um from other TopMetal1, TM1.b)
rect metal2 24.85 26.75 62.2 27.25
stack 25.1 29.9 3 6
rect metal6 24.1 28.9 30.0 30.9

# ---- CRI bottom plate (AVSS): Metal4 from MNX's AVSS track -------------------------------------
stack 13.3 [expr {$ys + 1.2}] 2 4
rect metal4 13.0 [expr {$ys + 0.9}] 26.6 [expr {$ys + 1.5}]
stack 26.3 [expr {$ys + 1.2}] 4 5
rect metal5 25.8 [expr {$ys + 0.7}] 27.3 [expr {$ys + 1.7}]

# ---- CX: top plate X from the X track's end, bottom plate AVDD from the mirror's AVDD track -----
stack 38.3 $yx 2 6
rect metal6 37.3 [expr {$yx - 1.0}] 42.0 [expr {$yx + 1.0}]
stack 43.5 $yp 2 5
rect metal5 43.0 [expr {$yp - 0.5}] 44.0 29.2

# ---- CNB top plate (NB) and CPB top plate (PB) ------------------------------------------------
stack 64.0 $ynb 2 6
rect metal6 63.0 [expr {$ynb - 1.0}] 70.0 [expr {$ynb + 1.0}]
riser 63.5 $ypb 30.0 [list $ypb]
stack 63.5 30.0 3 6
rect metal6 62.5 29.0 70.0 31.0

# ---- inner nets named as in the schematic ----------------------------------------------------------
net_label PB metal2 [strip_x $m2a 2] [expr {$yc - 1.2}]
net_label NS metal2 [strip_x $m2a 0] [expr {$yc + 1.2}]
net_label NB metal2 [strip_x $mir 2] [expr {$yp + 0.8}]
net_label X metal2 [strip_x $mnx 2] [expr {$ys - 1.2}]
net_label XA metal1 [strip_x $mpx 1] $yp

# ---- ports, in the order of the .subckt: IB1 IB2 IB3 RUN AVDD AVSS ----------------------------
port_label IB1 metal3 [expr {$xib1 - 0.25}] 0.3 [expr {$xib1 + 0.25}] 1.0
port_label IB2 metal3 [expr {$xib2 - 0.25}] 0.3 [expr {$xib2 + 0.25}] 1.0
port_label IB3 metal2 0.3 [expr {9.2 - 1.5}] 1.0 [expr {9.2 - 0.9}]
port_label RUN metal2 50.0 26.75 51.0 27.25
port_label AVDD metal2 [strip_x $mir 1] [expr {$yp - 0.25}] [expr {[strip_x $mir 1] + 1.0}] \
    [expr {$yp + 0.25}]
port_label AVSS metal2 [strip_x $ctr 3] [expr {$yc - 0.3}] [expr {[strip_x $ctr 3] + 1.0}] \
    [expr {$yc + 0.3}]

select top cell
puts "flagic_bias bbox (um): [box values]"
writeall force
gds write $cell

} err]} {
    puts stderr "flagic_bias.tcl: $err\n$::errorInfo"
    file delete -force $cell.gds
    exit 1
}
quit -noprompt
