* ONE DEM ROTATION AT THE CORNER TEMPERATURE
.control
foreach s 0 1 2 3 4 5 6 7 8 9 10 11
  alterparam dem_state = $s
  reset
  op
  let vea = v(ea)
  let veb = v(eb)
  echo "state 0 $s $&vea $&veb"
end
.endc
