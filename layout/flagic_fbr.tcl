# flagic_fbr: layout of the floating bilinear resistor (cells/flagic_fbr.spice), and of the half
# cell flagic_fbrh, whose script (layout/flagic_fbrh.tcl) sets fbr_cell and fbr_rows and sources
# this one. Run in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         ../../layout/flagic_fbr.tcl
# Floor plan (um, y up). Every stray capacitance of a plate adds conductance: a plate's capacitance
# to a fixed node adds fclk C, one between a top and a bottom plate 4 fclk C, as much as the
# capacitor itself. So the top plates and their switches are above the array and the bottom
# plates and theirs below it, and no top-plate wire runs beside a bottom-plate wire.
# - Capacitor array: the 5.7 x 5.7 um cap_cmim units (Metal5 bottom plates 6.9 um, 8.2 um pitch)
#   in one core row, one unit a column, common centroid: the full cell's row is
#   K3 K3 K3 K3 K2 K2 K1 K0 K0 K1 K2 K2 K3 K3 K3 K3, every group's centroid at the centre; the
#   half cell's K3 K3 K2 K0 K1 K2 K3 K3 (K3, K2 at the centre, K0 and K1 half a pitch off it
#   each way). A stray between plates of two groups carries charge only when one of them is
#   off, so every unit sees the same neighbours: a ring of dummy units (both plates on AVSS, so
#   LVS drops them) around the row, and between every two columns an AVSS fence of Metal5
#   (between the plates) and TopMetal2 (between the top-plate lines, from the bottom dummy row,
#   where a TopVia2 ties it to the ring, to above the lines' ends). Each unit has the same
#   lines and switches, in its own column. The bottom plates leave through Metal5 tabs into the
#   2.2 um gap below the core, so each Via4 is 1.1 um from every MIM (Magic's MIM.i).
# - Top plates: TopMetal2 lines (TopVia2 on the unit's TopMetal1 contact) up across the top
#   dummy row, a via stack to Metal4 above it, and a Metal4 line across the NMOS strap rows to
#   the group's Metal3 bus between the NMOS and PMOS rows.
#   Bottom plates: Metal4 lines down to the group's bus below. The buses of the four groups lie
#   on alternate tracks 1.2 um apart, with AVSS shields between and around them; each bus is
#   16.2 um a unit long, centred on its group's switches, so that its stray to the shields is
#   the same per unit in every group (the small groups' buses are stubs).
# - Switches: for each column, above it a 2-finger NMOS and PMOS chain of 0.3/0.45 for its top
#   plate (A t B, t the top plate: S1 and S3 share its diffusion), below it the same for its
#   bottom plate (A b B: S4 and S2 share it). One transmission-gate unit a capacitor unit and
#   plate, as in the schematic; the shared diffusion is its ad = 0.057p. Between each NMOS and
#   PMOS row only the plates' Metal2 lines and the buses; gates and A, B leave on the far sides.
# - Phase lines K*P* as Metal3 straps across the switch rows (P1, P2 beside the NMOS rows, P1B,
#   P2B beside the PMOS rows), A and B as Metal3 buses; the rows above and below the array meet
#   on Metal2 connectors at its sides. NMOS bulk: substrate tap strips (AVSS); PMOS: n-wells on
#   VSW with tap strips.

if {![info exists fbr_cell]} {
    set fbr_cell flagic_fbr
    # group (0..3 = K0..K3) of each core unit, left to right
    set fbr_rows {3 3 3 3 2 2 1 0 0 1 2 2 3 3 3 3}
}

# --- small helpers (um) ---
proc f3 {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [f3 $x1]um [f3 $y1]um [f3 $x2]um [f3 $y2]um
    paint $layer
}
# one via cut centred at x y: via1..via4 0.19 um cut (box 0.2), via5 = TopVia1 (0.62), via6 =
# TopVia2 (1.9, its TopMetal1 and TopMetal2 enclosures included). Painted last, over the metal.
set vias {}
proc via {type x y} {
    set h [dict get {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.31 via6 0.95} $type]
    lappend ::vias [list $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}
proc pin {name layer x1 y1 x2 y2 {isport 1}} {
    box values [f3 $x1]um [f3 $y1]um [f3 $x2]um [f3 $y2]um
    label $name c $layer
    if {$isport} { select area label; port make; select clear }
}

set ncore [llength $fbr_rows]
set P 8.2                       ;# unit pitch
set U 6.9                       ;# Metal5 plate
set ncol [expr {$ncore + 2}]
set W [expr {$ncol * $P - 0.6}] ;# array width
# plate rows, bottom to top: dummy, core, dummy
set yrow [list 0.0 9.1 18.2]
set ytop [expr {[lindex $yrow 2] + $U}]
# switch rows, as distances from the array's edge (above: ytop + d, below: -d)
set dpt 1.0                     ;# substrate tap strip
set dn 8.5                      ;# NMOS chain; its straps (k = 0..7) at dn - dk - 0.48 k
set dbus 9.5                    ;# bus tracks j = 0..8 at dbus + dtr j: group g's at j = 2 g + 1,
set dtr 1.2                     ;# the AVSS shields at even j
set dp [expr {$dbus + 8 * $dtr + 1.66}]  ;# PMOS chain; its straps at dp + dk + 0.48 k
set dnt [expr {$dp + 7.5}]      ;# n-well tap strip
set hbus 8.1                    ;# half a bus's length a unit
set dA 1.1                      ;# A bus from its chain: A and B leave their diffusions on short
set dB 2.4                      ;# stubs (not beside the gates' stubs), 1 um apart
set dk 3.3                      ;# first strap from its chain
# connectors: left of the array the NMOS straps (k = 0..7), then AVSS, A, B, 1 um apart or more
# (their coupling would be a capacitor across the FBR); right of it VSW, then the PMOS straps
proc xcl {j} {
    if {[string is integer $j]} { return [expr {-2.2 - 0.48 * $j}] }
    return [dict get {AVSS -6.6 A -7.6 B -9.1} $j]
}
proc xcr {j} { global W; return [expr {$W + 2.2 + 0.48 * $j}] }

# capacitor units: the dummies with the kit's full top-plate contact; the core units with a
# contact of 2.3 x 5.3 um at the side where their TopVia2 lands (ccov, + at the left edge):
# its edge fringes onto the bottom plate, which adds to C (a full contact's 21 um of edge gave
# 0.55 fF a unit, 1.1 % of C)
set ccap [magic::gencell_makecell sg13g2::cap_cmim w 5.7 l 5.7]
set ccapl [magic::gencell_makecell sg13g2::cap_cmim w 5.7 l 5.7 ccov +43.4]
set ccapr [magic::gencell_makecell sg13g2::cap_cmim w 5.7 l 5.7 ccov -43.4]
# chains with their gate contacts on the side of their straps; the diffusion's centre is
# 0.095 um from the cell's origin, away from the contacts (placed below with that offset)
foreach {nm dev tc bc} {nt sg13_hv_nmos 0 1  nb sg13_hv_nmos 1 0  pt sg13_hv_pmos 1 0  pb sg13_hv_pmos 0 1} {
    set chain($nm) [magic::gencell_makecell sg13g2::$dev w 0.3 l 0.45 nf 2 m 1 guard 0 \
                    topc $tc botc $bc viasrc 0 viadrn 0 viagate 0]
}
# Any error stops the script with exit status 1 (Magic itself would exit 0) and leaves no GDS.
if {[catch {

# a fresh cell, not the one an earlier run saved
file delete -force $fbr_cell.mag $fbr_cell.gds
load $fbr_cell
box values 0 0 0 0

# --- capacitor array ---
proc unit {cell gr gc} {
    global P U yrow
    getcell $cell child 0 0 parent [f3 [expr {$gc * $P + $U / 2}]]um \
        [f3 [expr {[lindex $yrow $gr] + $U / 2}]]um
}
proc isdummy {gr gc} {
    global ncol
    return [expr {$gr == 0 || $gr == 2 || $gc == 0 || $gc == $ncol - 1}]
}
for {set gr 0} {$gr < 3} {incr gr} {
    for {set gc 0} {$gc < $ncol} {incr gc} {
        if {[isdummy $gr $gc]} { unit $ccap $gr $gc }
    }
}
# dummy ring: Metal5 tabs and TopMetal1 strips between neighbouring dummies; one TopVia1 on the
# outside of the lower left dummy (1.19 um from its MIM contact) and a stack to the AVSS connector
for {set gr 0} {$gr < 3} {incr gr} {
    for {set gc 0} {$gc < $ncol} {incr gc} {
        if {![isdummy $gr $gc]} continue
        set x0 [expr {$gc * $P}]
        set y0 [lindex $yrow $gr]
        set cx [expr {$x0 + $U / 2}]
        set cy [expr {$y0 + $U / 2}]
        if {$gc + 1 < $ncol && [isdummy $gr [expr {$gc + 1}]]} {
            rect metal5 [expr {$x0 + $U - 0.1}] [expr {$cy - 1}] [expr {$x0 + $P + 0.1}] [expr {$cy + 1}]
            rect metal6 [expr {$x0 + 5.9}] [expr {$cy - 0.82}] [expr {$x0 + $P + 1.0}] [expr {$cy + 0.82}]
        }
        if {$gr < 2 && [isdummy [expr {$gr + 1}] $gc]} {
            set y1 [lindex $yrow [expr {$gr + 1}]]
            rect metal5 [expr {$cx - 1}] [expr {$y0 + $U - 0.1}] [expr {$cx + 1}] [expr {$y1 + 0.1}]
            rect metal6 [expr {$cx - 0.82}] [expr {$y0 + 5.9}] [expr {$cx + 0.82}] [expr {$y1 + 1.0}]
        }
    }
}
rect metal5 [expr {[xcl AVSS] - 0.2}] 2.45 0.1 4.45
rect metal6 -1.45 2.63 1.0 4.27
via via5 -0.7 3.45
rect metal4 [expr {[xcl AVSS] - 0.2}] 3.25 [expr {[xcl AVSS] + 0.2}] 3.65
rect metal3 [expr {[xcl AVSS] - 0.2}] 3.25 [expr {[xcl AVSS] + 0.2}] 3.65
foreach v {via4 via3 via2} { via $v [xcl AVSS] 3.45 }

# --- core columns ---
# Local x (left-handed column, from the plate's left edge); the right half is mirrored,
# x -> 6.9 - x. Chain diffusion k (0..nf) at 3.45 + (k - nf / 2) 0.83.
proc xk {k nf} { return [expr {3.45 + ($k - $nf / 2.0) * 0.83}] }
# bus track of group g above (s = 1) and below (s = -1) the array
proc jbus {s g} { return [expr {2 * $g + 1}] }
proc ytrack {s j} {
    global ytop dbus dtr
    return [expr {$s > 0 ? $ytop + $dbus + $dtr * $j : -$dbus - $dtr * $j}]
}
set yr [lindex $yrow 1]
set ys4 [expr {$ytop + 2.0}]    ;# top plates' TopMetal2 to Metal4 stacks
set yc [expr {$yr + $U / 2}]
set nf 2                        ;# fingers a chain
set xs {}                       ;# x of each plate net's connections, for its bus
set units {}                    ;# units of each group
set lines {}                    ;# x range of each column's TopMetal2 line
for {set c 0} {$c < $ncore} {incr c} {
    set g [lindex $fbr_rows $c]
    set x0 [expr {($c + 1) * $P}]
    set mir [expr {$c >= $ncore / 2}]
    set X [list apply {{x0 mir x} { expr {$mir ? $x0 + 6.9 - $x : $x0 + $x} }} $x0 $mir]
    unit [expr {$mir ? $ccapr : $ccapl}] 1 [expr {$c + 1}]
    dict incr units $g
    lappend lines [lsort -real [list [{*}$X 1.0] [{*}$X 3.0]]]
    set yst [ytrack 1 [jbus 1 $g]]
    set ysb [ytrack -1 [jbus -1 $g]]
    # top plate: TopMetal2 up across the top dummy row -> TopVia2 -> TopMetal1 -> TopVia1 ->
    # Metal5 -> Via4 -> Metal4, 2 um above the array (1.64 um of TopMetal1 space from the dummies'
    # contacts); a Metal4 line up to Via3 on the group's Metal3 bus
    set x [{*}$X 2.0]
    rect metal7 [{*}$X 1.0] [expr {$yc - 0.95}] [{*}$X 3.0] [expr {$ys4 + 0.95}]
    via via6 $x $yc
    rect metal5 [expr {$x - 0.4}] [expr {$ys4 - 0.4}] [expr {$x + 0.4}] [expr {$ys4 + 0.4}]
    rect metal4 [expr {$x - 0.2}] [expr {$ys4 - 0.2}] [expr {$x + 0.2}] [expr {$ys4 + 0.2}]
    rect metal4 [expr {$x - 0.15}] $ys4 [expr {$x + 0.15}] [expr {$yst + 0.15}]
    foreach v {via6 via5 via4} { via $v $x $ys4 }
    via via3 $x $yst
    dict lappend xs T$g $x
    # bottom plates: a Metal5 tab down from the unit, Via4 0.6 um below its edge, Metal4 down to
    # the group's bus
    set x [{*}$X 6.1]
    rect metal5 [expr {$x - 0.4}] [expr {$yr - 0.9}] [expr {$x + 0.4}] [expr {$yr + 0.05}]
    rect metal4 [expr {$x - 0.15}] [expr {$yr - 0.45}] [expr {$x + 0.15}] [expr {$ysb - 0.15}]
    via via4 $x [expr {$yr - 0.6}]
    via via3 $x $ysb
    dict lappend xs B$g $x
    # switch chains: s = 1 above the array (top plates), -1 below (bottom plates)
    set cx [expr {$x0 + 3.45}]
    foreach s {1 -1} side {T B} nm {nt nb} pm {pt pb} {
        set yn [expr {$s > 0 ? $ytop + $dn : -$dn}]
        set yp [expr {$s > 0 ? $ytop + $dp : -$dp}]
        getcell $chain($nm) child 0 0 parent [f3 $cx]um [f3 [expr {$yn - 0.095 * $s}]]um
        getcell $chain($pm) child 0 0 parent [f3 $cx]um [f3 [expr {$yp + 0.095 * $s}]]um
        set diff [list A $side$g B]
        if {$mir} { set diff [lreverse $diff] }
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + [xk $k $nf]}]
            set d [lindex $diff $k]
            foreach y [list $yn $yp] {
                rect metal1 [expr {$x - 0.3}] [expr {$y - 0.11}] [expr {$x + 0.3}] [expr {$y + 0.11}]
                via via1 $x $y
            }
            if {$d eq "A" || $d eq "B"} {
                # A, B: Metal2 from each chain away from the plates to its bus
                set dd [expr {$d eq "A" ? $dA : $dB}]
                rect metal2 [expr {$x - 0.1}] [expr {$yn + 0.145 * $s}] [expr {$x + 0.1}] [expr {$yn - ($dd + 0.145) * $s}]
                rect metal2 [expr {$x - 0.1}] [expr {$yp - 0.145 * $s}] [expr {$x + 0.1}] [expr {$yp + ($dd + 0.145) * $s}]
                via via2 $x [expr {$yn - $dd * $s}]
                via via2 $x [expr {$yp + $dd * $s}]
            } else {
                # plate: one Metal2 line from the NMOS to the PMOS diffusion, Via2 to its bus
                rect metal2 [expr {$x - 0.1}] [expr {$yn - 0.145 * $s}] [expr {$x + 0.1}] [expr {$yp + 0.145 * $s}]
                via via2 $x [ytrack $s [jbus $s $g]]
                dict lappend xs $d $x
            }
        }
        # gates: finger f between diffusions f and f + 1; S1 (top plate to A) and S2 (bottom
        # plate to B) close in phase 1, S3 and S4 in phase 2; strap k = 2 g + phase - 1
        for {set f 0} {$f < $nf} {incr f} {
            set x [expr {$x0 + 3.45 + ($f - ($nf - 1) / 2.0) * 0.83}]
            set a [lindex $diff $f]; set b [lindex $diff [expr {$f + 1}]]
            if {$a eq "A" || $a eq "B"} { set o $a; set pl $b } else { set o $b; set pl $a }
            set ph [expr {([string index $pl 0] eq "T") == ($o eq "A") ? 1 : 2}]
            set k [expr {2 * $g + $ph - 1}]
            foreach y0 [list $yn $yp] sg [list [expr {-$s}] $s] {
                # contact pad (widened to the Metal1 area rule), Via1, Metal2 to strap k
                rect metal1 [expr {$x - 0.205}] [expr {$y0 + 0.29 * $sg}] [expr {$x + 0.205}] [expr {$y0 + 0.53 * $sg}]
                set ys [expr {$y0 + ($dk + 0.48 * $k) * $sg}]
                rect metal2 [expr {$x - 0.1}] [expr {$y0 + 0.265 * $sg}] [expr {$x + 0.1}] [expr {$ys + 0.145 * $sg}]
                via via1 $x [expr {$y0 + 0.41 * $sg}]
                via via2 $x $ys
            }
        }
    }
}

# --- AVSS fences between the columns ---
# Metal5 in the 1.3 um between neighbouring plates, from the bottom dummy row to the top one
# (over the ring's Metal5 tabs); TopMetal2 2 um from each column's line, from the bottom dummy
# row to above the lines' ends, with a TopVia2 onto the ring's TopMetal1 strip below
for {set gc 0} {$gc < $ncol - 1} {incr gc} {
    rect metal5 [expr {$gc * $P + $U + 0.45}] 0 [expr {($gc + 1) * $P - 0.45}] $ytop
}
set yf [expr {$ys4 + 2.0}]
set edges [list [expr {[lindex $lines 0 0] - 4.2}]]
foreach l $lines { lappend edges [lindex $l 0] [lindex $l 1] }
lappend edges [expr {[lindex $lines end 1] + 6.2}]
foreach {r l} $edges {
    set x1 [expr {$r + 2.0}]
    set x2 [expr {$l - 2.0}]
    if {$r == [lindex $edges 0]} { set x1 $r }
    rect metal7 $x1 0 $x2 $yf
    via via6 [expr {$x1 + 1.1}] [expr {$U / 2}]
}

# --- straps, buses, taps, wells, connectors ---
set ymin [expr {-$dnt - 0.2}]
set ymax [expr {$ytop + $dnt + 0.2}]
foreach s {1 -1} {
    set yn [expr {$s > 0 ? $ytop + $dn : -$dn}]
    set yp [expr {$s > 0 ? $ytop + $dp : -$dp}]
    for {set g 0} {$g < 4} {incr g} {
        foreach ph {1 2} {
            set k [expr {2 * $g + $ph - 1}]
            set y [expr {$yn - ($dk + 0.48 * $k) * $s}]
            rect metal3 [expr {[xcl $k] - 0.15}] [expr {$y - 0.12}] [expr {$W - 1.0}] [expr {$y + 0.12}]
            via via2 [xcl $k] $y
            set ystrap(K${g}P$ph) $y
            set y [expr {$yp + ($dk + 0.48 * $k) * $s}]
            rect metal3 1.0 [expr {$y - 0.12}] [expr {[xcr [expr {1 + $k}]] + 0.15}] [expr {$y + 0.12}]
            via via2 [xcr [expr {1 + $k}]] $y
            set ystrap(K${g}P${ph}B) $y
        }
    }
    foreach nm {A B} dd [list $dA $dB] j {A B} {
        foreach y [list [expr {$yn - $dd * $s}] [expr {$yp + $dd * $s}]] {
            rect metal3 [expr {[xcl $j] - 0.15}] [expr {$y - 0.15}] [expr {$W - 1.0}] [expr {$y + 0.15}]
            via via2 [xcl $j] $y
        }
        set ybus($nm) [expr {$yn - $dd * $s}]
    }
    set y [expr {$s > 0 ? $ytop + $dpt : -$dpt}]
    rect hvpsd 0.6 [expr {$y - 0.2}] [expr {$W - 0.6}] [expr {$y + 0.2}]
    rect hvpsc 0.7 [expr {$y - 0.08}] [expr {$W - 0.7}] [expr {$y + 0.08}]
    rect metal1 [expr {[xcl AVSS] - 0.15}] [expr {$y - 0.13}] [expr {$W - 0.6}] [expr {$y + 0.13}]
    via via1 [xcl AVSS] $y
    set ypt $y
    set y [expr {$s > 0 ? $ytop + $dnt : -$dnt}]
    rect nwell 0.8 [expr {$yp - 1.0 * $s}] [expr {$W - 0.8}] [expr {$y + 0.9 * $s}]
    rect hvnsd 1.6 [expr {$y - 0.2}] [expr {$W - 1.6}] [expr {$y + 0.2}]
    rect hvnsc 1.7 [expr {$y - 0.08}] [expr {$W - 1.7}] [expr {$y + 0.08}]
    rect metal1 1.6 [expr {$y - 0.13}] [expr {[xcr 0] + 0.15}] [expr {$y + 0.13}]
    via via1 [xcr 0] $y
    set ynt $y
}
foreach j {0 1 2 3 4 5 6 7 AVSS A B} { rect metal2 [expr {[xcl $j] - 0.1}] $ymin [expr {[xcl $j] + 0.1}] $ymax }
for {set j 0} {$j < 9} {incr j} { rect metal2 [expr {[xcr $j] - 0.1}] $ymin [expr {[xcr $j] + 0.1}] $ymax }
# plate buses: group g's on track 2 g + 1, hbus a unit each way from its switches' centre; the
# AVSS shields on the even tracks, from the AVSS connector to the longest bus's end
set xend 0
dict for {d x} $xs {
    set g [string index $d 1]
    set s [expr {[string index $d 0] eq "T" ? 1 : -1}]
    set y [ytrack $s [jbus $s $g]]
    set xm [expr {([tcl::mathfunc::min {*}$x] + [tcl::mathfunc::max {*}$x]) / 2}]
    set h [expr {$hbus * [dict get $units $g]}]
    if {[tcl::mathfunc::min {*}$x] - 0.3 < $xm - $h || [tcl::mathfunc::max {*}$x] + 0.3 > $xm + $h} {
        error "bus $d is shorter than its switches' span ($x)"
    }
    rect metal3 [expr {$xm - $h}] [expr {$y - 0.12}] [expr {$xm + $h}] [expr {$y + 0.12}]
    set ypl($d) [list [expr {[tcl::mathfunc::max {*}$x] + 0.1}] $y]
    set xend [expr {max($xend, $xm + $h)}]
}
foreach s {1 -1} {
    for {set j 0} {$j < 9} {incr j 2} {
        set y [ytrack $s $j]
        rect metal3 [expr {[xcl AVSS] - 0.15}] [expr {$y - 0.12}] [expr {$xend + 0.5}] [expr {$y + 0.12}]
        via via2 [xcl AVSS] $y
    }
}
foreach v $vias { rect {*}$v }

# --- ports, in the order of the .subckt line (on the bottom side's rows); plate nets named ---
set xa -1.5
pin A metal3 $xa [expr {$ybus(A) - 0.15}] [expr {$xa + 0.3}] [expr {$ybus(A) + 0.15}]
pin B metal3 $xa [expr {$ybus(B) - 0.15}] [expr {$xa + 0.3}] [expr {$ybus(B) + 0.15}]
for {set g 0} {$g < 4} {incr g} {
    foreach ph {P1 P1B P2 P2B} {
        set y $ystrap(K$g$ph)
        set x [expr {[string index $ph end] eq "B" ? 1.0 : $xa}]
        pin K$g$ph metal3 $x [expr {$y - 0.12}] [expr {$x + 0.3}] [expr {$y + 0.12}]
    }
}
pin VSW metal1 1.6 [expr {$ynt - 0.13}] 2.0 [expr {$ynt + 0.13}]
pin AVSS metal1 0.6 [expr {$ypt - 0.13}] 1.0 [expr {$ypt + 0.13}]
foreach d [dict keys $xs] {
    lassign $ypl($d) x y
    pin $d metal3 [expr {$x - 0.1}] [expr {$y - 0.12}] [expr {$x + 0.1}] [expr {$y + 0.12}] 0
}

select top cell
puts "$fbr_cell bbox (um): [box values]"
writeall force $fbr_cell $ccap $ccapl $ccapr {*}[lmap n {nt nb pt pb} {set chain($n)}]
gds write $fbr_cell

} err]} {
    puts stderr "[file tail [info script]]: $err\n$::errorInfo"
    file delete -force $fbr_cell.gds
    exit 1
}
quit -noprompt
