drc off
units microns
snap internal
load ota

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc ring {layers x0 y0 x1 y1 width} {
    foreach layer $layers {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $width}]
        rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $width}] $y1
        rect $layer [expr {$x1 - $width}] $y0 $x1 $y1
    }
}

proc guard {kind x0 y0 x1 y1} {
    ring [list ${kind}diff locali metal1] $x0 $y0 $x1 $y1 0.6
    ring [list ${kind}diffcont viali] [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] 0.36
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hwire {layer x0 x1 y} {
    rect $layer [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.16}]
}

proc trunk {x y0 y1} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

# DEVICES
# The generator centres the fingers on its origin, with the diffusion strips 0.29 um plus the length apart,
# and the gate contacts above the channel (top) or below it (bottom). The box sets the lower left corner of
# the diffusion (nfet) or of its own well (pfet). Each device keeps its strip and contact positions.
proc device {name type w l nf cx cy {side top}} {
    global geometry
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf * $pitch / 2.0}]
    if {[string match n* $type]} {
        set margin 0.145
        set below [expr {$w / 2.0 + 0.285}]
        set offset 0.155
        set gap 0.005
    } else {
        set margin 0.325
        set below [expr {$side eq "top" ? $w / 2.0 + 0.49 : $w / 2.0 + 0.32}]
        set offset 0.18
        set gap 0.025
    }
    box values [expr {$cx - $half - $margin}]um [expr {$cy - $below}]um [expr {$cx - $half - $margin}]um [expr {$cy - $below}]um
    if {$side eq "top"} {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
        set d0 [expr {$cy - $w / 2.0 - $offset}]
        set d1 [expr {$cy + $w / 2.0 - $offset}]
        set p0 [expr {$cy + $w / 2.0 + $gap}]
        set p1 [expr {$p0 + 0.23}]
    } else {
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 0 botc 1
        set d0 [expr {$cy - $w / 2.0 + $offset}]
        set d1 [expr {$cy + $w / 2.0 + $offset}]
        set p1 [expr {$cy - $w / 2.0 - $gap}]
        set p0 [expr {$p1 - 0.23}]
    }
    select clear
    set geometry($name) [list [expr {$cx - $half}] $pitch $l $d0 $d1 $p0 $p1]
}

proc stripe {name k} {
    global geometry
    lassign $geometry($name) left pitch
    return [expr {$left + $k * $pitch}]
}

proc gate {name j} {
    global geometry
    lassign $geometry($name) left pitch
    return [expr {$left + ($j + 0.5) * $pitch}]
}

proc diff {name} {
    global geometry
    return [lrange $geometry($name) 3 4]
}

proc pads {name} {
    global geometry
    return [lrange $geometry($name) 5 6]
}

# gate strip over the contacts of fingers first to last, 0.4 um wide
proc strip {name first last} {
    global geometry
    lassign $geometry($name) left pitch l d0 d1 p0 p1
    set x0 [expr {[gate $name $first] - $l / 2.0 + 0.02}]
    set x1 [expr {[gate $name $last] + $l / 2.0 - 0.02}]
    if {$p0 > $d1} {
        rect metal1 $x0 $p0 $x1 [expr {$p0 + 0.4}]
        return [expr {$p0 + 0.2}]
    }
    rect metal1 $x0 [expr {$p1 - 0.4}] $x1 $p1
    return [expr {$p1 - 0.2}]
}

# diffusion strip k carried to the rail at y
proc drop {name k y} {
    lassign [diff $name] d0 d1
    set x [stripe $name $k]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $d0)}] [expr {$x + 0.115}] [expr {max($y, $d1)}]
}

# diode: strip k joined to the gate strip
proc diode {name k} {
    lassign [diff $name] d0 d1
    lassign [pads $name] p0 p1
    set x [stripe $name $k]
    set inner [expr {[gate $name [expr {$k > 0 ? $k - 1 : 0}]]}]
    rect metal1 [expr {$x - 0.115}] $d1 [expr {$x + 0.115}] [expr {$p0 + 0.4}]
    rect metal1 [expr {min($x, $inner)}] $p0 [expr {max($x, $inner)}] [expr {$p0 + 0.4}]
}

# single-finger dummy, every terminal on the rail at y
proc dummy {name type w l cx cy y {side top}} {
    device $name $type $w $l 1 $cx $cy $side
    lassign [diff $name] d0 d1
    lassign [pads $name] p0 p1
    rect metal1 [expr {[stripe $name 0] - 0.115}] [expr {min($y, $p0)}] [expr {[stripe $name 1] + 0.115}] [expr {max($y, $p1)}]
}

# FLOORPLAN
# From the bottom: the two sink rows with their gates facing, the n cascodes, the input pair in its own well,
# then the tail row, the p cascodes and the mirror in the VDD well.
set cx 33.0
set right 66.0
set ya 3.0
set yb [expr {$ya + 2.9}]
set yn [expr {$yb + 4.1}]
set yp [expr {$yn + 12.6}]
set yt [expr {$yp + 13.8}]
set yc [expr {$yt + 4.8}]
set ym [expr {$yc + 6.8}]

set fold1_x [expr {$cx - 2.2}]
set fold2_x [expr {$cx + 2.2}]
set mirror_x [expr {$cx - 4.6}]
set out_x [expr {$cx + 4.6}]
set top1_x [expr {$cx - 3.4}]
set top2_x [expr {$cx + 3.4}]
set pbias_x [expr {$cx - 26.3}]
set pcasc_x [expr {$cx + 26.3}]
set ncasc_x [expr {$cx + 23.9}]

# FOLDING SINKS
# Two rows of twelve fingers on NBIAS. Shared strips carry two fingers and the end strips one, which
# gives the two bias legs and the odd eleventh sink of each side.
set rail_a [expr {$ya - 1.545}]
set rail_b [expr {$yb + 1.545}]
device sinka nfet_01v8 2 4 12 $cx $ya top
device sinkb nfet_01v8 2 4 12 $cx $yb bottom
foreach side {-1 1} {
    dummy dsinka[expr {$side + 1}] nfet_01v8 2 4 [expr {$cx + $side * 28.475}] $ya $rail_a top
    dummy dsinkb[expr {$side + 1}] nfet_01v8 2 4 [expr {$cx + $side * 28.475}] $yb $rail_b bottom
}
rect metal1 [expr {$cx - 31.9}] [expr {$rail_a - 0.25}] [expr {$cx + 31.9}] [expr {$rail_a + 0.25}]
rect metal1 [expr {$cx - 31.9}] [expr {$rail_b - 0.25}] [expr {$cx + 31.9}] [expr {$rail_b + 0.25}]
for {set k 1} {$k < 12} {incr k 2} {
    drop sinka $k $rail_a
    drop sinkb $k $rail_b
}
lassign [pads sinka] pa0
lassign [pads sinkb] pb0 pb1
rect metal1 [expr {[gate sinka 0] - 1.98}] $pa0 [expr {[gate sinka 11] + 1.98}] $pb1
set nbias_y [expr {($pa0 + $pb1) / 2.0}]
via1 [expr {$cx - 24.5}] $nbias_y
hwire metal2 0 [expr {$cx - 24.5}] $nbias_y

set track_a1 [expr {$ya - 0.7}]
set track_a2 [expr {$ya - 0.15}]
set track_a3 [expr {$ya + 0.4}]
set track_b1 [expr {$yb + 0.7}]
set track_b2 [expr {$yb + 0.15}]
foreach {row net k} {sinka 1 2 sinka 2 4 sinka 1 6 sinka 2 8 sinka 1 10
                     sinkb 1 0 sinkb 2 2 sinkb 1 4 sinkb 2 6 sinkb 1 8 sinkb 2 10 sinkb 2 12} {
    set track [set track_[string index $row end]$net]
    via1 [stripe $row $k] $track
}
hwire metal2 [stripe sinka 2] [stripe sinka 10] $track_a1
hwire metal2 [stripe sinka 4] [stripe sinka 8] $track_a2
hwire metal2 [stripe sinkb 0] [stripe sinkb 8] $track_b1
hwire metal2 [stripe sinkb 2] [stripe sinkb 12] $track_b2

# bias legs at the row ends
via1 [stripe sinka 0] $track_a3
hwire metal2 [stripe sinka 0] $pbias_x $track_a3
via2 $pbias_x $track_a3
via1 [stripe sinka 12] $track_a3
hwire metal2 [stripe sinka 12] $pcasc_x $track_a3
via2 $pcasc_x $track_a3

# N CASCODES
device casc1 nfet_01v8 4 4 2 [expr {$cx - 4.6}] $yn top
device casc2 nfet_01v8 4 4 2 [expr {$cx + 4.6}] $yn top
dummy dcascn0 nfet_01v8 4 4 [expr {$cx - 11.625}] $yn $rail_b top
dummy dcascn2 nfet_01v8 4 4 [expr {$cx + 11.625}] $yn $rail_b top
device ncasc nfet_01v8 0.75 10 1 [expr {$cx + 19.505}] [expr {$yn + 1.625}] top
drop ncasc 0 $rail_b
diode ncasc 1
set ncasc_y [strip casc1 0 1]
strip casc2 0 1
rect metal1 [expr {[gate casc1 1] + 1.9}] [expr {$ncasc_y - 0.2}] [expr {[gate casc2 0] - 1.9}] [expr {$ncasc_y + 0.2}]
strip ncasc 0 0
via1 [expr {$cx + 8.3}] $ncasc_y
via1 [expr {$cx + 15.0}] $ncasc_y
hwire metal2 [expr {$cx + 8.3}] $ncasc_x $ncasc_y
via2 $ncasc_x $ncasc_y

set track_n [expr {$yn - 1.5}]
foreach row {casc1 casc2} {
    via1 [stripe $row 0] $track_n
    via1 [stripe $row 2] $track_n
    hwire metal2 [stripe $row 0] [stripe $row 2] $track_n
}
foreach {row x} [list casc1 $mirror_x casc2 $out_x] {
    via1 [stripe $row 1] [expr {$yn + 0.4}]
    rect metal2 [expr {$x - 0.16}] [expr {$yn + 0.4}] [expr {$x + 0.16}] [expr {$yn + 1.2}]
    via2 $x [expr {$yn + 1.2}]
}

# NMOS GUARD RING
guard psub [expr {$cx - 31.9}] [expr {$ya - 2.395}] [expr {$cx + 31.9}] [expr {$yn + 3.6}]

# INPUT PAIR
# Sixteen fingers of 12.5 um in drain pairs A B B A B A A B, with a dummy finger at each end.
# Its well is its own and sits on the tail.
device pair pfet_01v8_lvt 12.5 1 18 $cx $yp top
lassign [diff pair] pd0 pd1
lassign [pads pair] pp0 pp1
foreach j {0 17} {
    rect metal1 [expr {[stripe pair $j] - 0.115}] $pd0 [expr {[stripe pair [expr {$j + 1}]] + 0.115}] $pd1
    rect metal1 [expr {[gate pair $j] - 0.48}] $pd1 [expr {[gate pair $j] + 0.48}] $pp1
}

set inp_y [expr {$yp + 7.2}]
set inn_y [expr {$yp + 7.9}]
set inp_last 0
set inn_first $right
foreach j {1 2 7 8 11 12 13 14} {
    set x [gate pair $j]
    rect metal1 [expr {$x - 0.16}] $pp0 [expr {$x + 0.16}] $inp_y
    via1 $x $inp_y
    set inp_last [expr {max($inp_last, $x)}]
}
foreach j {3 4 5 6 9 10 15 16} {
    set x [gate pair $j]
    rect metal1 [expr {$x - 0.16}] $pp0 [expr {$x + 0.16}] $inn_y
    via1 $x $inn_y
    set inn_first [expr {min($inn_first, $x)}]
}
hwire metal2 0 $inp_last $inp_y
hwire metal2 $inn_first $right $inn_y

set track_p1 [expr {$yp + 3.0}]
set track_p2 [expr {$yp + 2.0}]
set track_pt [expr {$yp - 3.0}]
foreach k {2 8 12 14} { via1 [stripe pair $k] $track_p1 }
foreach k {4 6 10 16} { via1 [stripe pair $k] $track_p2 }
foreach k {0 1 3 5 7 9 11 13 15 17 18} { via1 [stripe pair $k] $track_pt }
hwire metal2 [stripe pair 2] [stripe pair 14] $track_p1
hwire metal2 [stripe pair 4] [stripe pair 16] $track_p2
hwire metal2 [expr {$cx - 12.5}] [expr {$cx + 12.5}] $track_pt
via1 [expr {$cx - 12.5}] $track_pt
via1 [expr {$cx + 12.5}] $track_pt

guard nsub [expr {$cx - 12.8}] [expr {$yp - 7.6}] [expr {$cx + 12.8}] [expr {$yp + 9.1}]
rect nwell [expr {$cx - 13.2}] [expr {$yp - 8.0}] [expr {$cx + 13.2}] [expr {$yp + 9.5}]

# FOLDING NODES
foreach {track x} [list $track_a1 $fold1_x $track_b1 $fold1_x $track_n $fold1_x $track_p1 $fold1_x \
                        $track_a2 $fold2_x $track_b2 $fold2_x $track_n $fold2_x $track_p2 $fold2_x] {
    via2 $x $track
}
trunk $fold1_x $track_a1 $track_p1
trunk $fold2_x $track_a2 $track_p2

# TAIL ROW
# Sixteen tail units between the PBIAS diode and the ncasc leg, all on PBIAS.
set rail_t [expr {$yt - 1.57}]
device tail pfet_01v8 2 2 18 $cx $yt top
dummy dtail0 pfet_01v8 2 2 [expr {$cx - 22.345}] $yt $rail_t top
dummy dtail2 pfet_01v8 2 2 [expr {$cx + 22.345}] $yt $rail_t top
for {set k 1} {$k < 18} {incr k 2} { drop tail $k $rail_t }
set pbias_y [strip tail 0 17]
lassign [diff tail] td0 td1
set x [stripe tail 0]
rect metal1 [expr {$x - 0.115}] $td1 [expr {[gate tail 0] - 0.98}] [expr {$pbias_y + 0.2}]
via1 [expr {$cx - 20.3}] $pbias_y
hwire metal2 $pbias_x [expr {$cx - 20.3}] $pbias_y
via2 $pbias_x $pbias_y
trunk $pbias_x $track_a3 $pbias_y

set track_tt [expr {$yt - 0.6}]
set track_tn [expr {$yt + 0.2}]
for {set k 2} {$k <= 16} {incr k 2} { via1 [stripe tail $k] $track_tt }
hwire metal2 [stripe tail 2] [stripe tail 16] $track_tt
foreach x [list [expr {$cx - 6.0}] [expr {$cx + 6.0}]] {
    via2 $x $track_tt
    via2 $x $track_pt
    trunk $x $track_pt $track_tt
}
via1 [stripe tail 18] $track_tn
hwire metal2 [stripe tail 18] $ncasc_x $track_tn
via2 $ncasc_x $track_tn
trunk $ncasc_x $ncasc_y $track_tn

# P CASCODES
set rail_c [expr {$yc - 2.57}]
device casc3 pfet_01v8_lvt 4 2 2 $mirror_x $yc top
device casc4 pfet_01v8_lvt 4 2 2 $out_x $yc top
dummy dcascp0 pfet_01v8_lvt 4 2 [expr {$cx - 8.625}] $yc $rail_c top
dummy dcascp2 pfet_01v8_lvt 4 2 [expr {$cx + 8.625}] $yc $rail_c top
device pcasc pfet_01v8_lvt 0.42 2.5 1 [expr {$cx + 11.755}] [expr {$yc + 1.79}] top
drop pcasc 0 $rail_c
diode pcasc 1
set pcasc_y [strip casc3 0 1]
strip casc4 0 1
rect metal1 [expr {[gate casc3 1] + 0.9}] [expr {$pcasc_y - 0.2}] [expr {[gate casc4 0] - 0.9}] [expr {$pcasc_y + 0.2}]
strip pcasc 0 0
via1 [expr {$cx + 6.3}] $pcasc_y
via1 [expr {$cx + 11.755}] $pcasc_y
hwire metal2 [expr {$cx + 6.3}] $pcasc_x $pcasc_y
via2 $pcasc_x $pcasc_y
trunk $pcasc_x $track_a3 $pcasc_y

set track_c [expr {$yc - 1.2}]
foreach row {casc3 casc4} {
    via1 [stripe $row 0] $track_c
    via1 [stripe $row 2] $track_c
    hwire metal2 [stripe $row 0] [stripe $row 2] $track_c
}
foreach {row x} [list casc3 $mirror_x casc4 $out_x] {
    via1 [stripe $row 1] [expr {$yc + 0.2}]
    rect metal2 [expr {$x - 0.16}] [expr {$yc + 0.2}] [expr {$x + 0.16}] [expr {$yc + 1.0}]
    via2 $x [expr {$yc + 1.0}]
}
trunk $out_x [expr {$yn + 1.2}] [expr {$yc + 1.0}]

# MIRROR
# Fingers A B B A on one diffusion, with the sources shared.
set rail_m [expr {$ym - 3.57}]
device mirror pfet_01v8 6 2 4 $cx $ym top
dummy dmirror0 pfet_01v8 6 2 [expr {$cx - 6.315}] $ym $rail_m top
dummy dmirror2 pfet_01v8 6 2 [expr {$cx + 6.315}] $ym $rail_m top
drop mirror 1 $rail_m
drop mirror 3 $rail_m
set mirror_y [strip mirror 0 3]
via1 [expr {$cx - 3.9}] $mirror_y
hwire metal2 $mirror_x [expr {$cx - 3.9}] $mirror_y
via2 $mirror_x $mirror_y
trunk $mirror_x [expr {$yn + 1.2}] $mirror_y

set track_m1 [expr {$ym - 1.5}]
set track_m2 [expr {$ym - 0.5}]
via1 [stripe mirror 0] $track_m1
via1 [stripe mirror 4] $track_m1
hwire metal2 [stripe mirror 0] [stripe mirror 4] $track_m1
via1 [stripe mirror 2] $track_m2
hwire metal2 [stripe mirror 2] $top2_x $track_m2
via2 $top1_x $track_c
via2 $top1_x $track_m1
trunk $top1_x $track_c $track_m1
via2 $top2_x $track_c
via2 $top2_x $track_m2
trunk $top2_x $track_c $track_m2

# VDD WELL AND ITS TAP RING
set wx0 [expr {$cx - 24.9}]
set wx1 [expr {$cx + 24.9}]
set wy0 [expr {$yt - 2.42}]
set wy1 [expr {$ym + 4.6}]
foreach y [list $rail_t $rail_c $rail_m] {
    rect metal1 $wx0 [expr {$y - 0.25}] $wx1 [expr {$y + 0.25}]
}
guard nsub $wx0 $wy0 $wx1 $wy1
rect nwell [expr {$wx0 - 0.4}] [expr {$wy0 - 0.4}] [expr {$wx1 + 0.4}] [expr {$wy1 + 0.4}]

# PORTS
pin VDD metal1 $wx0 [expr {$wy1 - 0.6}] [expr {$wx0 + 0.6}] $wy1
pin VSS metal1 [expr {$cx - 31.9}] [expr {$ya - 2.395}] [expr {$cx - 31.3}] [expr {$ya - 1.795}]
pin NBIAS metal2 0 [expr {$nbias_y - 0.16}] 0.4 [expr {$nbias_y + 0.16}]
pin INP metal2 0 [expr {$inp_y - 0.16}] 0.4 [expr {$inp_y + 0.16}]
pin INN metal2 [expr {$right - 0.4}] [expr {$inn_y - 0.16}] $right [expr {$inn_y + 0.16}]
pin OUT metal3 [expr {$out_x - 0.2}] [expr {$yp - 0.2}] [expr {$out_x + 0.2}] [expr {$yp + 0.2}]

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/ota.gds

# MAGIC DRC
drc style drc(full)
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
quit -noprompt
