# ==============================================================================
# tx_driver.tcl   Layout of the ten-leg summing driver
# ==============================================================================

load tx_driver -silent
units internal
snap internal

# ------------------------------------------------------------------------------
# Leg size
# ------------------------------------------------------------------------------

# Finger widths in um of a 320 ohm leg at VTT. Every coordinate below follows
# from them.
set p_width    3.21          ;# six PMOS fingers
set n_width    2.78          ;# two NMOS fingers

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# PMOS origin at y = 0, NMOS origin below it. Values in um.
set pitch      3.90          ;# leg pitch, set by the PMOS and its gate riser
set finger     0.48          ;# stripe pitch drawn by the generator
set nmos_x     1.14          ;# NMOS drain under the middle PMOS drain
set nmos_y     [expr {-$n_width - 1.17}]   ;# poly heads of the two devices 0.305 apart
set left      -0.60
set right      [expr {9 * $pitch + 3.60}]

# Stripe ends and gate contact rows drawn by the generator
set p_li       [list 0.48 [expr {$p_width + 0.52}]]
set p_top      [expr {$p_width + 0.735}]
set n_li       [list 0.42 [expr {$n_width + 0.46}]]   ;# from the NMOS origin
set n_top      [expr {$n_width + 0.63}]

set pg_track   [list [expr {$p_width + 1.24}] [expr {$p_width + 1.64}]]
set vdd_strap  [list [expr {$p_width + 2.09}] [expr {$p_width + 3.09}]]
set ng_track   [list [expr {$nmos_y - 0.85}] [expr {$nmos_y - 0.45}]]
set vss_strap  [list [expr {$nmos_y - 2.30}] [expr {$nmos_y - 1.30}]]

# Drain metal covers only the middle of each drain stripe, and source metal
# only the two ends of each source stripe. Pad metal then runs beside supply
# metal only at the two source risers, at the cost of an estimated 3 to 5 ohm
# of bare li in each leg.
set p_drain    [list [expr {[lindex $p_li 0] + 1.07}] [expr {[lindex $p_li 1] - 1.07}]]
set p_source   [list [expr {[lindex $p_li 0] + 0.77}] [expr {[lindex $p_li 1] - 0.78}]]
set n_drain    [list [expr {[lindex $n_li 0] + 0.76}] [expr {[lindex $n_li 1] - 0.76}]]
set n_source   [list [expr {[lindex $n_li 0] + 0.58}] [expr {[lindex $n_li 1] - 0.58}]]

# The pad bus is 1 um of m3, which keeps it under 2 ohm end to end. Its
# fringe, not its area, dominates its capacitance, so a narrower bus saves
# little.
set bus_y      [expr {0.50 + $p_width / 2}]           ;# middle of the PMOS stripes
set bus_width  1.00

set groups     {{pg0 ng0 0 0} {pg1 ng1 1 5} {pg2 ng2 6 8} {pg3 ng3 9 9}}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Metal on a device stripe, with mcons where it covers the li
proc stripe {cx y1 y2 li} {
    lassign $li bottom top
    rect m1 [expr {$cx - 0.115}] $y1 [expr {$cx + 0.115}] $y2
    rect mcon [expr {$cx - 0.085}] [expr {max($y1, $bottom) + 0.06}] \
        [expr {$cx + 0.085}] [expr {min($y2, $top) - 0.06}]
}

# Via1 and via2 from a drain stripe up to m3
proc via_stack {cx y} {
    rect m1 [expr {$cx - 0.13}] [expr {$y - 0.16}] [expr {$cx + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$cx - 0.13}] [expr {$y - 0.13}] [expr {$cx + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$cx - 0.15}] [expr {$y - 0.20}] [expr {$cx + 0.15}] [expr {$y + 0.20}]
    rect via2 [expr {$cx - 0.14}] [expr {$y - 0.14}] [expr {$cx + 0.14}] [expr {$y + 0.14}]
}

# Two li rails joining the gate contacts, and an m1 riser to the gate track
proc gate {x rails rail_ends riser_ends track} {
    foreach y $rails end $rail_ends {
        rect li [expr {$x - 0.30}] $y $end [expr {$y + 0.17}]
        rect mcon [expr {$x - 0.255}] $y [expr {$x - 0.085}] [expr {$y + 0.17}]
    }
    rect m1 [expr {$x - 0.30}] [lindex $riser_ends 0] [expr {$x - 0.04}] [lindex $riser_ends 1]
    rect via1 [expr {$x - 0.30}] [expr {[lindex $track 0] + 0.07}] \
        [expr {$x - 0.04}] [expr {[lindex $track 1] - 0.07}]
}

# ------------------------------------------------------------------------------
# One leg
# ------------------------------------------------------------------------------

proc leg {index x} {
    global p_width n_width finger nmos_x nmos_y p_li p_top n_li n_top
    global pg_track ng_track vdd_strap vss_strap p_drain p_source n_drain n_source bus_y

    # Devices
    box values ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 xmp$index \
        w $p_width l 0.15 nf 6 guard 0 viagate 0 viasrc 0 viadrn 0
    set xn [expr {$x + $nmos_x}]
    box values ${xn}um ${nmos_y}um ${xn}um ${nmos_y}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmn$index \
        w $n_width l 0.15 nf 2 guard 0 viagate 0 viasrc 0 viadrn 0
    set n_rail [expr {$nmos_y + $n_top}]
    set n_span [list [expr {$nmos_y + [lindex $n_li 0]}] [expr {$nmos_y + [lindex $n_li 1]}]]

    # Gates, on the contact rows the generator draws
    gate $x [list 0.095 $p_top] [list [expr {$x + 2.65}] [expr {$x + 3.13}]] \
        [list 0.035 [lindex $pg_track 1]] $pg_track
    gate $x [list $n_rail [expr {$nmos_y + 0.08}]] [list [expr {$xn + 1.03}] [expr {$xn + 0.55}]] \
        [list [lindex $ng_track 0] [expr {$n_rail + 0.23}]] $ng_track

    # PMOS sources
    set vdd_edge [expr {[lindex $vdd_strap 0] + 0.05}]
    lassign $p_source below above
    foreach k {0 2 4} {
        set cx [expr {$x + 0.325 + $k * $finger}]
        stripe $cx 0.00 $below $p_li
        stripe $cx $above $vdd_edge $p_li
    }
    stripe [expr {$x + 0.325 + 6 * $finger}] 0.00 $vdd_edge $p_li   ;# riser for the lower ends
    rect m1 [expr {$x + 0.21}] 0.00 [expr {$x + 3.32}] 0.34

    # NMOS sources
    set vss_edge [expr {[lindex $vss_strap 1] - 0.05}]
    set strap_top [expr {$n_rail + 0.29}]
    lassign $n_source below above
    set cx [expr {$xn + 0.145}]
    stripe $cx $vss_edge [expr {$nmos_y + $below}] $n_span
    stripe $cx [expr {$nmos_y + $above}] $strap_top $n_span
    stripe [expr {$xn + 1.105}] $vss_edge $strap_top $n_span        ;# riser for the upper ends
    rect m1 [expr {$xn + 0.03}] [expr {$n_rail - 0.05}] [expr {$xn + 1.22}] $strap_top

    # PMOS drains
    foreach k {1 3 5} {
        set cx [expr {$x + 0.325 + $k * $finger}]
        stripe $cx {*}$p_drain $p_li
        via_stack $cx $bus_y
    }

    # NMOS drain and its m3 riser to the bus
    set cx [expr {$xn + 0.625}]
    lassign $n_drain bottom top
    set via_y [expr {$nmos_y + $top - 0.16}]           ;# upper end, for a shorter riser
    stripe $cx [expr {$nmos_y + $bottom}] [expr {$nmos_y + $top}] $n_span
    via_stack $cx $via_y
    rect m3 [expr {$cx - 0.17}] [expr {$via_y - 0.20}] [expr {$cx + 0.17}] $bus_y
}

for {set index 0} {$index < 10} {incr index} {
    leg $index [expr {$index * $pitch}]
}

# ------------------------------------------------------------------------------
# Supply straps and wells
# ------------------------------------------------------------------------------

lassign $vdd_strap y1 y2
rect nwell $left 0 $right [expr {$y2 + 0.10}]
rect nsd [expr {$left + 0.30}] [expr {$y1 + 0.20}] [expr {$right - 0.30}] [expr {$y2 - 0.20}]
rect li [expr {$left + 0.30}] [expr {$y1 + 0.20}] [expr {$right - 0.30}] [expr {$y2 - 0.20}]
rect nsc [expr {$left + 0.50}] [expr {$y1 + 0.415}] [expr {$right - 0.50}] [expr {$y1 + 0.585}]
rect mcon [expr {$left + 0.50}] [expr {$y1 + 0.415}] [expr {$right - 0.50}] [expr {$y1 + 0.585}]
rect m1 $left $y1 $right $y2

lassign $vss_strap y1 y2
rect psd [expr {$left + 0.10}] [expr {$y1 + 0.20}] [expr {$right - 0.10}] [expr {$y2 - 0.20}]
rect li [expr {$left + 0.10}] [expr {$y1 + 0.20}] [expr {$right - 0.10}] [expr {$y2 - 0.20}]
rect psc [expr {$left + 0.30}] [expr {$y1 + 0.415}] [expr {$right - 0.30}] [expr {$y1 + 0.585}]
rect mcon [expr {$left + 0.30}] [expr {$y1 + 0.415}] [expr {$right - 0.30}] [expr {$y1 + 0.585}]
rect m1 $left $y1 $right $y2

# ------------------------------------------------------------------------------
# Gate tracks and pad bus
# ------------------------------------------------------------------------------

# Each tap group owns one piece of each gate track, over its own legs.
foreach group $groups {
    lassign $group pg ng first last
    set x1 [expr {$first * $pitch - 0.45}]
    set x2 [expr {($last + 1) * $pitch - 0.65}]
    rect m2 $x1 [lindex $pg_track 0] $x2 [lindex $pg_track 1]
    rect m2 $x1 [lindex $ng_track 0] $x2 [lindex $ng_track 1]
}

# Pad bus, from the first drain to the last
set half [expr {$bus_width / 2}]
set bus_x [list [expr {0.325 + $finger - 0.17}] [expr {9 * $pitch + 0.325 + 5 * $finger + 0.17}]]
rect m3 [lindex $bus_x 0] [expr {$bus_y - $half}] [lindex $bus_x 1] [expr {$bus_y + $half}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

port_label pad m3 [lindex $bus_x 0] [expr {$bus_y - $half}] [expr {[lindex $bus_x 0] + 1.00}] [expr {$bus_y + $half}]
foreach group $groups {
    lassign $group pg ng first last
    set x1 [expr {$first * $pitch - 0.45}]
    port_label $pg m2 $x1 [lindex $pg_track 0] [expr {$x1 + 0.40}] [lindex $pg_track 1]
    port_label $ng m2 $x1 [lindex $ng_track 0] [expr {$x1 + 0.40}] [lindex $ng_track 1]
}
port_label vdd m1 $left [lindex $vdd_strap 0] [expr {$left + 1.00}] [lindex $vdd_strap 1]
port_label vss m1 $left [lindex $vss_strap 0] [expr {$left + 1.00}] [lindex $vss_strap 1]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write build/layout/tx_driver.gds
quit -noprompt
