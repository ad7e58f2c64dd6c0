front-end reading at both ends of the supply range
.include benches/frontend.inc
.include benches/frontend_start.inc

.control
* ngspice's fallback transient op lasts 10 us unless set, which stops inside the bias start-up (25 to 60 us).
optran 1 1 1 100n 200u 0
foreach supply 1.62 1.98
  foreach s 0 1 2 3 4 5 6 7 8 9 10 11
    alterparam vsupply = $supply
    alterparam dem_state = $s
    reset
    op
    let vea = v(ea)
    let veb = v(eb)
    echo "state $supply $s $&vea $&veb"
  end
end
.endc
.end
