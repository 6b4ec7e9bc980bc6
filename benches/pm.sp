flagic pm: each op-amp's loop phase margin in the GIC, clock held in either phase
* Tian's probe at each op-amp output (benches/held.inc), the clock held high (phase 1) and low
* (phase 2), every mode, F in {0, 7} x Q code in {0, 31} (design review R3: the smallest arrays
* are the worst case; the specification's largest array is among them). For each case and loop:
* Tv = -v(driver)/v(load) with the voltage probe, Ti = i_driver/i_load with the current probe,
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, Tian's form). The bench-only
* resistors are 10 MOhm a unit u (runit = 5 MOhm for C_Ru = 2u), 15 times the held FBRs'
* impedance at the loops' crossover (5 MHz); the plan's 1 GOhm a unit let the switches' nA of
* leakage move V1 by 112 mV (doc/design-notes.md). Prints pm_min_deg (the worst of 64 loops),
* ugf_min_hz, and
* dc_max_mv, the largest |V1 - VCM| or |V2 - VCM| of the DC points (design review R2: beyond
* 50 mV the probe would measure a shifted stage). A loop whose crossover is not found counts as a
* margin of 0 (a failed measure keeps its old value in ngspice, so each is reset first).
.param runit=5meg
.include cells/flagic.spice
.include benches/fixture.inc
.include benches/held.inc
.control
let pm_min = 360
let ugf_min = 1e12
let dc_max = 0
let cases = 0
let unmeasured = 0
foreach md 0 1 2 3
  foreach fc 0 7
    foreach qc 0 31
      foreach ck 0 1
        alterparam mode = $md
        alterparam fcode = $fc
        alterparam qcode = $qc
        alterparam clkhold = $ck
        reset
        op
        let d1 = 1000*abs(v(v1) - v(vcm))
        let d2 = 1000*abs(v(vout) - v(vcm))
        echo "dc point mode $md F $fc Q $qc clk $ck: V1 $&d1 mV, V2 $&d2 mV off VCM"
        if d1 gt dc_max
          let dc_max = d1
        end
        if d2 gt dc_max
          let dc_max = d2
        end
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
            let unmeasured = unmeasured + 1
          end
          echo "case mode $md F $fc Q $qc clk $ck loop A$lp: ugf $&ugf Hz, pm $&pmx deg"
          if pmx lt pm_min
            let pm_min = pmx
          end
          if ugf lt ugf_min
            let ugf_min = ugf
          end
          let cases = cases + 1
        end
        destroy all
      end
    end
  end
end
echo "pm_min_deg = $&pm_min"
echo "ugf_min_hz = $&ugf_min"
echo "dc_max_mv = $&dc_max"
echo "pm_loops = $&cases"
echo "pm_unmeasured = $&unmeasured"
.endc
.end
