core emitter voltages over the DEM rotation from 0 to 110 C
.include benches/frontend.inc

* LEAKAGE PROBE
* With every unit on PNP B, PNP A carries only the leakage into EA. Forcing EA to 0.5 V once gives the
* PNP's saturation current, so the free EA voltage converts to a current.
.param force = 0
vforce FORCE 0 0.5
rforce EA FORCE {force > 0 ? 1 : 1e15}

.csparam supply_level={vsupply}

.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
* The gate sources are altered where dem_state would set them, because alterparam needs a reset, and a
* reset reloads the models for every point.
let high = supply_level
foreach t 0 10 27 40 55 67 80 95 110
  foreach s 0 1 2 3 4 5 6 7 8 9 10 11
    foreach u 0 1 2 3 4 5
      let to_b = ($s lt 6)*($s eq $u) + ($s ge 6)*($s ne ($u + 6))
      let level_a = high*(1 - to_b)
      let level_b = high*to_b
      alter vga$u dc = $&level_a
      alter vgb$u dc = $&level_b
    end
    option temp = $t
    op
    let vea = v(ea)
    let veb = v(eb)
    echo "state $t $s $&vea $&veb"

    * headroom of every unit, cascode and switch, with one unit alone on either PNP
    if $s eq 0 or $s eq 6
      echo "headroom $t $s"
      show m : id vds vdsat
    end
  end
end
alterparam dem_state = 12
reset
op
let free = v(ea)
echo "leak_free_v = $&free"
alterparam force = 1
reset
op
let forced = -i(vforce)
echo "leak_forced_a = $&forced"
.endc
.end
