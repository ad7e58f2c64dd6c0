drc off
units microns
snap internal
load core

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

# The generator puts the well's lower left corner at the box, and rotate keeps that corner in place.
# Without a guard ring the well reaches 0.5 um beyond the channel's width and 0.47 um beyond its length.
# Turned, the gate runs from top to bottom, with the source and drain strips above and below it.
proc pfet {name cx cy w l {device sky130_fd_pr__pfet_01v8}} {
    set halfx [expr {$w / 2.0 + 0.5}]
    set halfy [expr {$l / 2.0 + 0.47}]
    box values [expr {$cx - $halfx}]um [expr {$cy - $halfy}]um [expr {$cx - $halfx}]um [expr {$cy - $halfy}]um
    magic::gencell sky130::$device $name w $w l $l nf 1 guard 0
    select cell $name
    rotate 90
    select clear
}

# PNP ARRAY
# Pitch 6.44 um, as the kit steps its own arrays, merges neighbouring collector rings.
set pitch 6.44
set ax 1.85
set ay 2.2
set side [expr {5 * $pitch + 6.7}]
set height [expr {4 * $pitch + 6.7}]
set rows {DDDDDD DABBAD DBAABD DABBAD DDDDDD}  ;# bottom row first, D for a dummy
array set count {A 0 B 0 D 0}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$ax + $column * $pitch}]
        set y [expr {$ay + $row * $pitch}]
        set kind [string index [lindex $rows $row] $column]
        set name q[string tolower $kind]$count($kind)
        incr count($kind)
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        select clear

        switch $kind {
            D {
                # dummy emitter and base tied to the collector ring
                rect locali [expr {$x + 0.13}] [expr {$y + 3.0}] [expr {$x + 1.7}] [expr {$y + 3.7}]
            }
            A {
                via via1 metal1 metal2 [expr {$x + 2.1}] [expr {$y + 2.0}] [expr {$x + 4.6}] [expr {$y + 2.8}]
            }
            B {
                via via1 metal1 metal2 [expr {$x + 2.1}] [expr {$y + 3.9}] [expr {$x + 4.6}] [expr {$y + 4.7}]
            }
        }
    }
}

# EMITTER TRACKS AND SPINES
set spine_a [expr {$ax + 3.2}]
set spine_b [expr {$ax + 5 * $pitch + 2.5}]
for {set row 1} {$row <= 3} {incr row} {
    set y [expr {$ay + $row * $pitch}]
    rect metal2 $spine_a [expr {$y + 2.0}] [expr {$ax + 4 * $pitch + 4.6}] [expr {$y + 2.8}]
    rect metal2 [expr {$ax + $pitch + 2.1}] [expr {$y + 3.9}] [expr {$spine_b + 1.0}] [expr {$y + 4.7}]
}

# BASE
# Each active column has a line on its left base strip, joined over the bottom row of dummies.
for {set column 1} {$column <= 4} {incr column} {
    set x [expr {$ax + $column * $pitch}]
    for {set row 1} {$row <= 3} {incr row} {
        set y [expr {$ay + $row * $pitch}]
        via viali locali metal1 [expr {$x + 0.95}] [expr {$y + 1.6}] [expr {$x + 1.3}] [expr {$y + 5.1}]
    }
    rect metal1 [expr {$x + 1.0}] [expr {$ay + 0.6}] [expr {$x + 1.25}] [expr {$ay + 3 * $pitch + 5.1}]
}
rect metal1 [expr {$ax + $pitch + 1.0}] [expr {$ay + 0.6}] [expr {$ax + 4 * $pitch + 1.25}] [expr {$ay + 1.1}]
set base_x [expr {$ax + $side / 2.0}]
via via1 metal1 metal2 [expr {$base_x - 0.25}] [expr {$ay + 0.6}] [expr {$base_x + 0.25}] [expr {$ay + 1.1}]
rect metal2 [expr {$base_x - 0.25}] 0 [expr {$base_x + 0.25}] [expr {$ay + 1.1}]

# SUBSTRATE RING
# The kit's PNP cells carry p+ implant out to their edge, so the ring keeps 0.7 um away (psdm.1).
set px0 [expr {$ax - 1.3}]
set py0 [expr {$ay - 1.3}]
set px1 [expr {$ax + $side + 1.3}]
set py1 [expr {$ay + $height + 1.3}]
ring {psubdiff locali metal1} $px0 $py0 $px1 $py1 0.6
ring {psubdiffcont viali} [expr {$px0 + 0.12}] [expr {$py0 + 0.12}] [expr {$px1 - 0.12}] [expr {$py1 - 0.12}] 0.36

# PMOS ROWS
# Eight columns: a dummy at each end and the six units, each a source over its cascode over two switches.
# Each unit's switches sit in an n-well of their own on node S, so the step and the gap under the
# cascodes leave the 1.27 um well spacing.
set columns 8
set step 5.8
set mx [expr {$ax + $side / 2.0 - $columns * $step / 2.0}]
set ysw [expr {$py1 + 5.3}]
set ycas [expr {$ysw + 5.8}]
set ysrc [expr {$ycas + 6.94}]
set ytop [expr {$ysrc + 6.8}]

for {set k 0} {$k < $columns} {incr k} {
    set cx [expr {$mx + ($k + 0.5) * $step}]
    set unit [expr {$k - 1}]
    if {$k == 0 || $k == $columns - 1} {
        pfet dsrc$k $cx $ysrc 2 8
        pfet dcas$k $cx $ycas 2 2 sky130_fd_pr__pfet_01v8_lvt

        # dummy tied to VDD
        rect metal1 [expr {$cx - 1.435}] [expr {$ysrc + 3.9}] [expr {$cx + 1.435}] [expr {$ysrc + 4.26}]
        rect metal1 [expr {$cx - 1.435}] [expr {$ysrc - 4.26}] [expr {$cx + 1.435}] [expr {$ysrc - 3.9}]
        rect metal1 [expr {$cx - 1.435}] [expr {$ycas + 0.9}] [expr {$cx + 1.435}] [expr {$ycas + 1.26}]
        rect metal1 [expr {$cx - 1.435}] [expr {$ycas - 1.26}] [expr {$cx + 1.435}] [expr {$ycas - 0.9}]
    } else {
        pfet xu$unit $cx $ysrc 2 8
        pfet xc$unit $cx $ycas 2 2 sky130_fd_pr__pfet_01v8_lvt
        pfet xsa$unit [expr {$cx - 1.25}] $ysw 1 0.35 sky130_fd_pr__pfet_01v8_lvt
        pfet xsb$unit [expr {$cx + 1.25}] $ysw 1 0.35 sky130_fd_pr__pfet_01v8_lvt

        # inner gate heads, too small for the metal1 area rule at this length
        rect metal1 [expr {$cx - 0.545}] [expr {$ysw - 0.23}] [expr {$cx - 0.315}] [expr {$ysw + 0.23}]
        rect metal1 [expr {$cx + 0.315}] [expr {$ysw - 0.23}] [expr {$cx + 0.545}] [expr {$ysw + 0.23}]

        # switch well, tapped to node S so that the switches lose their body effect
        rect nwell [expr {$cx - 2.25}] [expr {$ysw - 0.645}] [expr {$cx + 2.25}] [expr {$ysw + 1.7}]
        rect nsubdiff [expr {$cx - 0.6}] [expr {$ysw + 0.95}] [expr {$cx + 0.6}] [expr {$ysw + 1.45}]
        rect locali [expr {$cx - 0.6}] [expr {$ysw + 0.95}] [expr {$cx + 0.6}] [expr {$ysw + 1.45}]
        rect metal1 [expr {$cx - 0.6}] [expr {$ysw + 0.95}] [expr {$cx + 0.6}] [expr {$ysw + 1.45}]
        rect nsubdiffcont [expr {$cx - 0.48}] [expr {$ysw + 1.07}] [expr {$cx + 0.48}] [expr {$ysw + 1.33}]
        rect viali [expr {$cx - 0.48}] [expr {$ysw + 1.07}] [expr {$cx + 0.48}] [expr {$ysw + 1.33}]

        # node S joins the cascode to both switches
        rect metal1 [expr {$cx - 1.75}] [expr {$ysw + 0.4}] [expr {$cx + 1.75}] [expr {$ysw + 0.75}]
        rect metal1 [expr {$cx - 0.3}] [expr {$ysw + 0.75}] [expr {$cx + 0.3}] [expr {$ycas - 1.03}]

        # switch drains down to the emitter buses, B under the EA bus
        rect metal1 [expr {$cx - 1.5}] [expr {$ysw - 1.6}] [expr {$cx - 1.0}] [expr {$ysw - 0.28}]
        via via1 metal1 metal2 [expr {$cx - 1.5}] [expr {$ysw - 1.6}] [expr {$cx - 1.0}] [expr {$ysw - 1.1}]
        rect metal1 [expr {$cx + 1.0}] [expr {$ysw - 2.4}] [expr {$cx + 1.5}] [expr {$ysw - 0.28}]
        via via1 metal1 metal2 [expr {$cx + 1.0}] [expr {$ysw - 2.4}] [expr {$cx + 1.5}] [expr {$ysw - 1.9}]

        # switch gates, up to the top edge on metal3
        foreach {edge far port} [list [expr {$cx - 2.355}] [expr {$cx - 1.955}] TOA$unit \
                                      [expr {$cx + 1.955}] [expr {$cx + 2.355}] TOB$unit] {
            rect metal1 $edge [expr {$ysw - 0.23}] $far [expr {$ysw + 0.23}]
            via via1 metal1 metal2 $edge [expr {$ysw - 0.23}] $far [expr {$ysw + 0.23}]
            rect metal2 $edge [expr {$ysw - 0.23}] $far [expr {$ysw + 1.3}]
            via via2 metal2 metal3 $edge [expr {$ysw + 0.8}] $far [expr {$ysw + 1.3}]
            rect metal3 $edge [expr {$ysw + 0.8}] $far $ytop
            pin $port metal3 $edge [expr {$ytop - 0.4}] $far $ytop
        }

        # gate plates between neighbouring units
        if {$k < $columns - 2} {
            rect metal1 [expr {$cx + 1.205}] [expr {$ysrc - 3.5}] [expr {$cx + $step - 1.205}] [expr {$ysrc + 3.5}]
            rect metal1 [expr {$cx + 1.205}] [expr {$ycas - 0.9}] [expr {$cx + $step - 1.205}] [expr {$ycas + 0.9}]
        }
    }

    # node D joins the source to its cascode, and the top strip goes to VDD
    rect metal1 [expr {$cx - 0.3}] [expr {$ycas + 1.03}] [expr {$cx + 0.3}] [expr {$ysrc - 4.03}]
    rect metal1 [expr {$cx - 1.0}] [expr {$ysrc + 4.03}] [expr {$cx + 1.0}] [expr {$ysrc + 5.2}]
}

# BIAS LINES
# Both leave from the plates between units 2 and 3, side by side on metal2.
set middle [expr {$mx + $columns * $step / 2.0}]
via via1 metal1 metal2 [expr {$middle + 0.6}] [expr {$ysrc - 0.5}] [expr {$middle + 1.1}] [expr {$ysrc + 0.5}]
rect metal2 [expr {$middle + 0.6}] [expr {$ysrc - 0.5}] [expr {$middle + 1.1}] $ytop
pin PBIAS metal2 [expr {$middle + 0.6}] [expr {$ytop - 0.4}] [expr {$middle + 1.1}] $ytop
via via1 metal1 metal2 [expr {$middle - 1.1}] [expr {$ycas - 0.5}] [expr {$middle - 0.6}] [expr {$ycas + 0.5}]
rect metal2 [expr {$middle - 1.1}] [expr {$ycas - 0.5}] [expr {$middle - 0.6}] $ytop
pin PCASC metal2 [expr {$middle - 1.1}] [expr {$ytop - 0.4}] [expr {$middle - 0.6}] $ytop

# EMITTER BUSES
set last [expr {$mx + ($columns - 1.5) * $step}]
set first [expr {$mx + 1.5 * $step}]
rect metal2 $spine_a [expr {$ysw - 1.6}] [expr {$last - 1.0}] [expr {$ysw - 1.1}]
rect metal2 [expr {$first + 1.0}] [expr {$ysw - 2.4}] [expr {$spine_b + 1.0}] [expr {$ysw - 1.9}]
rect metal2 $spine_a 0 [expr {$spine_a + 1.0}] [expr {$ysw - 1.1}]
rect metal2 $spine_b 0 [expr {$spine_b + 1.0}] [expr {$ysw - 1.9}]

# NWELL AND ITS TAP RING
set nx0 [expr {$mx - 0.1}]
set nx1 [expr {$mx + $columns * $step + 0.1}]
set ny0 [expr {$ycas - 2.4}]
set ny1 [expr {$ysrc + 5.67}]
rect nwell [expr {$nx0 - 0.4}] [expr {$ny0 - 0.4}] [expr {$nx1 + 0.4}] [expr {$ny1 + 0.4}]
ring {nsubdiff locali} $nx0 $ny0 $nx1 $ny1 0.6
ring nsubdiffcont [expr {$nx0 + 0.12}] [expr {$ny0 + 0.12}] [expr {$nx1 - 0.12}] [expr {$ny1 - 0.12}] 0.36

# The S lines cross the bottom side on metal1, so metal1 and its contacts follow the other three.
foreach layer {metal1 viali} inset {0 0.12} {
    set x0 [expr {$nx0 + $inset}]
    set x1 [expr {$nx1 - $inset}]
    set y1 [expr {$ny1 - $inset}]
    set width [expr {0.6 - 2 * $inset}]
    rect $layer $x0 [expr {$ny0 + $inset}] [expr {$x0 + $width}] $y1
    rect $layer [expr {$x1 - $width}] [expr {$ny0 + $inset}] $x1 $y1
    rect $layer $x0 [expr {$y1 - $width}] $x1 $y1
}
rect metal1 $nx0 [expr {$ny1 - 0.6}] $nx1 [expr {$ny1 + 0.4}]

# PORTS
pin VDD metal1 $nx0 [expr {$ny1 - 0.6}] [expr {$nx0 + 1.0}] [expr {$ny1 + 0.4}]
pin VSS metal1 $px0 $py0 [expr {$px0 + 0.6}] [expr {$py0 + 0.6}]
pin EA metal2 $spine_a 0 [expr {$spine_a + 1.0}] 0.4
pin EB metal2 $spine_b 0 [expr {$spine_b + 1.0}] 0.4
pin BASE metal2 [expr {$base_x - 0.25}] 0 [expr {$base_x + 0.25}] 0.4

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/core.gds

# MAGIC DRC
drc style drc(full)
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
quit -noprompt
