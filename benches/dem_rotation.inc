* ONE DEM ROTATION AT THE CORNER TEMPERATURE
* The DEM gates follow frontend.inc's table for dem_state but are set with alter, because alterparam
* needs a reset that reloads the circuit, which took longer than the operating point.
.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
let supply = @vdd[dc]
foreach s 0 1 2 3 4 5 6 7 8 9 10 11
  foreach k 0 1 2 3 4 5
    if $s lt 6
      let on_a = $k eq $s
    else
      let on_a = $k ne $s - 6
    end
    let gate_a = supply*(1 - on_a)
    let gate_b = supply*on_a
    alter vga$k dc = $&gate_a
    alter vgb$k dc = $&gate_b
  end
  op
  let vea = v(ea)
  let veb = v(eb)
  echo "state 0 $s $&vea $&veb"
end
.endc
