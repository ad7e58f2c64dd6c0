* ONE DEM ROTATION AT THE CORNER TEMPERATURE
.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
foreach s 0 1 2 3 4 5 6 7 8 9 10 11
  alterparam dem_state = $s
  reset
  op
  let vea = v(ea)
  let veb = v(eb)
  echo "state 0 $s $&vea $&veb"
end
.endc
