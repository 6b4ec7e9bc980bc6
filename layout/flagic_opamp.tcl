# flagic_opamp layout: the two-stage Miller op-amp of cells/flagic_opamp.spice, drawn from the
# kit's device generators (sg13_hv_pmos, sg13_hv_nmos, rppd, cap_cmim) and wired with explicit
# boxes. Run in build/layout (see the Makefile's layout target):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../layout/flagic_opamp.tcl
# It writes flagic_opamp.mag (with its generated subcells) and flagic_opamp.gds here.
#
# Floorplan (um, origin at the lower left):
#   top row         BIAS: MB, M5, M7 as one row of 5u/2u fingers (1 : 3 : 12 drain strips,
#                   interleaved, one dummy finger at each end), n-well on AVDD
#   left column     PAIR: M1/M2, 2 x 12 fingers of 10u/1u in one row, drain strips ABBA ABBA ABBA,
#                   a dummy at each end, in an n-well of its own tied to TAIL (design review R10)
#                   MIRROR: M3/M4, 2 x 4 fingers of 5u/2u, drain strips ABBA, end dummies
#                   M6: 16 fingers of 10u/0.5u
#   right           RZ (rppd 1u x 15u) and CC (cap_cmim 48.4u x 40u, bottom plate on OUT)
# Wiring: Metal1 is the generators' own; Metal2 tracks run along each row over its fingers with a
# Via1 on each strip of the track's net; Metal3 joins the rows; Metal4 and Metal5 only reach the
# capacitor's bottom plate; TopMetal1 (Magic's metal6) joins RZ to the capacitor's top plate.

set cell flagic_opamp
file delete -force $cell.mag $cell.gds
load $cell
catch {cellname delete (UNNAMED)}
units microns
snap internal

# ---- small helpers (the shared ones in layout/procs.tcl) ----------------------------------
source [file join [file dirname [file normalize [info script]]] procs.tcl]




# Stack of vias from Metal(lo) to Metal(hi) at (x, y), each via region 0.3 um square with a
# 0.6 um metal pad on both sides (TopVia1: 0.62 um region, 1.0 um Metal5 pad).
proc stack {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        set up [expr {$m + 1}]
        if {$m == 5} {
            rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            via via5 $x $y 0.31 0.31
        } else {
            rect metal$m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect metal$up [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            via via$m $x $y 0.15 0.15
        }
    }
}

# Place a generated device so that its bounding box is centred at (cx, cy).
proc gen {type name cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set b [box values]
    set dx [g [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / 2.0}]]
    set dy [g [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}



# The guard ring of a generated MOS: the end strips (0 and nf) are tied to the ring in Metal1,
# over the strip's full height (the end strips are on the ring's net: dummy or source).
proc tie_ends {d} {
    dict with d {
        set hs [expr {$w / 2.0 - 0.07}]
        set xl [strip_x $d 0]
        set xr [strip_x $d $nf]
        rect metal1 [expr {$xl - 0.59}] [expr {$cy - $hs}] $xl [expr {$cy + $hs}]
        rect metal1 $xr [expr {$cy - $hs}] [expr {$xr + 0.59}] [expr {$cy + $hs}]
    }
}




# Metal2 stubs from the gate pads of fingers ks out to a bus at ybus (half height 0.25),
# which runs from xb0 to xb1.
proc gate_bus {d side ks ybus xb0 xb1} {
    dict with d {
        set hp [expr {$l / 2.0 - 0.11}]
        lassign [pad_y $d $side] y0 y1
        foreach k $ks {
            set x [gate_x $d $k]
            if {$side eq "top"} {
                rect metal2 [expr {$x - $hp}] $y0 [expr {$x + $hp}] [expr {$ybus + 0.25}]
            } else {
                rect metal2 [expr {$x - $hp}] [expr {$ybus - 0.25}] [expr {$x + $hp}] $y1
            }
        }
        rect metal2 $xb0 [expr {$ybus - 0.25}] $xb1 [expr {$ybus + 0.25}]
    }
}



# Any error stops the script with exit status 1 (Magic itself would exit 0) and leaves no GDS.
if {[catch {

# ---- devices ----------------------------------------------------------------------------------
# Every MOS is one generator call: nf fingers of width w in one diffusion, gate contacts with Via1
# at both ends, no source or drain vias (the tracks place their own), guard ring on the bulk.

set mos {viasrc 0 viadrn 0 viagate 100 guard 1 topc 1 botc 1}

# Bias row: MB, M5, M7 (5u/2u fingers), 34 fingers = 1 dummy + 32 + 1 dummy, centre (44, 47.5).
set bias [dict create cx 44.0 cy 47.5 w 5.0 l 2.0 nf 34]
gen sg13_hv_pmos BIAS 44.0 47.5 w 5 l 2 nf 34 conn_gates 0 {*}$mos
# Input pair: 26 fingers of 10u/1u = dummy + 24 + dummy, centre (20, 33).
set pair [dict create cx 20.0 cy 33.0 w 10.0 l 1.0 nf 26]
gen sg13_hv_pmos PAIR 20.0 33.0 w 10 l 1 nf 26 conn_gates 0 {*}$mos
# Mirror: 10 fingers of 5u/2u = dummy + 8 + dummy, centre (20, 19.5).
set mir [dict create cx 20.0 cy 19.5 w 5.0 l 2.0 nf 10]
gen sg13_hv_nmos MIR 20.0 19.5 w 5 l 2 nf 10 conn_gates 0 {*}$mos
# M6: 16 fingers of 10u/0.5u, centre (20, 7).
set m6 [dict create cx 20.0 cy 7.0 w 10.0 l 0.5 nf 16]
gen sg13_hv_nmos M6 20.0 7.0 w 10 l 0.5 nf 16 conn_gates 1 {*}$mos
# RZ: rppd 1u x 15u, no contact bar (CntB.h1), centre (42.5, 20): R1 at y 27.78, R2 at y 12.22.
gen rppd RZ 42.5 20.0 w 1 l 15 bar 0
# Magic's GDS has no EXTBlock (111/0) over the rppd body (its cifout rule writes nothing here): a
# mask hint in the top cell draws it, the resistor's GatPoly (heads included: 1u x 15.86u)
# grown by 0.18 um (Rppd.d), in internal units of 5 nm.
units internal
property MASKHINTS_EXTBLOCK [format "%d %d %d %d" [expr {round((42.5 - 0.68) * 200)}] \
    [expr {round((20.0 - 8.11) * 200)}] [expr {round((42.5 + 0.68) * 200)}] \
    [expr {round((20.0 + 8.11) * 200)}]]
units microns
# CC: cap_cmim 48.4u x 40u (the generator's 30 um limit raised: the deck allows 5625 um2),
# centre (70.2, 20.6); Metal5 bottom plate 49.6 x 41.2 um, its left edge at x = 45.4.
gen cap_cmim CC 70.2 20.6 w 48.4 l 40 wmax 48.4 lmax 40

# ---- bias row: MB, M5, M7 -----------------------------------------------------------------
# Strips 0..34: even strips 2..32 are the 16 drain strips, odd strips and the end strips AVDD.
# Drain strips from left to right (one strip = two fingers = 10u): M7 M7 M7 M5 M7 M7 M7 MB M5 M7 M7
# M7 M5 M7 M7 M7: MB near the centre, M5 centroid 0.17 strip right of it.
set order {7 7 7 5 7 7 7 B 5 7 7 7 5 7 7 7}
set s_ib {}; set s_tail {}; set s_out {}; set s_vdd {}
for {set j 0} {$j <= 34} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == 34} { lappend s_vdd $j; continue }
    switch [lindex $order [expr {$j / 2 - 1}]] {
        B { lappend s_ib $j }
        5 { lappend s_tail $j }
        7 { lappend s_out $j }
    }
}
set by [dict get $bias cy]
track $bias [expr {$by + 1.2}] 0.3 0 34 $s_vdd    ;# AVDD
track $bias [expr {$by + 0.0}] 0.3 0 34 $s_tail   ;# TAIL
track $bias [expr {$by - 1.2}] 0.3 0 34 $s_out    ;# OUT
tie_ends $bias
# Gates of fingers 1..32 on IB (top pads); the dummies' gates (0, 33) on the AVDD ring.
gate_bar $bias top 1 32
tie_gate $bias 0
tie_gate $bias 33
# MB's drain strip up to the IB bar (the diode).
foreach j $s_ib {
    set x [strip_x $bias $j]
    via via1 $x [expr {$by + 2.1}] 0.10 0.15
    rect metal2 [expr {$x - 0.15}] [expr {$by + 1.85}] [expr {$x + 0.15}] [expr {$by + 2.6}]
}

# ---- input pair M1 (A: INN, drain N0) and M2 (B: INP, drain N1) ---------------------------------
# Strips 0..26: even strips 2..24 are drains in the order ABBA ABBA ABBA (common centroid), the
# others TAIL. Finger k (1..24) belongs to the drain strip it touches.
set porder {A B B A A B B A A B B A}
set s_n0 {}; set s_n1 {}; set s_t {}
set f_a {}; set f_b {}
for {set j 0} {$j <= 26} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == 26} { lappend s_t $j; continue }
    if {[lindex $porder [expr {$j / 2 - 1}]] eq "A"} {
        lappend s_n0 $j; lappend f_a [expr {$j - 1}] $j
    } else {
        lappend s_n1 $j; lappend f_b [expr {$j - 1}] $j
    }
}
set py [dict get $pair cy]
track $pair [expr {$py + 3.0}] 0.5 0 26 $s_t     ;# TAIL
track $pair [expr {$py + 0.0}] 0.5 0 26 $s_n0    ;# N0
track $pair [expr {$py - 3.0}] 0.5 0 26 $s_n1    ;# N1
tie_ends $pair
tie_gate $pair 0
tie_gate $pair 25
# INN bus above the pair, INP bus below, both run out to the left edge (x = 0.5).
set xbr [expr {[strip_x $pair 26] + 0.3}]
gate_bus $pair top $f_a [expr {$py + 6.85}] 0.5 $xbr
gate_bus $pair bot $f_b [expr {$py - 6.85}] 0.5 $xbr
# N1 on to RZ's R1 pad (42.5, 27.78).
rect metal2 [strip_x $pair 26] [expr {$py - 3.5}] 42.93 [expr {$py - 2.5}]
rect metal2 42.07 27.6 42.93 [expr {$py - 2.5}]

# ---- mirror M3 (A: diode, drain N0) and M4 (B: drain N1) --------------------------------------
set morder {A B B A}
set m_n0 {}; set m_n1 {}; set m_ss {}
for {set j 0} {$j <= 10} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == 10} { lappend m_ss $j; continue }
    if {[lindex $morder [expr {$j / 2 - 1}]] eq "A"} { lappend m_n0 $j } else { lappend m_n1 $j }
}
set my [dict get $mir cy]
track $mir [expr {$my + 1.2}] 0.3 0 10 $m_n0     ;# N0
track $mir [expr {$my + 0.0}] 0.3 0 10 $m_n1     ;# N1
track $mir [expr {$my - 1.2}] 0.3 0 10 $m_ss     ;# AVSS
tie_ends $mir
tie_gate $mir 0
tie_gate $mir 9
# Gates of fingers 1..8 on N0 (top pads), joined to the N0 track over M3's drain strips.
gate_bar $mir top 1 8
foreach j $m_n0 {
    set x [strip_x $mir $j]
    rect metal2 [expr {$x - 0.3}] [expr {$my + 1.2}] [expr {$x + 0.3}] [expr {$my + 2.6}]
}
# AVSS on to RZ's guard ring (left side at x = 41.44).
rect metal2 [strip_x $mir 10] [expr {$my - 1.5}] 41.6 [expr {$my - 0.9}]
rect metal1 41.29 [expr {$my - 1.6}] 41.59 [expr {$my - 0.8}]
via via1 41.44 [expr {$my - 1.2}] 0.10 0.20

# ---- M6 ---------------------------------------------------------------------------------------
# Odd strips are the 8 drains (OUT), even strips the 9 sources (AVSS); gates on N1.
set d_out {}; set d_ss {}
for {set j 0} {$j <= 16} {incr j} {
    if {$j % 2 == 1} { lappend d_out $j } else { lappend d_ss $j }
}
set y6 [dict get $m6 cy]
track $m6 [expr {$y6 + 2.0}] 0.8 0 16 $d_out     ;# OUT
track $m6 [expr {$y6 - 2.0}] 0.8 0 16 $d_ss      ;# AVSS
tie_ends $m6
gate_bar $m6 top 0 15
gate_bar $m6 bot 0 15
# OUT out to the right, to x = 30.
rect metal2 [strip_x $m6 16] [expr {$y6 + 1.2}] 30.0 [expr {$y6 + 2.8}]

# ---- Metal3 between the rows --------------------------------------------------------------------
# TAIL: bias row TAIL track down to the pair's TAIL track.
foreach x {6.0 20.0 34.0} { riser $x [expr {$py + 3.0}] $by [list [expr {$py + 3.0}] $by] }
# N0: pair N0 track to the mirror's N0 track.
riser 16.0 $py [expr {$my + 1.2}] [list $py [expr {$my + 1.2}]]
# N1: pair N1 track, mirror N1 track, M6's gate bar (widened for the via).
set ybar [expr {$y6 + 5.0 + 0.22}]
rect metal2 23.6 [expr {$ybar - 0.2}] 24.4 [expr {$ybar + 0.2}]
riser 24.0 [expr {$py - 3.0}] $ybar [list [expr {$py - 3.0}] $my $ybar]
# AVSS: mirror AVSS track to M6's AVSS track.
riser 14.0 [expr {$my - 1.2}] [expr {$y6 - 2.0}] [list [expr {$my - 1.2}] [expr {$y6 - 2.0}]]

# ---- OUT to the capacitor's bottom plate (Metal5, x 45.4..95.0, y 0..41.2) --------------------
# From the bias row's OUT track: Metal3 down at x = 80 to a Metal5 tab above the plate.
riser 80.0 [expr {$by - 1.2}] 42.2 [list [expr {$by - 1.2}]]
rect metal5 79.4 41.0 80.6 42.8
stack 80.0 42.2 3 5
# From M6's OUT track: Via2 at x = 29.5, Metal3 right to a Metal5 tab left of the plate.
via via2 29.5 [expr {$y6 + 2.0}] 0.15 0.5
rect metal3 29.1 [expr {$y6 + 1.4}] 45.4 [expr {$y6 + 2.6}]
rect metal5 44.2 [expr {$y6 + 1.4}] 45.6 [expr {$y6 + 2.6}]
stack 44.8 [expr {$y6 + 2.0}] 3 5

# ---- NZ: RZ's R2 pad (42.5, 12.22) up to TopMetal1, on to the capacitor's top plate ----------
via via2 42.5 12.22 0.20 0.10
stack 42.5 12.22 3 6
rect metal6 41.5 11.2 47.5 13.2

# ---- inner nets named as in the schematic ----------------------------------------------------------
net_label TAIL metal2 [strip_x $pair 0] [expr {$py + 3.0}]
net_label N0 metal2 [strip_x $pair 0] $py
net_label N1 metal2 [strip_x $pair 0] [expr {$py - 3.0}]
net_label NZ metal6 44.5 12.2

# ---- ports, in the order of the .subckt: INP INN OUT IB AVDD AVSS ------------------------------
port_label INP metal2 0.5 [expr {$py - 7.1}] 1.5 [expr {$py - 6.6}]
port_label INN metal2 0.5 [expr {$py + 6.6}] 1.5 [expr {$py + 7.1}]
port_label OUT metal3 31.0 [expr {$y6 + 1.4}] 32.0 [expr {$y6 + 2.6}]
lassign [pad_y $bias top] yb0 yb1
port_label IB metal2 [gate_x $bias 16] $yb0 [expr {[gate_x $bias 16] + 0.5}] $yb1
port_label AVDD metal2 [strip_x $bias 1] [expr {$by + 0.9}] [expr {[strip_x $bias 1] + 1.0}] \
    [expr {$by + 1.5}]
port_label AVSS metal2 [strip_x $mir 1] [expr {$my - 1.5}] [expr {[strip_x $mir 1] + 1.0}] \
    [expr {$my - 0.9}]

select top cell
puts "flagic_opamp bbox (um): [box values]"
writeall force
gds write $cell

} err]} {
    puts stderr "flagic_opamp.tcl: $err\n$::errorInfo"
    file delete -force $cell.gds
    exit 1
}
quit -noprompt
