# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_array.tcl

set out_dir build/layout
file mkdir $out_dir
set device_dir $out_dir/devices
file mkdir $device_dir
addpath $device_dir
drc off
snap internal

# geometry in um, drawn on the 5 nm internal grid

proc um {x} { return [expr {int(round($x * 200.0))}] }

# centres snap to the grid first, so that a cut keeps its full width
proc snap_grid {x} { return [expr {round($x * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts with their landing pads (layer, width, height)
array set via_rule {
    via1 {via1 0.26 0.26 metal1 0.26 0.32 metal2 0.26 0.32}
    via2 {via2 0.28 0.28 metal2 0.28 0.38 metal3 0.5 0.5}
    track {via2 0.28 0.28 metal2 0.38 0.28 metal3 0.5 0.5}
    via3 {via3 0.32 0.32 metal3 0.38 0.38 metal4 0.5 0.5}
    via4 {via4 1.18 1.18 metal4 1.2 1.2 metal5 1.6 1.6}
}

proc via {name x y} {
    global via_rule
    set x [snap_grid $x]
    set y [snap_grid $y]
    foreach {layer width height} $via_rule($name) {
        set w [expr {$width / 2.0}]
        set h [expr {$height / 2.0}]
        rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
}

proc stack {from to x y} {
    set order {metal1 metal2 metal3 metal4 metal5}
    set names {via1 via2 via3 via4}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        via [lindex $names $i] $x $y
    }
}

proc hwire {layer x1 x2 y width} {
    set y [snap_grid $y]
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set x [snap_grid $x]
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# device generators

proc generate {device params} {
    global device_dir
    load dac_scratch
    box values 0 0 0 0
    set inst [magic::gencell_create $device sky130 $params]
    set cell [instance list celldef $inst]
    select cell $inst
    delete
    load $cell
    save $device_dir/$cell
    load dac_scratch
    return $cell
}

# contact centres of a generated transistor, read back from its saved view:
# source and drain columns (x) and gate contacts (x y), in um about the device centre
proc mos_pins {cell} {
    global device_dir
    set file [open $device_dir/$cell.mag]
    set layer ""
    set columns {}
    set gates {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "viali" || ![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set x [expr {($x1 + $x2) / 400.0}]
        set y [expr {($y1 + $y2) / 400.0}]
        if {abs($y) < 0.01} {
            lappend columns $x
        } else {
            lappend gates [list $x $y]
        }
    }
    close $file
    return [list [lsort -real $columns] $gates]
}

# unit capacitor: the generator's 1 um cap, with its bottom-plate end contact removed
# so that the bottom plate stays on metal3 and only the top plate reaches metal4

set cap_cell [generate sky130_fd_pr__cap_mim_m3_1 {w 1 l 1 wmin 1 lmin 1}]
load $cap_cell
box values -6 -400 600 400
erase metal3
erase via3
erase metal4
set cap_x -0.73

# unit cell, 2.6 x 5.8 um, with its bottom plate on metal3 from the track zone up to the
# cap. Odd rows are flipped, so rows meet cap to cap or track zone to track zone and no
# strip faces another row's bottom plates. capm.11 (1.34 um from a cap to unrelated
# metal3) sets both pitches.
set pitch_x 2.6
set pitch_y 5.8
set cap_y 4.5
set strip_y 4.5
set strip_width 0.9
set track_y0 0.45
set track_pitch 0.42
set track_width 0.28

proc row_y {r local} {
    global pitch_y
    set base [expr {($r - ($r & 1)) * $pitch_y}]
    if {$r & 1} { return [expr {$base + 2 * $pitch_y - $local}] }
    return [expr {$base + $local}]
}

proc place_unit {cell x r} {
    if {$r & 1} {
        set y [row_y $r 0]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $cell v child 0 0 parent [um $x] [um $y]
    } else {
        place $cell $x [row_y $r 0]
    }
}

load dac_unit
place $cap_cell [expr {1.3 - $cap_x}] $cap_y
rect metal3 1.0 0.2 1.6 [expr {$cap_y - 0.6}]
save $device_dir/dac_unit

load dac_unit_short
place $cap_cell [expr {1.3 - $cap_x}] $cap_y
save $device_dir/dac_unit_short

# placement map

# rows pair cap to cap within one side, H with L, so a half gains from its neighbour row
# exactly what the other half gains. The upper sixteen rows mirror the lower sixteen.
set row_class {ph pl nl nh nh nl pl ph pl ph nh nl nl nh ph pl}
set row_class [concat $row_class [lreverse $row_class]]
set rows 32
set columns 64

# Each half fills four mirrored row pairs of its class. Whole rows go to the 256-unit group
# (the pairs nearest and farthest from the centre) and to the 128-unit group, so that a row
# carries one bottom-plate track rather than one for every group. Every row, and so every
# group, then has two ends facing the ring, in proportion to the weights down to 128 units.
array set pair_group {0 8 1 7 2 rest 3 8}

# rest rows: the 64-, 32- and 16-unit groups spread over the row by their distance from the
# centre. The row farther from the bank takes the 8-unit group on the remaining slots, and
# the row nearer the bank takes the small groups there, moved next to its band.
proc spread {slot last} {
    set v [expr {$slot < 32 ? 31 - $slot : $slot - 32}]
    if {$v % 2} { return 6 }
    if {$v % 4 == 2} { return 5 }
    if {$v % 8 == 4} { return 4 }
    return $last
}
set small_order {2 1 2 0 d 2 1 2}

proc swap_slots {name a b} {
    upvar $name row
    set keep [lindex $row $a]
    lset row $a [lindex $row $b]
    lset row $b $keep
}

# slots listed from the band's end of the row
proc rest_row {near_bank} {
    global columns small_order
    set row {}
    for {set s 0} {$s < $columns} {incr s} {
        lappend row [spread $s [expr {$near_bank ? "s" : 3}]]
    }
    if {!$near_bank} { return $row }

    set free {}
    for {set s 9} {$s < $columns} {incr s} {
        if {[lindex $row $s] eq "s"} { lappend free $s }
    }
    for {set s 1} {$s <= 8} {incr s} {
        if {[lindex $row $s] ne "s"} {
            swap_slots row $s [lindex $free 0]
            set free [lrange $free 1 end]
        }
    }
    foreach s {1 2 3 4 5 6 7 8} g $small_order { lset row $s $g }

    # ends: one for the 32-unit group and one for the 16-unit group, each traded with the
    # nearest slot of its group
    foreach end [list 0 [expr {$columns - 1}]] g {5 4} {
        set best ""
        for {set s 9} {$s < $columns - 1} {incr s} {
            if {[lindex $row $s] eq $g && ($best eq "" || abs($s - $end) < abs($best - $end))} {
                set best $s
            }
        }
        swap_slots row $end $best
    }
    return $row
}

array set group_of {}
array set class_of {}
foreach class {ph pl nh nl} {
    set lower {}
    set upper {}
    for {set r 0} {$r < $rows} {incr r} {
        if {[lindex $row_class $r] ne $class} continue
        set class_of($r) $class
        if {$r < $rows / 2} { set lower [linsert $lower 0 $r] } else { lappend upper $r }
    }
    # the P bank lies below the array and the N bank above it
    set bank_upper [expr {[string index $class 0] eq "n"}]
    foreach pair {0 1 2 3} {
        foreach r [list [lindex $lower $pair] [lindex $upper $pair]] is_upper {0 1} {
            set g $pair_group($pair)
            if {$g ne "rest"} {
                set row [lrepeat $columns $g]
            } else {
                set row [rest_row [expr {$is_upper == $bank_upper}]]
            }
            # P bands lie left of the array and N bands right of it
            if {!$bank_upper} {
                for {set s 0} {$s < $columns} {incr s} { set group_of($r,$s) [lindex $row $s] }
            } else {
                for {set s 0} {$s < $columns} {incr s} { set group_of($r,[expr {$columns - 1 - $s}]) [lindex $row $s] }
            }
        }
    }
}

proc side_of {class} { return [string index $class 0] }

# switches

set switch_width(in,h) {8 20 7 10 6 5 5 2.5 4 1.25 3 0.63 2 0.42 1 0.42 0 0.42 d 0.42}
set switch_width(in,l) {8 5 7 2.5 6 1.25 5 0.63 4 0.42 3 0.42 2 0.42 1 0.42 0 0.42 d 0.42}
set switch_width(p,h) {8 32 7 16 6 8 5 4 4 2 3 1 2 0.5 1 0.42 0 0.42 d 0.42}
set switch_width(p,l) {8 32 7 16 6 8 5 4 4 2 3 1 2 0.5 1 0.42 0 0.42}
set switch_width(n,h) {8 12 7 6 6 3 5 1.5 4 0.75 3 0.42 2 0.42 1 0.42 0 0.42}
set switch_width(n,l) {8 12 7 6 6 3 5 1.5 4 0.75 3 0.42 2 0.42 1 0.42 0 0.42 d 0.42}

# fingers of at most 5 um, which LVS merges back into the schematic's one device
array set device_cell {}
proc mos {model w} {
    global device_cell
    if {![info exists device_cell($model,$w)]} {
        set fingers [expr {int(ceil($w / 5.0 - 1e-9))}]
        set finger_w [expr {round(double($w) / $fingers * 200.0) * 0.005}]
        set cell [generate sky130_fd_pr__$model [list w $finger_w l 0.15 nf $fingers guard 0]]
        lassign [mos_pins $cell] columns gates
        set device_cell($model,$w) [list $cell $finger_w $columns $gates]
    }
    return $device_cell($model,$w)
}

# width from the gate riser to the drain riser
proc mos_span {model w} {
    lassign [mos $model $w] cell finger_w columns
    return [expr {[lindex $columns end] - [lindex $columns 0] + 3.35}]
}

proc mos_height {model w} {
    lassign [mos $model $w] cell finger_w
    return [expr {$finger_w + 1.0}]
}

# every switch size is generated before the top cell is opened
foreach key [array names switch_width] {
    set model [expr {[string match p,* $key] ? "pfet_01v8" : "nfet_01v8"}]
    foreach {g w} $switch_width($key) { mos $model $w }
}
foreach w {10 20} { mos nfet_01v8 $w }

# array and ring

load dac_array
box values 0 0 0 0

set core_right [expr {$columns * $pitch_x}]
set core_top [expr {$rows * $pitch_y}]
set ring_bottom [row_y -1 5.2]
set ring_top [row_y $rows 5.2]
set ring_left [expr {-$pitch_x}]
set ring_right [expr {$core_right + $pitch_x}]

# top-plate trunks on metal5 left of the ring, with the bottom-plate bands beyond them
set trunk_x(p) -3.8
set trunk_x(n) -7.0
set trunk_width 1.6
# a vss guard on metal3 between each band and the nearest top-plate metal
set guard_x(p) -9.0
set guard_x(n) [expr {$ring_right + 1.2}]
set band_x0(p) -10.4
set band_x0(n) [expr {$ring_right + 2.6}]
set band_step(p) -0.8
set band_step(n) 0.8

proc track_y {r t} {
    global track_y0 track_pitch
    return [row_y $r [expr {$track_y0 + $t * $track_pitch}]]
}

# every row's track set, in a fixed order
set group_order {8 7 6 5 4 3 2 1 0 d}
for {set r 0} {$r < $rows} {incr r} {
    set present {}
    for {set s 0} {$s < $columns} {incr s} { lappend present $group_of($r,$s) }
    set tracks($r) {}
    foreach g $group_order {
        if {$g in $present} { lappend tracks($r) $g }
    }
}

# a row's tracks spread over the seven places, a lone track in the middle of them
proc track_slot {r g} {
    global tracks
    set count [llength $tracks($r)]
    if {$count == 1} { return 3 }
    return [expr {round([lsearch $tracks($r) $g] * 6.0 / ($count - 1))}]
}

# band order: each side's twenty bottom-plate nets
set band(p) {}
set band(n) {}
foreach side {p n} {
    foreach half {h l} {
        foreach g $group_order { lappend band($side) $side$half$g }
    }
}
proc band_x {side net} {
    global band band_x0 band_step
    return [expr {$band_x0($side) + $band_step($side) * [lsearch $band($side) $net]}]
}

# core units and their bottom-plate taps
for {set r 0} {$r < $rows} {incr r} {
    for {set s 0} {$s < $columns} {incr s} {
        set x [expr {$s * $pitch_x}]
        place_unit dac_unit $x $r
        via track [expr {$x + 1.3}] [track_y $r [track_slot $r $group_of($r,$s)]]
    }
}

# bottom-plate tracks run out to the side's band, P to the left and N to the right
array set band_span {}
for {set r 0} {$r < $rows} {incr r} {
    set class $class_of($r)
    set side [side_of $class]
    set half [string index $class 1]
    foreach g $tracks($r) {
        set xs {}
        for {set s 0} {$s < $columns} {incr s} {
            if {$group_of($r,$s) eq $g} { lappend xs [expr {$s * $pitch_x + 1.3}] }
        }
        set net $side$half$g
        set bx [band_x $side $net]
        set y [track_y $r [track_slot $r $g]]
        if {$side eq "p"} {
            hwire metal2 [expr {$bx - 0.2}] [expr {[lindex $xs end] + 0.19}] $y $track_width
        } else {
            hwire metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$bx + 0.2}] $y $track_width
        }
        via track $bx $y
        lappend band_span($net) $y
    }
}

# top-plate strips on metal4, each reaching its own side's trunk
for {set r 0} {$r < $rows} {incr r} {
    set side [side_of $class_of($r)]
    set y [row_y $r $strip_y]
    set x_end [expr {$trunk_x($side) - 0.65}]
    hwire metal4 $x_end [expr {$ring_right - 0.1}] $y $strip_width
    via via4 $trunk_x($side) $y
}
foreach side {p n} {
    set ys {}
    for {set r 0} {$r < $rows} {incr r} {
        if {[side_of $class_of($r)] eq $side} { lappend ys [row_y $r $strip_y] }
    }
    set trunk_low($side) [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
}

# ring column units: both plates on their row's strip, so LVS drops them as shorted
for {set r 0} {$r < $rows} {incr r} {
    set y1 [row_y $r [expr {$cap_y - 0.6}]]
    set y2 [row_y $r [expr {$cap_y + 0.6}]]
    set y [row_y $r $strip_y]
    place_unit dac_unit_short $ring_left $r
    rect metal3 $ring_left $y1 [expr {$ring_left + 0.7}] $y2
    via via3 [expr {$ring_left + 0.26}] $y
    place_unit dac_unit_short $core_right $r
    rect metal3 [expr {$core_right + 1.9}] $y1 [expr {$core_right + 2.6}] $y2
    via via3 [expr {$core_right + 2.34}] $y
}

# ring rows below and above: both plates on vss through a tab under each cap
foreach r [list -1 $rows] {
    for {set s -1} {$s <= $columns} {incr s} {
        set x [expr {$s * $pitch_x}]
        place_unit dac_unit $x $r
        via via3 [expr {$x + 1.3}] [row_y $r 3.1]
        rect metal4 [expr {$x + 1.05}] [row_y $r 2.85] [expr {$x + 1.55}] [row_y $r $strip_y]
    }
    set ring_strip_y($r) [row_y $r $strip_y]
}

# one switch with its drain strap reaching x_drain; returns its terminals:
# gate join x, gate stub y, source riser x, gate riser x, source y, drain y
proc transistor {model w x_drain yc} {
    lassign [mos $model $w] cell finger_w columns gates
    set xc [expr {$x_drain - 0.6 - [lindex $columns end]}]
    place $cell $xc $yc
    set offset [expr {$finger_w >= 1.0 ? $finger_w / 4.0 : 0.0}]
    set y_source [expr {$yc - $offset}]
    set y_drain [expr {$yc + $offset}]

    # source and drain straps
    set x_gate [expr {$xc + [lindex $columns 0] - 0.55}]
    set x_source [expr {$x_gate - 0.8}]
    set x_riser [expr {$x_source - 0.8}]
    set k 0
    set drains {}
    set sources {}
    foreach column $columns {
        set x [expr {$xc + $column}]
        if {$k % 2} {
            via via1 $x $y_drain
            via via2 $x $y_drain
            lappend drains $x
        } else {
            via via1 $x $y_source
            lappend sources $x
        }
        incr k
    }
    hwire metal2 [expr {$x_source - 0.14}] [expr {[lindex $sources end] + 0.13}] $y_source 0.32
    via via2 $x_source $y_source
    hwire metal3 [expr {[lindex $drains 0] - 0.25}] [expr {$x_drain + 0.25}] $y_drain 0.5

    # gate contacts joined on metal1 at the left
    set top {}
    set bottom {}
    foreach gate $gates {
        lassign $gate gx gy
        if {$gy > 0} { lappend top $gx; set y_top $gy } else { lappend bottom $gx; set y_bottom $gy }
    }
    set y_top [expr {$yc + $y_top}]
    set y_bottom [expr {$yc + $y_bottom}]
    hwire metal1 [expr {$x_gate - 0.15}] [expr {$xc + [tcl::mathfunc::max {*}$top] + 0.145}] $y_top 0.23
    hwire metal1 [expr {$x_gate - 0.15}] [expr {$xc + [tcl::mathfunc::max {*}$bottom] + 0.145}] $y_bottom 0.23
    vwire metal1 $x_gate [expr {$y_bottom - 0.115}] [expr {$y_top + 0.31}] 0.3
    return [list $x_gate [expr {$y_top + 0.15}] $x_source $x_riser $y_source $y_drain]
}

# gate taken to a riser on metal3
proc gate_riser {terminals} {
    lassign $terminals x_gate y_top x_source x_riser
    via via1 $x_gate $y_top
    hwire metal2 [expr {$x_riser - 0.14}] [expr {$x_gate + 0.13}] $y_top 0.32
    via via2 $x_riser $y_top
}

proc riser {x y1 y2} {
    vwire metal3 $x [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}] 0.4
    via via2 $x $y2
}

proc bus {x1 x2 y} { hwire metal2 $x1 $x2 $y 0.4 }

# substrate and well taps with their metal2 rail
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    hwire $diff $x1 $x2 $y 0.5
    hwire $contact [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.17
    hwire locali [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.33
    hwire viali [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.17
    hwire metal1 [expr {$x1 + 0.15}] [expr {$x2 - 0.15}] $y 0.29
    hwire via1 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.26
}

# shared lines on metal3 at the far left join the two banks and the top-plate switches
set line_names {vcm gate_l vrefp vrefn vdd vss rp_dum rn_dum}
set line_x0 -28.0
foreach name $line_names {
    set line_x($name) [expr {$line_x0 - 1.6 * [lsearch $line_names $name]}]
}
array set line_low {}
array set line_high {}
proc line_tap {name x2 y} {
    global line_x line_low line_high
    bus [expr {$line_x($name) - 0.5}] $x2 $y
    via via2 $line_x($name) $y
    if {![info exists line_low($name)] || $y < $line_low($name)} { set line_low($name) $y }
    if {![info exists line_high($name)] || $y > $line_high($name)} { set line_high($name) $y }
}

# H groups whose input switches sample vcm, as in cells/dac_array.spice. Keep the H dummy first,
# beside the L dummy: the weight runs of the H groups leave the L dummy open, and an open plate
# passes the drive of the column beside it on to the top plate.
set vcm_groups {d 0 1}

# bank columns: the L groups, then the H groups on vcm in the order listed, which sit on the
# L rails, then the H groups on the input
set bank_order {}
foreach g $group_order { lappend bank_order [list l $g l] }
foreach g $vcm_groups { lappend bank_order [list h $g l] }
foreach g $group_order {
    if {$g ni $vcm_groups} { lappend bank_order [list h $g h] }
}

# one bank per side: input switches nearest the array, then the vrefn and the vrefp switches
proc bank {side y0 direction stair_y} {
    global switch_width bank_order

    set columns {}
    foreach entry $bank_order {
        lassign $entry half g rails
        set devices {}
        foreach {kind model} {in nfet_01v8 n nfet_01v8 p pfet_01v8} {
            set widths $switch_width($kind,$half)
            if {[dict exists $widths $g]} {
                lappend devices $kind $model [dict get $widths $g]
            } else {
                lappend devices $kind $model 0
            }
        }
        lappend columns [list $half $g $devices $rails]
    }

    # row heights
    foreach kind {in n p} { set height($kind) 0 }
    foreach column $columns {
        foreach {kind model w} [lindex $column 2] {
            if {$w > 0} { set height($kind) [expr {max($height($kind), [mos_height $model $w])}] }
        }
    }

    # levels, measured from the array side
    set level(src) 0.6
    set level(gate) 1.4
    set level(in) [expr {2.4 + $height(in) / 2.0}]
    set level(tap_in) [expr {$level(in) + $height(in) / 2.0 + 0.6}]
    set level(vrefn) [expr {$level(tap_in) + 1.0}]
    set level(n) [expr {$level(vrefn) + 0.8 + $height(n) / 2.0}]
    set level(tap_n) [expr {$level(n) + $height(n) / 2.0 + 0.6}]
    set level(vrefp) [expr {$level(tap_n) + 1.0}]
    set level(well) [expr {$level(vrefp) + 0.7}]
    set level(p) [expr {$level(well) + 1.2 + $height(p) / 2.0}]
    set level(tap_p) [expr {$level(p) + $height(p) / 2.0 + 0.8}]
    set level(well_end) [expr {$level(tap_p) + 0.7}]
    set level(rp_dum) [expr {$level(well_end) + 1.0}]
    set level(rn_dum) [expr {$level(rp_dum) + 0.8}]
    foreach key [array names level] {
        set y($key) [expr {$y0 + $direction * $level($key)}]
    }

    set x 4.0
    set x_start $x
    set half_start(l) $x
    set index 0
    foreach column $columns {
        lassign $column half g devices rails
        if {$rails eq "h" && ![info exists half_start(h)]} {
            set half_end(l) [expr {$x - 0.6}]
            set x [expr {$x + 1.0}]
            set half_start(h) $x
        }
        set span 0
        foreach {kind model w} $devices {
            if {$w > 0} { set span [expr {max($span, [mos_span $model $w])}] }
        }
        set x_drain [expr {$x + $span - 0.4}]
        set net $side$half$g

        # staircase from the band down to the drop
        set bx [band_x $side $net]
        set sy [lindex $stair_y $index]
        hwire metal2 [expr {min($bx, $x_drain) - 0.2}] [expr {max($bx, $x_drain) + 0.2}] $sy 0.4
        via via2 $bx $sy
        via via2 $x_drain $sy
        set drop_end $sy

        foreach {kind model w} $devices {
            if {$w == 0} continue
            set terminals [transistor $model $w $x_drain $y($kind)]
            lassign $terminals x_gate y_top x_source x_riser y_source y_drain
            set drop_end $y_drain
            switch $kind {
                in {
                    riser $x_source $y_source $y(src)
                    gate_riser $terminals
                    riser $x_riser $y_top $y(gate)
                }
                n - p {
                    riser $x_source $y_source $y(vref$kind)
                    if {$g eq "d"} {
                        gate_riser $terminals
                        riser $x_riser $y_top $y(r${kind}_dum)
                        set dum_x(r${kind}_dum) $x_riser
                    } else {
                        pin r${kind}_$side$half$g metal1 $x_gate $y($kind)
                    }
                }
            }
        }
        vwire metal3 $x_drain [expr {min($sy, $drop_end) - 0.25}] [expr {max($sy, $drop_end) + 0.25}] 0.4
        set x [expr {$x + $span + 0.8}]
        incr index
    }
    set x_end [expr {$x - 0.6}]
    set half_end(h) $x_end

    # rails
    line_tap vcm $half_end(l) $y(src)
    line_tap gate_l $half_end(l) $y(gate)
    bus $half_start(h) $x_end $y(src)
    bus $half_start(h) $x_end $y(gate)
    pin vin$side metal2 [expr {$x_end - 0.05}] $y(src)
    pin gate_$side metal2 [expr {$x_end - 0.05}] $y(gate)
    line_tap vrefn $x_end $y(vrefn)
    line_tap vrefp $x_end $y(vrefp)
    line_tap vss $x_end $y(tap_in)
    line_tap vss $x_end $y(tap_n)
    line_tap vdd $x_end $y(tap_p)
    line_tap rp_dum $dum_x(rp_dum) $y(rp_dum)
    line_tap rn_dum $dum_x(rn_dum) $y(rn_dum)
    tap p $x_start $x_end $y(tap_in)
    tap p $x_start $x_end $y(tap_n)
    tap n [expr {$x_start + 0.4}] [expr {$x_end - 0.4}] $y(tap_p)
    rect nwell [expr {$x_start - 0.6}] $y(well) [expr {$x_end + 0.6}] $y(well_end)
}

# staircases: band nets step down (P) or up (N) to their bank columns
set stair_p {}
set stair_n {}
for {set i 0} {$i < 20} {incr i} {
    lappend stair_p [expr {$ring_bottom - 1.6 - 0.8 * $i}]
    lappend stair_n [expr {$ring_top + 1.6 + 0.8 * $i}]
}

# band trunks, from their tracks to their staircase step
foreach side {p n} {
    set i 0
    foreach entry $bank_order {
        lassign $entry half g
        set net $side$half$g
        set bx [band_x $side $net]
        set sy [lindex [set stair_$side] $i]
        set ys [concat $band_span($net) $sy]
        vwire metal3 $bx [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.4
        incr i
    }
}

bank p [expr {[lindex $stair_p end] - 0.8}] -1 $stair_p
bank n [expr {[lindex $stair_n end] + 0.8}] 1 $stair_n

# top-plate switches above the upper ring row, left of the N bank
set ts_y [expr {$ring_top + 4.4}]
set ts_tap_y [expr {$ts_y - 3.6}]
set ts_bus(gate_cm) [expr {$ts_y + 4.0}]
set ts_bus(vcm) [expr {$ts_y + 5.0}]
set ts_bus(top_n) [expr {$ts_y + 6.0}]
set ts_bus(top_p) [expr {$ts_y + 7.0}]
set x -25.0
set gate_risers {}
array set ts_risers {vcm {} top_n {} top_p {}}
foreach {w source drain} {10 vcm top_n 20 top_n top_p 10 vcm top_p} {
    set span [mos_span nfet_01v8 $w]
    set x_drain [expr {$x + $span - 0.4}]
    set terminals [transistor nfet_01v8 $w $x_drain $ts_y]
    lassign $terminals x_gate y_top x_source x_riser y_source y_drain
    riser $x_source $y_source $ts_bus($source)
    riser $x_drain $y_drain $ts_bus($drain)
    gate_riser $terminals
    riser $x_riser $y_top $ts_bus(gate_cm)
    lappend gate_risers $x_riser
    lappend ts_risers($source) $x_source
    lappend ts_risers($drain) $x_drain
    set x [expr {$x + $span + 0.8}]
}
set ts_end [expr {$x - 0.6}]
tap p -25.0 $ts_end $ts_tap_y
line_tap vss $ts_end $ts_tap_y
bus [expr {[lindex $gate_risers 0] - 0.3}] [expr {[lindex $gate_risers end] + 0.3}] $ts_bus(gate_cm)
pin gate_cm metal2 [expr {[lindex $gate_risers 0] - 0.25}] $ts_bus(gate_cm)
line_tap vcm [expr {[tcl::mathfunc::max {*}$ts_risers(vcm)] + 0.3}] $ts_bus(vcm)
foreach side {n p} {
    set first [tcl::mathfunc::min {*}$ts_risers(top_$side)]
    bus [expr {$first - 0.3}] [expr {$trunk_x($side) + 0.3}] $ts_bus(top_$side)
    stack metal2 metal5 $trunk_x($side) $ts_bus(top_$side)
    vwire metal5 $trunk_x($side) $trunk_low($side) [expr {$ts_bus(top_$side) + 0.8}] $trunk_width
    pin top_$side metal5 $trunk_x($side) [expr {$ts_bus(top_$side) + 0.7}]
}

# vss sheets on metal4 over the facing track zones keep the strips off the tracks
for {set r 0} {$r <= $rows} {incr r 2} {
    set y1 [row_y $r -3.05]
    set y2 [row_y $r 3.05]
    rect metal4 [expr {$line_x(vss) - 0.5}] $y1 [expr {$guard_x(n) + 0.5}] $y2
    foreach x [list $line_x(vss) $guard_x(p) $guard_x(n)] {
        via via3 $x [expr {($y1 + $y2) / 2.0}]
    }
}
foreach side {p n} {
    vwire metal3 $guard_x($side) [row_y 0 -3.05] [row_y $rows 3.05] 0.6
}

# a vss track above each row's tracks keeps them off the cap edges, whose fringe
# reaches down through the gaps between bottom plates
for {set r 0} {$r < $rows} {incr r} {
    set y [track_y $r 7]
    hwire metal2 [expr {$line_x(vss) - 0.2}] [expr {$ring_right - 0.1}] $y $track_width
    via track $line_x(vss) $y
}

# ring rows to vss
foreach r [list -1 $rows] {
    hwire metal4 [expr {$line_x(vss) - 0.5}] [expr {$ring_right - 0.1}] $ring_strip_y($r) $strip_width
    via via3 $line_x(vss) $ring_strip_y($r)
    set line_low(vss) [expr {min($line_low(vss), $ring_strip_y($r))}]
    set line_high(vss) [expr {max($line_high(vss), $ring_strip_y($r))}]
}

# shared lines and their pins
foreach name $line_names {
    vwire metal3 $line_x($name) [expr {$line_low($name) - 0.5}] [expr {$line_high($name) + 0.5}] 1.0
    pin $name metal3 $line_x($name) [expr {$line_high($name) + 0.3}]
}

gds write $out_dir/dac_array.gds
quit -noprompt
