one 1024-cycle conversion of the whole circuit at the typical trim code
.include benches/ilotrim_tb.inc
.include benches/typical_code.inc

.control
save v(RESET) v(xdut.EA) v(xdut.EB) v(xdut.BASE) v(DONE) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(TRIM4) v(TRIM5) v(COUNT0) v(COUNT1) v(COUNT2) v(COUNT3) v(COUNT4) v(COUNT5) v(COUNT6) v(COUNT7) v(COUNT8) v(COUNT9) v(COUNT10) v(COUNT11) v(COUNT12) v(COUNT13) v(COUNT14) v(COUNT15) v(COUNT16) v(COUNT17)
tran 50n 1040u
wrdata frontend.data v(RESET) v(xdut.EA) v(xdut.EB) v(xdut.BASE)
meas tran done find v(DONE) at = 1039u
meas tran count0 find v(COUNT0) at = 1039u
meas tran count1 find v(COUNT1) at = 1039u
meas tran count2 find v(COUNT2) at = 1039u
meas tran count3 find v(COUNT3) at = 1039u
meas tran count4 find v(COUNT4) at = 1039u
meas tran count5 find v(COUNT5) at = 1039u
meas tran count6 find v(COUNT6) at = 1039u
meas tran count7 find v(COUNT7) at = 1039u
meas tran count8 find v(COUNT8) at = 1039u
meas tran count9 find v(COUNT9) at = 1039u
meas tran count10 find v(COUNT10) at = 1039u
meas tran count11 find v(COUNT11) at = 1039u
meas tran count12 find v(COUNT12) at = 1039u
meas tran count13 find v(COUNT13) at = 1039u
meas tran count14 find v(COUNT14) at = 1039u
meas tran count15 find v(COUNT15) at = 1039u
meas tran count16 find v(COUNT16) at = 1039u
meas tran count17 find v(COUNT17) at = 1039u
meas tran trim0 find v(TRIM0) at = 1039u
meas tran trim1 find v(TRIM1) at = 1039u
meas tran trim2 find v(TRIM2) at = 1039u
meas tran trim3 find v(TRIM3) at = 1039u
meas tran trim4 find v(TRIM4) at = 1039u
meas tran trim5 find v(TRIM5) at = 1039u
let count = (count0 gt 0.9) * 1 + (count1 gt 0.9) * 2 + (count2 gt 0.9) * 4 + (count3 gt 0.9) * 8 + (count4 gt 0.9) * 16 + (count5 gt 0.9) * 32 + (count6 gt 0.9) * 64 + (count7 gt 0.9) * 128 + (count8 gt 0.9) * 256 + (count9 gt 0.9) * 512 + (count10 gt 0.9) * 1024 + (count11 gt 0.9) * 2048 + (count12 gt 0.9) * 4096 + (count13 gt 0.9) * 8192 + (count14 gt 0.9) * 16384 + (count15 gt 0.9) * 32768 + (count16 gt 0.9) * 65536 + (count17 gt 0.9) * 131072
let done = done gt 0.9
let code = (trim0 gt 0.9) * 1 + (trim1 gt 0.9) * 2 + (trim2 gt 0.9) * 4 + (trim3 gt 0.9) * 8 + (trim4 gt 0.9) * 16 + (trim5 gt 0.9) * 32
echo "count = $&count"
echo "code = $&code"
echo "done = $&done"
echo "cycles = 1024"
.endc
.end
