# ============================================================================================
# layout/procs.tcl: small drawing helpers shared by the drawn cells' scripts
# ============================================================================================
# Sourced by layout/flagic_opamp.tcl and layout/flagic_bias.tcl: rounding to the grid, boxes,
# via regions, a generated device's strips and gates, tracks, risers and port labels.

# Round to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# A via region of one level centred at (x, y), half sizes hw, hh (Magic cuts it into 0.19 um
# squares; the metals around it are drawn by the caller).
proc via {type x y hw hh} {
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Finger geometry of a generated MOS (one row, nf even, centre cx cy): strip j (0..nf) is the
# diffusion strip left of finger j; finger pitch l + 0.38 um (shared diffusion 0.38 um).
proc strip_x {d j} {
    dict with d { return [expr {$cx + ($j - $nf / 2.0) * ($l + 0.38)}] }
}

proc gate_x {d k} {
    dict with d { return [expr {$cx + ($k - ($nf - 1) / 2.0) * ($l + 0.38)}] }
}

# A Metal2 track at height y (half height hh) over strips j0..j1, with a Via1 on every strip of
# the list js.
proc track {d y hh j0 j1 js} {
    set x0 [expr {[strip_x $d $j0] - 0.3}]
    set x1 [expr {[strip_x $d $j1] + 0.3}]
    rect metal2 $x0 [expr {$y - $hh}] $x1 [expr {$y + $hh}]
    foreach j $js {
        via via1 [strip_x $d $j] $y 0.10 [expr {$hh - 0.1}]
    }
}

# Tie finger k's top gate pad to the guard ring in Metal1 (a dummy's gate on the ring's net).
proc tie_gate {d k} {
    dict with d {
        set x [gate_x $d $k]
        set hp [expr {$l / 2.0 - 0.06}]
        rect metal1 [expr {$x - $hp}] [expr {$cy + $w / 2.0 + 0.3}] [expr {$x + $hp}] \
            [expr {$cy + $w / 2.0 + 0.55}]
    }
}

# Gate pads: Metal2 on each finger's Via1 at w/2 + 0.075 .. w/2 + 0.365 (above or below the
# diffusion), half width l/2 - 0.11.
proc pad_y {d side} {
    dict with d {
        if {$side eq "top"} {
            return [list [expr {$cy + $w / 2.0 + 0.075}] [expr {$cy + $w / 2.0 + 0.365}]]
        }
        return [list [expr {$cy - $w / 2.0 - 0.365}] [expr {$cy - $w / 2.0 - 0.075}]]
    }
}

# Metal2 bar over the gate pads of fingers k0..k1 (all on one net).
proc gate_bar {d side k0 k1} {
    dict with d {
        set hp [expr {$l / 2.0 - 0.11}]
        lassign [pad_y $d $side] y0 y1
        rect metal2 [expr {[gate_x $d $k0] - $hp}] $y0 [expr {[gate_x $d $k1] + $hp}] $y1
    }
}

# A Metal3 line from (x, y0) to (x, y1) (half width 0.25), with a Via2 at each height in ys
# (on Metal2 tracks).
proc riser {x y0 y1 ys} {
    rect metal3 [expr {$x - 0.25}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.25}] \
        [expr {max($y0, $y1) + 0.2}]
    foreach y $ys { via via2 $x $y 0.15 0.10 }
}

# A point label naming an inner net (no port): the extracted netlist keeps the schematic's name.
proc net_label {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make
}
