drc off
units microns
snap internal
load sampler

# HELPERS
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Magic places the cuts inside a contact area, so the metals are drawn 0.06 um beyond it.
proc via {cut below above x0 y0 x1 y1} {
    rect $below $x0 $y0 $x1 $y1
    rect $above $x0 $y0 $x1 $y1
    rect $cut [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

proc mim {name x y w} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    select clear
}

# UNIT ARRAY
# Rows bottom first, one character a unit: F fixed part of C_A, D driven and S shunt units behind the
# bridge, 0 to 5 the bank's bits, V C_V, R C_R, d dummy, and the bridge as B (top plate on TA, in C_A's
# rows) and b (top plate on X, in the bank's rows). Rows pair up around one bar of their top plates, and a
# VSS shield runs between pairs, so no bar lies beside another capacitor's plates. Every capacitor is
# point-symmetric about the centre except bit 0, one fixed unit and the bridge, whose halves sit at the
# two ends of the rows with their centroid at the centre. The middle row holds C_R between the two halves
# of C_V, so the TR bar passes only the right half, and a VSS strip shields it there.
set rows {
    dFdFdFdFdFdddd BFFFFFFFFFFFFd dS5SS5S5SS5SS5 dDD5DDD5DD5DDb BFFFFFFFFFFFFd BFFFFFFFFFFFFd
    d554554554554b d432341034234b dVVVRRRRRRVVVd d43243d143234b d455455455455b BFFFFFdFFFFFFd
    BFFFFFFFFFFFFd dDD5DD5dDD5DDb 5SS5SS5S5SS5Sd BFFFFFFFFFFFFd ddddFdFdFdFdFd
}
set columns 14
set middle 8
set x0 12.0
set device_y 21.0
set y0 [expr {$device_y + 18.5}]
array set bottom {F PA B X b TA D PA S VSS 0 K0 1 K1 2 K2 3 K3 4 K4 5 K5 V PV R PR d VSS}
array set top {F TA B TA b X D X S X 0 X 1 X 2 X 3 X 4 X 5 X V TV R TR}

# Each unit's plates relative to its corner. Odd columns are mirrored, so that neighbours face each
# other bottom strip to bottom strip and top plate to top plate, and no bottom plate couples into a
# neighbour's top plate. Top plates sit 1.2 um apart, because a MIM keeps 1.34 um from unrelated metal3.
proc unit_x {j} { return [expr {$::x0 + $j / 2 * 11.06 + $j % 2 * 5.2}] }
proc part {j name} {
    array set normal {square {0.395 2.805} strip {4.16 4.64} contact {3.2 3.6} stub {1.1 2.1}}
    lassign $normal($name) a b
    if {$j % 2} { return [list [expr {4.66 - $b}] [expr {4.66 - $a}]] }
    return [list $a $b]
}

# Rows are 4.4 um apart; beside the middle row a bar and a shield share the gap.
set total_rows [expr {[llength $rows] + 2}]
set y $y0
for {set i 0} {$i < $total_rows} {incr i} {
    set row_y($i) $y
    set y [expr {$y + ($i == $middle || $i == $middle + 1 ? 5.9 : 4.4)}]
}

# A row's bar is above it if it is the lower row of its pair, or holds C_V.
proc bar_above {r kind} {
    if {$r == $::middle} { return [expr {$kind eq "V"}] }
    return [expr {($r < $::middle) == ($r % 2 == 0)}]
}
# In the middle row the TR bar sits low, to make room for the shield above it. The TV bar sits 0.13 um
# higher than the others, which puts C_V's wiring, the shielded remainder of TR included, at the same
# fraction of C_V as C_A's wiring is of C_A, so alpha holds over the MIM corners.
proc bar_y {i r kind} {
    if {$r == $::middle} {
        if {$kind eq "V"} { return [format %.3f [expr {$::row_y($i) + 3.68}]] }
        return [format %.3f [expr {$::row_y($i) - 1.55}]]
    }
    if {[bar_above $r $kind]} { return [format %.3f [expr {$::row_y($i) + 3.55}]] }
    return [format %.3f [expr {$::row_y($i) - 0.85}]]
}

# Spines: bottom plates on metal1 at the left, X on metal4 beside them, the other top plates on metal5 at
# the right.
set bottom_spines {PV PR PA K0 K1 K2 K3 K4 K5 VSS}
for {set n 0} {$n < 10} {incr n} {
    set spine([lindex $bottom_spines $n]) [expr {$x0 - 10.5 + 0.8 * $n}]
}
set x_spine [expr {$x0 - 1.5}]
set top_x [expr {[unit_x 16] + 1.0}]
array set top_spine [list TA $top_x TV [expr {$top_x + 3.2}] TR [expr {$top_x + 6.4}]]

for {set i 0} {$i < $total_rows} {incr i} {
    set r [expr {$i - 1}]
    set y $row_y($i)
    if {$r < 0 || $r >= [llength $rows]} {
        set code [string repeat d $columns]
    } else {
        set code [lindex $rows $r]
    }
    set code "d${code}d"

    # bottom-plate tracks under the row, VSS first
    set nets {VSS}
    foreach kind [split $code ""] {
        if {[lsearch {X TA} $bottom($kind)] < 0 && [lsearch $nets $bottom($kind)] < 0} { lappend nets $bottom($kind) }
    }
    array unset reach
    for {set j 0} {$j < $columns + 2} {incr j} {
        set kind [string index $code $j]
        set x [unit_x $j]
        mim c${i}_$j $x $y 2.8
        if {$j % 2} {
            select cell c${i}_$j
            sideways
            select clear
        }
        # flattened, so that Magic sees the track contacts on the unit's own bottom plate
        flatten -doinplace c${i}_$j
        lassign [part $j square] sq0 sq1
        lassign [part $j strip] st0 st1
        lassign [part $j contact] ct0 ct1
        lassign [part $j stub] sb0 sb1

        if {$kind eq "d"} {
            # dummy plates shorted
            rect metal4 [expr {$x + min($sq1, $st1) - 0.2}] [expr {$y + 1.2}] [expr {$x + max($sq0, $st0) + 0.2}] [expr {$y + 2.0}]
        }
        if {[lsearch {X TA} $bottom($kind)] < 0} {
            set k [lsearch $nets $bottom($kind)]
            set ty [expr {$y + 0.3 + 0.5 * $k}]
            via via2 metal2 metal3 [expr {$x + $ct0}] [expr {$ty - 0.2}] [expr {$x + $ct1}] [expr {$ty + 0.2}]
            set reach($bottom($kind)) [expr {$x + $ct1}]
        }

        # shields: ring dummies beside a shield reach it like a top plate its bar
        set shield ""
        if {($j == 0 || $j == $columns + 1) && $r >= 0 && $r < [llength $rows]} {
            if {[lsearch {1 3 5 7 10 12 14} $r] >= 0} { set shield up }
            if {$r == $middle + 1} { set shield down }
        }
        if {$shield eq "up"} {
            rect metal4 [expr {$x + $sb0}] [expr {$y + 2.7}] [expr {$x + $sb1}] [expr {$y + 4.05}]
            set shield_y($i) [expr {$y + 3.55}]
        } elseif {$shield eq "down"} {
            rect metal4 [expr {$x + $sb0}] [expr {$y - 0.85}] [expr {$x + $sb1}] [expr {$y + 0.5}]
            set shield_y($i) [expr {$y - 0.85}]
        }
        if {$kind eq "d"} continue

        # top plate to the pair's bar
        set net $top($kind)
        set by [bar_y $i $r $kind]
        if {[bar_above $r $kind]} {
            rect metal4 [expr {$x + $sb0}] [expr {$y + 2.7}] [expr {$x + $sb1}] [expr {$by + 0.5}]
        } else {
            rect metal4 [expr {$x + $sb0}] $by [expr {$x + $sb1}] [expr {$y + 0.5}]
        }
        lappend bar($net,$by) [expr {$x + $sb0}] [expr {$x + $sb1}]

        # bridge bottom plates: B's strip runs left to the X spine, b's right to the TA spine, each in its
        # own bar's gap beyond the bar's end
        if {$kind eq "B" || $kind eq "b"} {
            if {[bar_above $r $kind]} {
                rect metal4 [expr {$x + $st0}] [expr {$y + 3.0}] [expr {$x + $st1}] [expr {$by + 0.5}]
            } else {
                rect metal4 [expr {$x + $st0}] $by [expr {$x + $st1}] [expr {$y + 0.2}]
            }
            if {$kind eq "B"} {
                rect metal4 $x_spine $by [expr {$x + $st1}] [expr {$by + 0.5}]
                lappend x_rows [expr {$by + 0.5}]
            } else {
                set sx $top_spine(TA)
                rect metal4 [expr {$x + $st0}] $by [expr {$sx + 1.45}] [expr {$by + 0.5}]
                set cy [expr {$by + 0.25}]
                rect metal4 [expr {$sx + 0.15}] [expr {$cy - 0.65}] [expr {$sx + 1.45}] [expr {$cy + 0.65}]
                rect via4 [expr {$sx + 0.21}] [expr {$cy - 0.59}] [expr {$sx + 1.39}] [expr {$cy + 0.59}]
                lappend top_rows(TA) [expr {$cy + 0.8}]
            }
        }
    }

    # TR shield under the right half of C_V, from the last C_R stub to the row's end dummy
    if {$r == $middle} {
        set last_r [string last R $code]
        set sx0 [expr {[unit_x $last_r] + [lindex [part $last_r stub] 1] + 0.3}]
        lassign [part $columns stub] sb0 sb1
        rect metal4 $sx0 [expr {$y - 0.7}] [expr {[unit_x $columns] + $sb1}] [expr {$y - 0.3}]
        rect metal4 [expr {[unit_x $columns] + $sb0}] [expr {$y - 0.7}] [expr {[unit_x $columns] + $sb1}] [expr {$y + 0.5}]
    }

    # tracks to the bottom spines
    foreach net $nets {
        set k [lsearch $nets $net]
        set ty [expr {$y + 0.3 + 0.5 * $k}]
        set sx $spine($net)
        rect metal2 $sx [expr {$ty - 0.15}] $reach($net) [expr {$ty + 0.15}]
        via via1 metal1 metal2 $sx [expr {$ty - 0.2}] [expr {$sx + 0.4}] [expr {$ty + 0.2}]
        lappend spine_rows($net) $ty
    }
}

# SHIELDS AND BARS
# X runs left to its own spine, away from the other top plates. TA, TV and TR run right to metal5.
foreach i [array names shield_y] {
    rect metal4 [expr {[unit_x 0] + 1.1}] $shield_y($i) [expr {[unit_x 15] + 3.56}] [expr {$shield_y($i) + 0.5}]
}
foreach key [array names bar] {
    lassign [split $key ,] net bar_y
    set xs [lsort -real $bar($key)]
    if {$net eq "X"} {
        rect metal4 $x_spine $bar_y [lindex $xs end] [expr {$bar_y + 0.5}]
        lappend x_rows [expr {$bar_y + 0.5}]
    } else {
        set sx $top_spine($net)
        rect metal4 [lindex $xs 0] $bar_y [expr {$sx + 1.45}] [expr {$bar_y + 0.5}]
        set cy [expr {$bar_y + 0.25}]
        rect metal4 [expr {$sx + 0.15}] [expr {$cy - 0.65}] [expr {$sx + 1.45}] [expr {$cy + 0.65}]
        rect via4 [expr {$sx + 0.21}] [expr {$cy - 0.59}] [expr {$sx + 1.39}] [expr {$cy + 0.59}]
        lappend top_rows($net) [expr {$cy + 0.8}]
    }
}

# SWITCHES
# One row below the array: each device's gate goes up to its pin on metal2, its drain and source go down
# to the tracks on metal3. Bottom-plate switches sit at the left, top-plate and integrator switches at the
# right, so no bottom-plate track runs beside a top-plate track.
set devices {
    n xnx X VCM RST_N 0.42  n xnvb PV BASE V_BASE_N 1  n xnvea PV EA V_EA_N 1  n xnveb PV EB V_EB_N 1
    n xnaea PA EA A_EA_N 4  n xnaeb PA EB A_EB_N 4
    n xnt0 K0 PA T0_N 1  n xnt1 K1 PA T1_N 1  n xnt2 K2 PA T2_N 1  n xnt3 K3 PA T3_N 1  n xnt4 K4 PA T4_N 1
    n xnt5 K5 PA T5_N 1  n xnk0 K0 VCM T0_P 0.42  n xnk1 K1 VCM T1_P 0.42  n xnk2 K2 VCM T2_P 0.42
    n xnk3 K3 VCM T3_P 0.42  n xnk4 K4 VCM T4_P 0.42  n xnk5 K5 VCM T5_P 0.42  n xnrref PR VREF R_REF_N 1
    n xnrrefn PR VREFN R_REFN_N 1  gap - - - - 0
    p xpvb PV BASE V_BASE_P 2  p xpvea PV EA V_EA_P 2  p xpveb PV EB V_EB_P 2  p xpaea PA EA A_EA_P 8
    p xpaeb PA EB A_EB_P 8  p xpt0 K0 PA T0_P 2  p xpt1 K1 PA T1_P 2  p xpt2 K2 PA T2_P 2  p xpt3 K3 PA T3_P 2
    p xpt4 K4 PA T4_P 2  p xpt5 K5 PA T5_P 2  p xprref PR VREF R_REF_P 2  p xprrefn PR VREFN R_REFN_P 2
    gap - - - - 0  gap - - - - 0
    n xnvcm TV VCM V_CM_N 1  n xnvint TV INTN V_INT_N 1  n xnacm TA VCM A_CM_N 4  n xnaint TA INTN A_INT_N 4
    n xnrcm TR VCM R_CM_N 1  n xnrint TR INTN R_INT_N 1  n xnrst OUT INTN RST_N 2  n xnrmid CI VMID RST_N 1
    n xnout CI OUT OUTSW_N 4  gap - - - - 0
    p xprmid CI VMID RST_P 2  p xpout CI OUT OUTSW_P 8
}
set track_index {X 0 VSS 1 PV 2 PR 3 PA 4 K0 5 K1 6 K2 7 K3 8 K4 9 K5 10 BASE 11 EA 12 EB 13 VREF 14 VREFN 15
                 VCM 16 TV 0 TA 1 TR 2 INTN 3 CI 4 OUT 5 VMID 6}
proc track_y {net} {
    array set index $::track_index
    return [expr {$::device_y - 2.75 - $index($net)}]
}
set shared {T0_P 0 T1_P 1 T2_P 2 T3_P 3 T4_P 4 T5_P 5 RST_N 6}
set pin_y [expr {$device_y + 17.4}]
set x [expr {$x0 + 0.5}]
set first_p ""

foreach {type name drain source gate w} $devices {
    if {$type eq "gap"} {
        set x [expr {$x + 1.5}]
        continue
    }
    set y $device_y
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100
    select clear

    # drain and source down to their tracks
    foreach {net a b} [list $drain 0.455 0.685 $source 0.895 1.125] {
        set pad0 [expr {$net eq $drain ? $x + 0.285 : $x + 0.895}]
        rect metal1 [expr {$x + $a}] [expr {$y - 0.95}] [expr {$x + $b}] [expr {$y + 0.6}]
        via via1 metal1 metal2 $pad0 [expr {$y - 0.95}] [expr {$pad0 + 0.4}] [expr {$y - 0.55}]
        set ty [track_y $net]
        rect metal2 $pad0 [expr {$ty - 0.2}] [expr {$pad0 + 0.4}] [expr {$y - 0.55}]
        via via2 metal2 metal3 $pad0 [expr {$ty - 0.2}] [expr {$pad0 + 0.4}] [expr {$ty + 0.2}]
        lappend stubs($net) $pad0 [expr {$pad0 + 0.4}]
    }

    # gate up to its pin
    set head [expr {$type eq "n" ? $w + 0.635 : $w + 0.68}]
    via via1 metal1 metal2 [expr {$x + 0.59}] [expr {$y + $head}] [expr {$x + 0.99}] [expr {$y + $head + 0.4}]
    rect metal2 [expr {$x + 0.59}] [expr {$y + $head}] [expr {$x + 0.99}] $pin_y
    pin $gate metal2 [expr {$x + 0.59}] [expr {$pin_y - 0.4}] [expr {$x + 0.99}] $pin_y
    if {[dict exists $shared $gate]} {
        set jy [expr {$device_y + 11.2 + 0.8 * [dict get $shared $gate]}]
        via via2 metal2 metal3 [expr {$x + 0.59}] $jy [expr {$x + 0.99}] [expr {$jy + 0.4}]
        lappend jumper($gate) [expr {$x + 0.59}] [expr {$x + 0.99}]
    }

    # body: the ring's left side down to the VSS rail or up to the VDD rail
    if {$type eq "n"} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 1.3}] [expr {$x + 0.115}] [expr {$y + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y + $w + 1.2}] [expr {$x + 0.115}] [expr {$y + 10.3}]
        if {$first_p eq ""} { set first_p $x }
        set last_p $x
    }
    set last_x $x
    set x [expr {$x + 2.1}]
}

# RAILS AND JUMPERS
rect metal1 [expr {$spine(VSS)}] [expr {$device_y - 1.7}] [expr {$last_x + 1.7}] [expr {$device_y - 1.2}]
rect metal1 [expr {$first_p - 0.5}] [expr {$device_y + 10.2}] [expr {$last_p + 1.7}] [expr {$device_y + 10.7}]
foreach gate [array names jumper] {
    set xs [lsort -real $jumper($gate)]
    set jy [expr {$device_y + 11.2 + 0.8 * [dict get $shared $gate]}]
    rect metal3 [lindex $xs 0] $jy [lindex $xs end] [expr {$jy + 0.4}]
}

# INTEGRATOR AND HOLD CAPACITORS
# The lower squares' top plates go down to INTN on metal4, as do their bottom plates to VSS and CI.
set cap_y [expr {$y0 + 10.0}]
set hold_x [expr {$top_x + 10.0}]
set integrator_x [expr {$hold_x + 26.0}]
mim xchold0 $hold_x $cap_y 22.36
mim xchold1 $hold_x [expr {$cap_y + 26.0}] 22.36
mim xcint $integrator_x $cap_y 22.36

# upper hold square strapped to the lower one
foreach cx [list [expr {$hold_x + 5.0}] [expr {$hold_x + 23.72}]] {
    rect metal4 $cx [expr {$cap_y + 22.0}] [expr {$cx + 0.48}] [expr {$cap_y + 27.0}]
}
foreach {cx net} [list [expr {$hold_x + 5.0}] INTN [expr {$integrator_x + 5.0}] INTN \
                       [expr {$integrator_x + 23.72}] CI] {
    set ty [track_y $net]
    rect metal4 $cx [expr {$ty - 0.25}] [expr {$cx + 0.48}] [expr {$cap_y + 1.0}]
    rect via3 [expr {$cx + 0.04}] [expr {$ty - 0.2}] [expr {$cx + 0.44}] [expr {$ty + 0.2}]
    lappend stubs($net) $cx [expr {$cx + 0.48}]
}

# TRACKS
# VCM and the lower VSS track run under both groups. The X track stops at xnx, and a VSS track keeps it
# apart from PV.
set right_end [expr {$integrator_x + 24.5}]
foreach net [array names stubs] {
    set xs [lsort -real $stubs($net)]
    set ty [track_y $net]
    set left [lindex $xs 0]
    if {[info exists spine($net)]} { set left $spine($net) }
    if {$net eq "X"} { set left $x_spine }
    if {[lsearch {TA TV TR} $net] >= 0} { lappend xs [expr {$top_spine($net) + 1.6}] }
    set xs [lsort -real $xs]
    rect metal3 [expr {$left - 0.3}] [expr {$ty - 0.25}] [expr {[lindex $xs end] + 0.1}] [expr {$ty + 0.25}]
    pin $net metal3 [expr {$left - 0.3}] [expr {$ty - 0.25}] [expr {$left + 0.1}] [expr {$ty + 0.25}]
}
set vss_low [expr {$device_y - 2.75 - 17}]
rect metal3 [expr {$spine(VSS) - 0.3}] [expr {$vss_low - 0.25}] $right_end [expr {$vss_low + 0.25}]
set hold_vss [expr {$hold_x + 23.72}]
set ty [track_y VSS]
rect metal3 [expr {$spine(VSS) - 0.3}] [expr {$ty - 0.25}] [expr {$x0 + 3.0}] [expr {$ty + 0.25}]
rect metal4 $hold_vss [expr {$vss_low - 0.25}] [expr {$hold_vss + 0.48}] [expr {$cap_y + 1.0}]
rect via3 [expr {$hold_vss + 0.04}] [expr {$vss_low - 0.2}] [expr {$hold_vss + 0.44}] [expr {$vss_low + 0.2}]

# SPINES DOWN TO THE TRACKS
foreach net $bottom_spines {
    set sx $spine($net)
    set ty [track_y $net]
    set high [lindex [lsort -real $spine_rows($net)] end]
    rect metal1 $sx [expr {$ty - 0.2}] [expr {$sx + 0.4}] [expr {$high + 0.2}]
    via via1 metal1 metal2 $sx [expr {$ty - 0.2}] [expr {$sx + 0.4}] [expr {$ty + 0.2}]
    via via2 metal2 metal3 $sx [expr {$ty - 0.2}] [expr {$sx + 0.4}] [expr {$ty + 0.2}]
}
via via1 metal1 metal2 $spine(VSS) [expr {$vss_low - 0.2}] [expr {$spine(VSS) + 0.4}] [expr {$vss_low + 0.2}]
via via2 metal2 metal3 $spine(VSS) [expr {$vss_low - 0.2}] [expr {$spine(VSS) + 0.4}] [expr {$vss_low + 0.2}]
rect metal1 $spine(VSS) [expr {$vss_low - 0.2}] [expr {$spine(VSS) + 0.4}] [track_y VSS]

set ty [track_y X]
rect metal4 $x_spine [expr {$ty - 0.25}] [expr {$x_spine + 1.0}] [lindex [lsort -real $x_rows] end]
rect via3 [expr {$x_spine + 0.3}] [expr {$ty - 0.2}] [expr {$x_spine + 0.7}] [expr {$ty + 0.2}]

foreach net {TA TV TR} {
    set sx $top_spine($net)
    set ty [track_y $net]
    rect metal5 $sx [expr {$ty - 0.8}] [expr {$sx + 1.6}] [lindex [lsort -real $top_rows($net)] end]
    rect metal4 [expr {$sx + 0.15}] [expr {$ty - 0.65}] [expr {$sx + 1.45}] [expr {$ty + 0.65}]
    rect via4 [expr {$sx + 0.21}] [expr {$ty - 0.59}] [expr {$sx + 1.39}] [expr {$ty + 0.59}]
    rect via3 [expr {$sx + 0.6}] [expr {$ty - 0.2}] [expr {$sx + 1.0}] [expr {$ty + 0.2}]
}

# PORTS
pin VDD metal1 [expr {$first_p - 0.5}] [expr {$device_y + 10.2}] [expr {$first_p + 0.5}] [expr {$device_y + 10.7}]
pin VSS metal3 [expr {$spine(VSS) - 0.3}] [expr {$vss_low - 0.25}] [expr {$spine(VSS) + 0.7}] [expr {$vss_low + 0.25}]
set x [expr {$right_end - 5.0}]
foreach name {V_CM_P V_INT_P A_CM_P A_INT_P R_CM_P R_INT_P} {
    rect metal2 $x [expr {$pin_y - 0.4}] [expr {$x + 0.4}] $pin_y
    pin $name metal2 $x [expr {$pin_y - 0.4}] [expr {$x + 0.4}] $pin_y
    set x [expr {$x + 0.8}]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/sampler.gds

# MAGIC DRC
drc style drc(full)
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
quit -noprompt
