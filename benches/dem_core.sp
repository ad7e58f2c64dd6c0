delta-VBE over one DEM rotation on the drawn core, the rest of the front end as schematics
.include cir/bias.sp
.include cir/sampler.sp
.include cir/ota.sp
.include benches/frontend.inc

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
.end
