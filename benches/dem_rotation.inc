* ONE DEM ROTATION AT THE CORNER TEMPERATURE
.csparam supply_level={vsupply}
.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
* The gate sources are altered where dem_state would set them, because alterparam needs a reset, and a
* reset reloads the models for every state.
let high = supply_level
foreach s 0 1 2 3 4 5 6 7 8 9 10 11
  foreach u 0 1 2 3 4 5
    let to_b = ($s lt 6)*($s eq $u) + ($s ge 6)*($s ne ($u + 6))
    let level_a = high*(1 - to_b)
    let level_b = high*to_b
    alter vga$u dc = $&level_a
    alter vgb$u dc = $&level_b
  end
  op
  let vea = v(ea)
  let veb = v(eb)
  echo "state 0 $s $&vea $&veb"
end
.endc
