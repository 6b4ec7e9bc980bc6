flagic pm: each op-amp's loop phase margin in the GIC, clock held in either phase
* The deck of the pm command bench (benches/pm.py), which adds the corner, the cells and the DC
* start's nodesets (pm_start.inc) before its control.
* Tian's probe at each op-amp output (benches/held.inc), the clock held high (phase 1) and low
* (phase 2), every mode, the smallest arrays (F = 0, Q code 0) and the largest (F = 7, Q code 31):
* 32 loops, as the phase_margin row names them (design review R3: the smallest arrays are the worst
* case). With the mixed arrays too (64 loops, tt and fast), the least margin of every mode was
* loop A2's at F = 0, Q code 0; a mixed case read at most 0.25 deg under its own loop's smallest-
* array case (doc/design-notes.md, "Phase margin at fast").
* For each case and loop:
* Tv = -v(driver)/v(load) with the voltage probe, Ti = i_driver/i_load with the current probe,
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, Tian's form). The bench-only
* resistors are 10 MOhm a unit u (runit = 5 MOhm for C_Ru = 2u), 15 times the held FBRs'
* impedance at the loops' crossover (5 MHz); the plan's 1 GOhm a unit let the switches' nA of
* leakage move V1 by 112 mV (doc/design-notes.md). Prints, a line each, every case's DC point
* (|V1 - VCM| and |V2 - VCM|; design review R2: beyond 50 mV the probe would measure a shifted
* stage) and each loop's crossover and margin, and writes each case's DC point (pm_op_*.raw);
* benches/pm.py takes the worst. A loop whose crossover is not found reads a margin of 0 (a failed
* measure keeps its old value in ngspice, so each is reset first).
.param runit=5meg
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/held.inc
* Every FBR plate to VCM through 10 MOhm (bench only): the plates of the bit groups that are off
* float in a held clock, and at fast (85 C) their switches' leakage left every F = 0 case without
* a direct .op (the fallback transient op stopped up to 322 mV off VCM). With these, the same case
* converged directly within 0.8 mV and read the same margins (doc/design-notes.md). Against the
* held FBRs' impedance at the loops' crossover (about 30 kOhm) they are open.
.subckt pm_plates t0 b0 t1 b1 t2 b2 t3 b3 vcm
R0 t0 vcm 10meg
R1 b0 vcm 10meg
R2 t1 vcm 10meg
R3 b1 vcm 10meg
R4 t2 vcm 10meg
R5 b2 vcm 10meg
R6 t3 vcm 10meg
R7 b3 vcm 10meg
.ends pm_plates
XRP1 xdut.xfbr1.t0 xdut.xfbr1.b0 xdut.xfbr1.t1 xdut.xfbr1.b1 xdut.xfbr1.t2
+ xdut.xfbr1.b2 xdut.xfbr1.t3 xdut.xfbr1.b3 vcm pm_plates
XRP2 xdut.xfbr2.t0 xdut.xfbr2.b0 xdut.xfbr2.t1 xdut.xfbr2.b1 xdut.xfbr2.t2
+ xdut.xfbr2.b2 xdut.xfbr2.t3 xdut.xfbr2.b3 vcm pm_plates
XRP3 xdut.xfbr3.t0 xdut.xfbr3.b0 xdut.xfbr3.t1 xdut.xfbr3.b1 xdut.xfbr3.t2
+ xdut.xfbr3.b2 xdut.xfbr3.t3 xdut.xfbr3.b3 vcm pm_plates
XRP4 xdut.xfbr4.t0 xdut.xfbr4.b0 xdut.xfbr4.t1 xdut.xfbr4.b1 xdut.xfbr4.t2
+ xdut.xfbr4.b2 xdut.xfbr4.t3 xdut.xfbr4.b3 vcm pm_plates
XRP5 xdut.xfbr5.t0 xdut.xfbr5.b0 xdut.xfbr5.t1 xdut.xfbr5.b1 xdut.xfbr5.t2
+ xdut.xfbr5.b2 xdut.xfbr5.t3 xdut.xfbr5.b3 vcm pm_plates
.control
foreach md 0 1 2 3
  foreach fc 0 7
    if $fc = 0
      set qc = 0
    else
      set qc = 31
    end
    foreach ck 0 1
        alterparam mode = $md
        alterparam fcode = $fc
        alterparam qcode = $qc
        alterparam clkhold = $ck
        reset
        op
        set opfile = "pm_op_m{$md}f{$fc}c{$ck}.raw"
        write $opfile
        let d1 = 1000*abs(v(v1) - v(vcm))
        let d2 = 1000*abs(v(vout) - v(vcm))
        echo "dc point mode $md F $fc Q $qc clk $ck: V1 $&d1 mV, V2 $&d2 mV off VCM"
        * a DC point more than 5 mV off VCM fell back to a transient op: its loops read 0 here,
        * and benches/pm.py (RETRY_MV) runs the case again from a neighbour's DC point
        let dmax = d1
        if d2 gt d1
          let dmax = d2
        end
        if dmax gt 5
          echo "case mode $md F $fc Q $qc clk $ck loop A1: ugf 0 Hz, pm 0 deg"
          echo "case mode $md F $fc Q $qc clk $ck loop A2: ugf 0 Hz, pm 0 deg"
        else
        foreach lp 1 2
          if $lp = 1
            alter vt1 acmag = 1
            ac dec 10 100k 100meg
            let tv = -v(o1)/v(v1)
            set vplot = $curplot
            alter vt1 acmag = 0
            alter it1 acmag = 1
            ac dec 10 100k 100meg
            let ti = -i(vt1)/(1 + i(vt1))
            let tv = {$vplot}.tv
            alter it1 acmag = 0
          else
            alter vt2 acmag = 1
            ac dec 10 100k 100meg
            let tv = -v(o2)/v(vout)
            set vplot = $curplot
            alter vt2 acmag = 0
            alter it2 acmag = 1
            ac dec 10 100k 100meg
            let ti = -i(vt2)/(1 + i(vt2))
            let tv = {$vplot}.tv
            alter it2 acmag = 0
          end
          let tl = (tv*ti - 1)/(tv + ti + 2)
          let tdb = db(tl)
          let tph = 180/pi*cph(tl)
          let ugf = 0
          let phu = 0
          meas ac ugf when tdb=0 fall=1 > /dev/null
          meas ac phu find tph at=ugf > /dev/null
          let pmx = 180 + phu
          if ugf = 0
            let pmx = 0
          end
          echo "case mode $md F $fc Q $qc clk $ck loop A$lp: ugf $&ugf Hz, pm $&pmx deg"
        end
        end
        destroy all
    end
  end
end
.endc
.end
