# Run by make layout in build/layout, which names the GDS in BANK_GDS

set pitch 34.0            ;# cap_cmim unit pitch, 30 um units
set columns 16
set rows 11
set strap 20.0            ;# top-plate strap and drop width on TopMetal2
set track 30.0            ;# join track width on TopMetal1
set track_pitch 32.0
set finger 0.51           ;# finger pitch of the kit's MOS generator
set band {3 2.4 4 2.4 5 2.5 6 7.5}  ;# via bands of the switch stacks, three rows of TopVia2

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    global flip
    if {$flip} {
        lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Contacts from metal lo up to metal hi, one band each, stacked along y, with
# each metal grown 0.45 um around its contacts for the TopVia1 enclosure
proc stack {x1 x2 y lo hi direction {tall {}}} {
    set heights [dict merge {1 1.2 2 1.2 3 1.2 4 1.2 5 2.5 6 3.5} $tall]
    set names {1 via1 2 via2 3 via3 4 via4 5 via5 6 via6}
    set bands {}
    for {set level $lo} {$level < $hi} {incr level} {
        set next [expr {$y + $direction * [dict get $heights $level]}]
        set y1 [expr {min($y, $next)}]
        set y2 [expr {max($y, $next)}]
        foreach metal [list $level [expr {$level + 1}]] {
            rect m$metal [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
        }
        lappend bands [dict get $names $level] $y1 $y2
        set y $next
    }
    foreach {contact y1 y2} $bands {
        rect $contact $x1 $y1 $x2 $y2
    }
    return $y
}

# DEVICE CELLS
proc device {name generator parameters} {
    cellname create $name
    load $name
    box values 0 0 0 0
    $generator $parameters
    save $name
}

device switch sg13g2::sg13_lv_nmos_draw \
    [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 5 l 0.13 nf 30 conn_gates 1 guard 1}]
device stage_p sg13g2::sg13_lv_pmos_draw \
    [dict merge [sg13g2::sg13_lv_pmos_defaults] {w 5 l 0.13 nf 8 conn_gates 1 guard 1}]
device stage_n sg13g2::sg13_lv_nmos_draw \
    [dict merge [sg13g2::sg13_lv_nmos_defaults] {w 5 l 0.13 nf 4 conn_gates 1 guard 1}]
device unit sg13g2::cap_cmim_draw \
    [dict merge [sg13g2::cap_cmim_defaults] {w 30 l 30}]

cellname create bank
load bank
set flip 0

proc place {cell x y} {
    global flip
    if {$flip} {
        box values [expr {-$x}]um [expr {-$y}]um [expr {-$x}]um [expr {-$y}]um
        getcell $cell 180 child 0 0
    } else {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0
    }
}

# Source and drain strips of a placed device: strips of one parity get Via2 and a
# Metal3 finger that runs out to the given edge (north 1, south -1). Each finger
# covers only its own half of the strip, so that drain and source fingers never
# run side by side on Metal3 and add no capacitance across the switch.
proc comb {x y fingers parity direction edge} {
    global finger
    for {set i $parity} {$i <= $fingers} {incr i 2} {
        set xs [expr {$x + ($i - $fingers / 2.0) * $finger}]
        if {$direction > 0} {
            rect via2 [expr {$xs - 0.1}] [expr {$y + 0.3}] [expr {$xs + 0.1}] [expr {$y + 2.3}]
            rect m3 [expr {$xs - 0.145}] [expr {$y + 0.25}] [expr {$xs + 0.145}] $edge
        } else {
            rect via2 [expr {$xs - 0.1}] [expr {$y - 2.3}] [expr {$xs + 0.1}] [expr {$y - 0.3}]
            rect m3 [expr {$xs - 0.145}] $edge [expr {$xs + 0.145}] [expr {$y - 0.25}]
        }
    }
}

# Metal1 tab on a guard ring side, stacked up to Metal4 (west -1, east 1)
proc ring_tab {x y half side} {
    set inner [expr {$x + $side * ($half - 0.16)}]
    set outer [expr {$x + $side * ($half + 2.9)}]
    set x1 [expr {min($inner, $outer)}]
    set x2 [expr {max($inner, $outer)}]
    rect m1 $x1 [expr {$y - 1.8}] $x2 [expr {$y + 1.8}]
    set xa [expr {$x + $side * ($half + 0.9)}]
    set xb [expr {$x + $side * ($half + 2.9)}]
    stack [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] [expr {$y - 1.8}] 1 4 1
    return [list [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]]
}

# CAPACITOR ARRAY
# Path k owns columns k and 15-k, so every path's centroid is the array's centre.
proc column_path {column} {
    return [expr {$column < 8 ? $column : 15 - $column}]
}

for {set c 0} {$c < $columns} {incr c} {
    set x [expr {($c - ($columns - 1) / 2.0) * $pitch}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {($r - ($rows - 1) / 2.0) * $pitch}]
        place unit $x $y
        rect via6 [expr {$x - 9}] [expr {$y - 13}] [expr {$x + 9}] [expr {$y + 13}]
    }
}

# Dummies are plates without MIM, each linked to the plate beside it toward the
# array. They stay under 30 um so that Metal5 and TopMetal1 need no slits.
set edge_x [expr {($columns + 1) / 2.0 * $pitch}]
set edge_y [expr {($rows + 1) / 2.0 * $pitch}]
for {set c -1} {$c <= $columns} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        if {$c >= 0 && $c < $columns && $r >= 0 && $r < $rows} continue
        set x [expr {($c - ($columns - 1) / 2.0) * $pitch}]
        set y [expr {($r - ($rows - 1) / 2.0) * $pitch}]
        rect m5 [expr {$x - 14.5}] [expr {$y - 14.5}] [expr {$x + 14.5}] [expr {$y + 14.5}]
        rect m6 [expr {$x - 14.5}] [expr {$y - 14.5}] [expr {$x + 14.5}] [expr {$y + 14.5}]
        rect via5 [expr {$x - 2}] [expr {$y - 2}] [expr {$x + 2}] [expr {$y + 2}]
        if {$c < 0 || $c >= $columns} {
            set inward [expr {$c < 0 ? 1 : -1}]
            set x1 [expr {$x + $inward * 14}]
            set x2 [expr {$x + $inward * 20}]
            rect m5 [expr {min($x1, $x2)}] [expr {$y - 5}] [expr {max($x1, $x2)}] [expr {$y + 5}]
        } else {
            set inward [expr {$r < 0 ? 1 : -1}]
            set y1 [expr {$y + $inward * 14}]
            set y2 [expr {$y + $inward * 20}]
            rect m5 [expr {$x - 5}] [expr {min($y1, $y2)}] [expr {$x + 5}] [expr {max($y1, $y2)}]
        }
    }
}

# Bottom plates joined in the gaps between units
set array_x [expr {($columns - 1) / 2.0 * $pitch + 15.6}]
set array_y [expr {($rows - 1) / 2.0 * $pitch + 15.6}]
rect m5 -$array_x -$array_y $array_x $array_y

# Ground returns: 20 um straps from every side dummy to a bus on each side
foreach side {-1 1} {
    set inner [expr {$side * ($edge_x + 14)}]
    set outer [expr {$side * ($edge_x + 30)}]
    for {set r -1} {$r <= $rows} {incr r} {
        set y [expr {($r - ($rows - 1) / 2.0) * $pitch}]
        rect m5 [expr {min($inner, $outer)}] [expr {$y - 10}] [expr {max($inner, $outer)}] [expr {$y + 10}]
    }
    set x1 [expr {$side * ($edge_x + 30)}]
    set x2 [expr {$side * ($edge_x + 50)}]
    rect m5 [expr {min($x1, $x2)}] [expr {-$edge_y - 10}] [expr {max($x1, $x2)}] [expr {$edge_y + 10}]
}

# SIDES
# The south side holds the input set on rx, the north side the output set on vx,
# drawn as the south side turned by 180 degrees.
set channel_top [expr {-$edge_y - 14.8 - 3.2}]
set channel_bottom [expr {$channel_top - 8 * $track_pitch + ($track_pitch - $track)}]

proc side {bus gate} {
    global columns pitch strap track track_pitch channel_top channel_bottom edge_x

    # Join tracks, one a path, each the full array width
    set x_left [expr {-($columns - 1) / 2.0 * $pitch - $strap / 2}]
    for {set k 0} {$k < 8} {incr k} {
        set top [expr {$channel_top - $k * $track_pitch}]
        rect m6 $x_left [expr {$top - $track}] [expr {-$x_left}] $top
        foreach c [list $k [expr {15 - $k}]] {
            set x [expr {($c - ($columns - 1) / 2.0) * $pitch}]
            rect via6 [expr {$x - 9}] [expr {$top - $track + 1}] [expr {$x + 9}] [expr {$top - 1}]
        }
    }

    # Input slots
    set drop_end [expr {$channel_bottom - 3}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($k - ($columns - 1) / 2.0) * $pitch}]
        slot $x $drop_end $k $bus $gate
    }

    # Rails, full width
    global y_stage rail_x y_switch band
    rect m5 [expr {-$rail_x - 10}] [expr {$y_stage - 11}] [expr {$rail_x + 10}] [expr {$y_stage - 8}]
    rect m4 [expr {-$rail_x - 10}] [expr {$y_stage - 17}] [expr {$rail_x + 10}] [expr {$y_stage - 14}]

    # Bus
    set bus_top [expr {$y_switch - 3.2 - [dict get $band 3] - [dict get $band 4] - [dict get $band 5]}]
    set bus_bottom [expr {$bus_top - 20}]
    set x0 [expr {-($columns - 1) / 2.0 * $pitch - 12}]
    rect m7 $x0 $bus_bottom -5 $bus_top
    pin $bus m7 $x0 $bus_bottom [expr {$x0 + 10}] $bus_top
}

proc slot {x drop_end k bus gate} {
    global finger y_switch band

    # Switch, path to the north, bus to the south
    set rise [expr {[dict get $band 3] + [dict get $band 4] + [dict get $band 5] + [dict get $band 6]}]
    set y_switch [expr {$drop_end - 0.6 - $rise - 3.2}]
    place switch $x $y_switch
    set collector [expr {$y_switch + 3.2}]
    comb $x $y_switch 30 1 1 [expr {$collector + 0.5}]
    comb $x $y_switch 30 0 -1 [expr {$y_switch - 3.7}]
    rect m3 [expr {$x - 8}] $collector [expr {$x + 8}] [expr {$collector + 0.6}]
    set top [stack [expr {$x - 8}] [expr {$x + 8}] $collector 3 7 1 $band]
    rect m6 [expr {$x - 8}] [expr {$collector + [dict get $band 3] + [dict get $band 4]}] [expr {$x + 8}] $top
    rect m7 [expr {$x - 10}] [expr {$top - [dict get $band 6]}] [expr {$x + 10}] $drop_end

    set collector [expr {$y_switch - 3.2}]
    rect m3 [expr {$x - 8}] [expr {$collector - 0.6}] [expr {$x + 8}] $collector
    set bottom [stack [expr {$x - 8}] [expr {$x + 8}] $collector 3 7 -1 $band]
    rect m6 [expr {$x - 8}] $bottom [expr {$x + 8}] [expr {$collector - [dict get $band 3] - [dict get $band 4]}]

    # Switch body to vss
    set vss_tab [ring_tab $x $y_switch 8.24 -1]

    # Gate route from the last stage
    rect m2 [expr {$x + 7.295}] [expr {$y_switch - 2.865}] [expr {$x + 11.5}] [expr {$y_switch - 2.575}]
    rect m2 [expr {$x + 10.5}] [expr {$y_switch - 2.865}] [expr {$x + 11.5}] [expr {$y_switch - 2.2}]
    global y_stage
    set y_stage [expr {$bottom - 20 - 8}]
    rect m2 [expr {$x + 13}] [expr {$y_stage + 5.2}] [expr {$x + 14}] [expr {$y_switch - 2.2}]
    rect m2 [expr {$x + 10.5}] [expr {$y_switch - 3.2}] [expr {$x + 14}] [expr {$y_switch - 2.2}]

    # Last stage, nmos to the west, pmos to the east
    set x_n [expr {$x - 5}]
    set x_p [expr {$x + 3}]
    place stage_n $x_n $y_stage
    place stage_p $x_p $y_stage
    set output [expr {$y_stage + 3.7}]
    comb $x_n $y_stage 4 0 1 [expr {$output + 0.5}]
    comb $x_p $y_stage 8 0 1 [expr {$output + 0.5}]
    rect m3 [expr {$x_n - 1.5}] $output [expr {$x + 14}] [expr {$output + 1.5}]
    rect via2 [expr {$x + 13}] $output [expr {$x + 14}] [expr {$output + 1.5}]

    # Inputs joined on Metal2 under the stages
    rect m2 [expr {$x_n - 1.02}] [expr {$y_stage - 2.865}] [expr {$x_p + 2.04}] [expr {$y_stage - 2.575}]
    rect m2 [expr {$x - 1.5}] [expr {$y_stage - 2.865}] [expr {$x - 0.5}] [expr {$y_stage - 30}]
    pin $gate$k m2 [expr {$x - 1.5}] [expr {$y_stage - 30}] [expr {$x - 0.5}] [expr {$y_stage - 28}]

    # Sources to the rails: vss on Metal5 above vdd on Metal4
    set source [expr {$y_stage - 4.0}]
    comb $x_n $y_stage 4 1 -1 $source
    comb $x_p $y_stage 8 1 -1 $source
    set vss_top [expr {$y_stage - 8}]
    set vdd_top [expr {$y_stage - 14}]
    rect m3 [expr {$x_n - 1.0}] [expr {$vss_top - 3}] [expr {$x_n + 1.0}] $source
    stack [expr {$x_n - 1.0}] [expr {$x_n + 1.0}] [expr {$vss_top - 3}] 3 5 1
    rect m3 [expr {$x_p - 2.0}] [expr {$vdd_top - 3}] [expr {$x_p + 2.0}] $source
    stack [expr {$x_p - 2.0}] [expr {$x_p + 2.0}] [expr {$vdd_top - 3}] 3 4 1

    # Bodies: switch and nmos to vss, pmos well to vdd
    lassign $vss_tab a b
    rect m4 $a [expr {$vss_top - 3}] $b [expr {$y_switch + 1.8}]
    rect via4 $a [expr {$vss_top - 3}] $b $vss_top
    ring_tab $x_n $y_stage 1.61 -1
    lassign [ring_tab $x_p $y_stage 2.63 1] a b
    rect m4 $a [expr {$vdd_top - 3}] $b [expr {$y_stage + 1.8}]
}

# Top-plate straps, each column from the south drops to the north drops
set drop_end [expr {$channel_bottom - 3}]
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {($c - ($columns - 1) / 2.0) * $pitch}]
    rect m7 [expr {$x - $strap / 2}] $drop_end [expr {$x + $strap / 2}] [expr {-$drop_end}]
}

set rail_x [expr {$edge_x + 70}]
side rx gin
set flip 1
side vx gout
set flip 0

# Bank ground on vss
# The bottom plates share one die ground with the switch bodies, so the capacitance that Magic
# puts on the substrate lands on the plates' own net. Each return bus runs on to both vss rails.
foreach side {-1 1} {
    set x1 [expr {$side * ($edge_x + 30)}]
    set x2 [expr {$side * ($edge_x + 50)}]
    rect m5 [expr {min($x1, $x2)}] [expr {$y_stage - 11}] [expr {max($x1, $x2)}] [expr {-$y_stage + 11}]
}

# Supplies: each side's rails joined to the other's around the array
rect m5 [expr {-$rail_x - 10}] [expr {$y_stage - 11}] [expr {-$rail_x}] [expr {-$y_stage + 11}]
rect m4 [expr {$rail_x}] [expr {$y_stage - 17}] [expr {$rail_x + 10}] [expr {-$y_stage + 17}]
pin vss m5 [expr {-$rail_x - 10}] [expr {$y_stage - 11}] [expr {-$rail_x}] [expr {$y_stage - 8}]
pin vdd m4 [expr {$rail_x}] [expr {$y_stage - 17}] [expr {$rail_x + 10}] [expr {$y_stage - 14}]

save bank
gds write $env(BANK_GDS)
quit -noprompt
