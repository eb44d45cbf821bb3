# paths are relative to the repository root
set build build/layout
file mkdir $build
set kit $env(PDK_ROOT)/ihp-sg13g2
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# KIT CELLS
# Magic's own npn generator gives GDS that the kit's deck refuses, so the npn
# comes from the kit's library, and rppd from the kit's KLayout PCell, because
# Magic writes rppd without its EXTBlock layer. Both stay read-only in the GDS.
gds readonly true
gds rescale false
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# rppd PCell, one GDS per size
proc rppd {w l} {
    set name [string map {. p} rppd_w${w}_l${l}]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set file $::build/$name.gds
    set script {
import os, sys
kit = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [kit, kit + '/pycell4klayout-api/source/python']
import pya, sg13g2_pycell_lib
name, w, l, path = sys.argv[1:5]
layout = pya.Layout()
layout.dbu = 0.001
device = layout.create_cell('rppd', 'SG13_dev', {'w': w + 'u', 'l': l + 'u', 'b': 0})
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(path, options)
}
    exec -ignorestderr $::python -c $script $name $w $l $file
    gds read $file
    return $name
}

# Magic's nmos and MIM generators
proc gen {type params} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    catch {set p [sg13g2::${type}_check $p]}
    set name ${type}_[magic::get_gencell_hash $p]
    if {[lsearch [cellname list allcells] $name] < 0} {
        units internal
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $p
        property library sg13g2
        property gencell $type
        property parameters $p
        popstack
        units microns
    }
    return $name
}

load div2_hbt -silent
units microns
snap internal

# DRAWING HELPERS
# Every half is drawn once for each sign s of y: u is the distance from the
# clock axis, so the master and the slave latch mirror each other about it.
set s 1
proc Y {u} {expr {$::s * $u}}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# rectangles in half coordinates
proc hrect {layer x1 u1 x2 u2} {rect $layer $x1 [Y $u1] $x2 [Y $u2]}
proc hwire {layer u x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    hrect $layer [expr {min($x1, $x2) - $h}] [expr {$u - $h}] [expr {max($x1, $x2) + $h}] [expr {$u + $h}]
}
proc vwire {layer x u1 u2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    hrect $layer [expr {$x - $h}] [expr {min($u1, $u2) - $h}] [expr {$x + $h}] [expr {max($u1, $u2) + $h}]
}

# via stack, one cut a level
proc stack {x u lo hi} {
    for {set m $lo} {$m <= $hi} {incr m} {
        hrect m$m [expr {$x - 0.21}] [expr {$u - 0.21}] [expr {$x + 0.21}] [expr {$u + 0.21}]
        if {$m < $hi} {
            hrect via$m [expr {$x - 0.13}] [expr {$u - 0.13}] [expr {$x + 0.13}] [expr {$u + 0.13}]
        }
    }
}

# via on a MOS's M2 stripe or gate strap with no M2 pad, which would come
# too close to the next stripe
proc stripevia {x u hi} {
    hrect via2 [expr {$x - 0.1}] [expr {$u - 0.1}] [expr {$x + 0.1}] [expr {$u + 0.1}]
    stack $x $u 3 $hi
}

proc place {cell x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    select clear
}

proc pin {name layer x y {port 0}} {
    box [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
    if {$port} {port make}
}

# npn13G2 with its emitter at (x, u); the base faces the clock axis
set npn_c 1.95
set npn_b -1.95
proc npn {x u} {
    place npn13G2 $x [Y $u] [expr {$::s > 0 ? "0" : "v"}]
    hrect m1 [expr {$x - 0.925}] [expr {$u + 1.01}] [expr {$x + 0.925}] [expr {$u + 2.35}]
    hrect m1 [expr {$x - 0.975}] [expr {$u - 2.35}] [expr {$x + 0.975}] [expr {$u - 1.02}]
}
# collector and base vias sit to opposite sides in the two halves, so that a
# base wire of one latch never meets the other's where both cross the axis
proc cx {x} {expr {$x + 0.55 * $::s}}
proc bx {x} {expr {$x - 0.55 * $::s}}

# vertical rppd whose body spans u0 to u0 + l; returns the pad centres
proc res {w l x u0} {
    set cell [rppd $w $l]
    if {$::s > 0} {place $cell $x $u0} else {place $cell $x [expr {-($u0 + $l)}]}
    set xc [expr {$x + $w / 2.0}]
    return [list $xc [expr {$u0 - 0.28}] [expr {$u0 + $l + 0.28}]]
}

# nmos from Magic's generator with a guard ring and gates strapped at both
# ends; its fingers repeat at l + 0.38 um and its gate straps lie w / 2 + 0.22
# um from the centre
set finger {2 0.4}          ;# w l of each finger of M1 to M8
proc fet {nf} {
    lassign $::finger w l
    gen sg13_lv_nmos [list w $w l $l nf $nf guard 1 conn_gates 1]
}
proc fet_pitch {} {expr {[lindex $::finger 1] + 0.38}}
proc fet_gate {} {expr {[lindex $::finger 0] / 2.0 + 0.22}}

# current sink at (x, u): drains and sources on M3 bars, the source bar and
# the guard ring down to the vss strap on M5 at the ring's left side, the gate
# to ibias on the axis; returns the drain bar's u and the ring's right edge
set fet_u 3.6
proc sink {nf x {u 3.6}} {
    place [fet $nf] $x [Y $u] [expr {$::s > 0 ? "v" : "0"}]
    set pitch [fet_pitch]
    set drain [expr {$u - 0.4}]
    set source [expr {$u + 0.4}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x + ($k - $nf / 2.0) * $pitch}]
        stripevia $xk [expr {$k % 2 ? $drain : $source}] 3
    }
    set half [expr {$nf * $pitch / 2.0}]
    set left [expr {$x - $half - 0.59}]
    hwire m3 $drain [expr {$x - $half + $pitch}] [expr {$x + $half + 1.2}]
    hwire m3 $source [expr {$left - 0.45}] [expr {$x + $half}]
    hrect m1 [expr {$left - 0.7}] [expr {$u - 0.25}] [expr {$left + 0.1}] [expr {$u + 0.25}]
    stack [expr {$left - 0.45}] $u 1 5

    set gate [expr {$u - [fet_gate]}]
    stripevia $x $gate 4
    vwire m4 $x $gate 0
    stack $x 0 4 5
    return [list $drain [expr {$x + $half + 0.59}]]
}

# ptap strap between a transistor row and its sink, tied to the sink's guard
# ring by M1 drops every 2 um from x1 to x2, so the HBTs sit next to a vss tap
proc substrate {xa xb x1 x2} {
    set u 6.45
    hrect ptap $xa [expr {$u - 0.25}] $xb [expr {$u + 0.25}]
    hrect ptapc [expr {$xa + 0.17}] [expr {$u - 0.08}] [expr {$xb - 0.17}] [expr {$u + 0.08}]
    hrect m1 [expr {$xa + 0.1}] [expr {$u - 0.15}] [expr {$xb - 0.1}] [expr {$u + 0.15}]
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 2.0}]} {
        hrect m1 [expr {$x - 0.15}] [expr {$::fet_u + 1.6}] [expr {$x + 0.15}] $u
    }
}

# FLOOR PLAN
# Oscillator side at the left (x < 0), the 1.2 V domain at the right.
set pitch 6.7
set row 10.4
set x0 11.5                 ;# first latch transistor
set xm8 50.6                ;# buffer sink, on the axis
set xl 58.0                 ;# level follower
set xb [expr {$xl + $pitch}] ;# buffer transistor
set clk_u 0.9
set strap_u 21.2
set left_edge -9.0
set right_edge 89.0

# SUPPLIES AND AXIS LINES
foreach s {1 -1} {
    hwire m3 $strap_u [expr {$left_edge + 1.0}] [expr {$right_edge - 1.0}] 2.0
    hwire m5 $fet_u [expr {$left_edge + 1.1}] 68.5 2.0
}
set s 1
hwire m3 $clk_u 4.3 33.0 0.5
hwire m3 -$clk_u 4.3 33.0 0.5
# ibias runs on M5 between the clock lines, well above them
hwire m5 0 -5.8 $xb 0.42
# vdd_osc halves joined at the left edge, vss straps at both ends
vwire m4 -8.6 -$strap_u $strap_u 1.0
foreach u [list $strap_u -$strap_u] {stack -8.6 $u 3 4}
vwire m5 -7.43 -$fet_u $fet_u 1.0
vwire m5 69.0 -$fet_u $fet_u 1.0

# BIAS DIODE
# M1 is one finger: drain (right) and gate to ibias, source (left) to vss.
place [fet 1] -6.0 0
set side [expr {[fet_pitch] / 2.0}]
stripevia [expr {-6.0 + $side}] 0 3
stack -5.8 0 3 5
stripevia -6.0 [fet_gate] 3
rect m3 -6.21 -0.21 -5.4 [expr {[fet_gate] + 0.21}]
stripevia [expr {-6.0 - $side}] -0.65 3
hwire m3 -0.65 -7.43 [expr {-6.0 - $side}]
rect m1 -7.68 -0.9 -6.88 -0.4
stack -7.43 -0.65 1 5

# INPUT FOLLOWERS AND CLOCK SINKS
set follow_shift {1 2.05}   ;# R1, R2: w l
set clock_load {1 7.47}     ;# R3, R4
set clock_sink 12           ;# M2, M3: fingers
foreach s {1 -1} {
    npn 0 $row
    stack [bx 0] [expr {$row + $npn_b}] 1 3
    hwire m3 [expr {$row + $npn_b}] [bx 0] $left_edge
    stack [cx 0] [expr {$row + $npn_c}] 1 4
    vwire m4 [cx 0] [expr {$row + $npn_c}] $strap_u
    stack [cx 0] $strap_u 3 4

    lassign [res {*}$follow_shift 4.0 8.9] xr low high
    hwire m2 $row -0.925 $xr 0.6
    vwire m2 $xr $row $high 0.4
    stack $xr $high 1 2
    stack $xr $low 1 4
    vwire m4 $xr $low $clk_u
    stack $xr $clk_u 3 4

    lassign [res {*}$clock_load 6.0 6.3] xr low high
    stack $xr $high 1 4
    vwire m4 $xr $high $clk_u
    stack $xr $clk_u 3 4
    lassign [sink $clock_sink 2.0] bar edge
    substrate -2.6 4.6 -2.0 4.0
    set drop [expr {$edge + 0.35}]
    stack $xr $low 1 3
    hwire m3 $low $xr $drop
    vwire m3 $drop $low $bar 0.4
}

# LATCHES
# Row order: track pair, clock pair, hold pair. The track pair's emitters
# reach the track clock transistor's collector over an M2 jog at the cell
# boundary, and likewise on the hold side.
set latch_load {1 2.05}     ;# R5, R6, R8, R9
set tail_res {1 2.05}       ;# R7, R10
set latch_sink 25           ;# M4, M5
set tracks {15.0 15.8}      ;# outputs p, n above the row
set inputs {6.2 7.0}        ;# inputs p, n below the row
foreach s {1 -1} {
    lassign [lmap k {0 1 2 3 4 5} {expr {$x0 + $k * $pitch}}] ta tb tc hc ha hb
    lassign $tracks p_u n_u
    lassign $inputs inp_u inn_u
    foreach x [list $ta $tb $tc $hc $ha $hb] {npn $x $row}
    set cu [expr {$row + $npn_c}]
    set bu [expr {$row + $npn_b}]

    # emitters
    set jog [expr {$tb + $pitch / 2.0}]
    hwire m2 $row [expr {$ta - 0.725}] $jog 0.6
    vwire m2 $jog $row $cu 0.4
    hwire m2 $cu $jog $tc 0.4
    stack $tc $cu 1 2
    set jog [expr {$ha - $pitch / 2.0}]
    hwire m2 $row $jog [expr {$hb + 0.725}] 0.6
    vwire m2 $jog $row $cu 0.4
    hwire m2 $cu $jog $hc 0.4
    stack $hc $cu 1 2
    hwire m2 $row [expr {$tc - 0.725}] [expr {$hc + 0.725}] 0.6

    # collectors to the outputs
    foreach {x u} [list $ta $n_u $tb $p_u $ha $p_u $hb $n_u] {
        stack [cx $x] $cu 1 4
        vwire m4 [cx $x] $cu $u
        stack [cx $x] $u 3 4
    }
    # bases: data pair from below, hold pair cross-coupled from above
    foreach {x u} [list $ta $inn_u $tb $inp_u $ha $n_u $hb $p_u] {
        stack [bx $x] $bu 1 4
        vwire m4 [bx $x] $bu $u
        stack [bx $x] $u 3 4
    }
    # clock pair: the track clock on this side of the axis, the hold clock across it
    foreach {x u} [list $tc $clk_u $hc -$clk_u] {
        stack [bx $x] $bu 1 4
        vwire m4 [bx $x] $bu $u
        stack [bx $x] $u 3 4
    }

    # loads
    foreach {xo u} [list 12.5 $n_u 15.5 $p_u] {
        lassign [res {*}$latch_load $xo 17.2] xr low high
        stack $xr $low 1 4
        vwire m4 $xr $low $u
        stack $xr $u 3 4
        stack $xr $high 1 3
        vwire m3 $xr $high $strap_u 0.4
    }

    # tail
    set mid [expr {$tc + $pitch / 2.0}]
    lassign [sink $latch_sink $mid] bar edge
    substrate 9.0 38.0 [expr {$mid - 9.0}] [expr {$mid + 9.0}]
    lassign [res {*}$tail_res [expr {$edge + 0.6}] 2.7] xr low high
    stack $xr $low 1 3
    vwire m3 $xr $low $bar 0.4
    hwire m3 $bar $edge $xr
    stack $xr $high 1 3
    hwire m3 $high $mid $xr
    stack $mid $high 3 4
    vwire m4 $mid $high $row
    stack $mid $row 2 4
}

# tracks and the cross-coupling between the latches
set s 1
foreach {u x1 x2} {15.0 8.0 45.0  15.8 11.8 45.8  -15.0 14.6 53.6  -15.8 7.2 54.4
                    7.0 7.3 11.1  6.2 14.7 17.8  -7.0 8.1 12.2  -6.2 18.9 21.7} {
    hwire m3 $u $x1 $x2
}
foreach {x u1 u2} {7.45 -15.8 7.0  8.25 15.0 -7.0  14.85 -15.0 6.2  21.55 15.8 -6.2} {
    stack $x $u1 3 4
    vwire m4 $x $u1 $u2
    stack $x $u2 3 4
}

# OUTPUT STAGE
# Each half holds one level follower and the buffer transistor that it drives;
# the buffer tail sink stands on the axis, turned so that its gate meets ibias.
set level_res {1 13.66}     ;# R11, R12
set level_sink 6            ;# M6, M7
set buffer_load {1 3.06}    ;# R13, R14
set buffer_top_res {2 1.66} ;# R15
set buffer_sink 35          ;# M8
set coupling_cap 11.5       ;# C3, C4: side
set xc 76.5

set s 1
place [fet $buffer_sink] $xm8 0 270
set m8_half [expr {$buffer_sink * [fet_pitch] / 2.0}]
set m8_bar [expr {$xm8 + 0.4}]
for {set k 0} {$k <= $buffer_sink} {incr k} {
    set yk [expr {($k - $buffer_sink / 2.0) * [fet_pitch]}]
    set xv [expr {$k % 2 ? $m8_bar : $xm8 - 0.4}]
    rect via2 [expr {$xv - 0.1}] [expr {$yk - 0.1}] [expr {$xv + 0.1}] [expr {$yk + 0.1}]
}
rect m3 [expr {$m8_bar - 0.2}] [expr {-$m8_half - 0.25}] [expr {$m8_bar + 0.2}] [expr {$m8_half + 0.25}]
rect m3 [expr {$xm8 - 0.6}] [expr {-$m8_half - 0.25}] [expr {$xm8 - 0.2}] [expr {$m8_half + 0.25}]
stripevia [expr {$xm8 - [fet_gate]}] 0 5
foreach u [list $fet_u -$fet_u] {
    rect m1 [expr {$xm8 - 2.37}] [expr {$u - 0.25}] [expr {$xm8 - 1.57}] [expr {$u + 0.25}]
    rect m3 [expr {$xm8 - 2.12}] [expr {$u - 0.2}] [expr {$xm8 - 0.4}] [expr {$u + 0.2}]
    stack [expr {$xm8 - 2.12}] $u 1 5
}

foreach s {1 -1} slave_u {-15.0 -15.8} column {53.4 54.2} {
    npn $xl $row
    npn $xb $row
    set cu [expr {$row + $npn_c}]
    set bu [expr {$row + $npn_b}]

    # follower: collector to vdd_osc, base from the slave latch
    stack [cx $xl] $cu 1 4
    vwire m4 [cx $xl] $cu $strap_u
    stack [cx $xl] $strap_u 3 4
    stack [bx $xl] $bu 1 3
    set here [expr {$slave_u * $s}]
    stack $column $here 3 4
    vwire m4 $column $here $bu
    stack $column $bu 3 4
    hwire m3 $bu $column [bx $xl]

    # level shift resistor, lying flat between the sink and the transistors
    set cell [rppd {*}$level_res]
    set l [lindex $level_res 1]
    if {$s > 0} {place $cell 55.3 6.5 90} else {place $cell 55.3 -5.5 90}
    set lo_x 55.02
    set hi_x [expr {55.3 + $l + 0.28}]
    hwire m2 $row $lo_x [expr {$xl + $pitch / 2.0}] 0.6
    vwire m2 $lo_x $row 6.0 0.4
    stack $lo_x 6.0 1 2
    vwire m2 [expr {$xl + $pitch / 2.0}] $row $bu 0.4
    hwire m2 $bu [expr {$xl + $pitch / 2.0}] [bx $xb] 0.4
    stack [bx $xb] $bu 1 2
    set bar [lindex [sink $level_sink $xb 3.2] 0]
    stack $hi_x 6.0 1 3
    vwire m3 $hi_x 6.0 $bar 0.4
    hwire m3 $bar $xb $hi_x

    # buffer: emitter to the tail sink, collector to its load and the coupling cap
    stack $xb $row 2 3
    hwire m3 $row $m8_bar $xb
    stack [cx $xb] $cu 1 4
    lassign [res {*}$buffer_load 64.2 16.2] xr low high
    stack $xr $low 1 4
    vwire m4 [cx $xb] $cu $low
    hwire m4 $low [cx $xb] $xr 0.42
    # both loads hang from R15 in the upper half over one M4 line
    stack $xr $high 1 4
    hwire m4 $high $xr 68.4
    vwire m4 68.4 $high 0

    # coupling cap: top plate (TopMetal1) on the buffer, bottom plate (M5) on
    # the output; the TopMetal1 tab lands on M5 left of the plate
    place [gen cap_cmim [list w $coupling_cap l $coupling_cap]] $xc [Y 9.0]
    set plate [expr {$coupling_cap / 2.0}]
    hrect m6 66.5 8.1 [expr {$xc - $plate + 1.0}] 9.9
    hrect m5 67.0 8.5 68.0 9.5
    hrect via5 67.19 8.69 67.81 9.31
    stack 67.5 9.0 4 5
    vwire m4 67.5 9.0 $cu
    hwire m4 $cu 67.5 [cx $xb]
    hrect m5 [expr {$xc + $plate}] 8.6 84.4 9.4
    stack 84.0 9.0 3 5
    hwire m3 9.0 84.0 $right_edge
}

# shared load of the buffer, in the upper half only
set s 1
lassign [res {*}$buffer_top_res 66.0 17.5] xr low high
stack $xr $low 1 4
vwire m4 $xr $low 19.54
stack $xr $high 1 3
vwire m3 $xr $high $strap_u 0.4

# output bias resistors run the full height at the right edge
set out_res {0.5 38.65}     ;# R16, R17
set l [lindex $out_res 1]
foreach x {85.5 87.0} {place [rppd {*}$out_res] $x [expr {-$l / 2.0}]}
set pad [expr {$l / 2.0 + 0.28}]
stack 85.75 $pad 1 4
vwire m4 84.0 9.0 $pad
hwire m4 $pad 84.0 85.75
stack 87.25 -$pad 1 4
vwire m4 84.0 -9.0 -$pad
hwire m4 -$pad 84.0 87.25
# vcm leaves the lower pad upward, over the resistor body, to clear o5_p
stack 85.75 -$pad 1 2
vwire m2 85.75 -$pad -17.0 0.4
hwire m2 -17.0 85.75 88.3
stack 88.3 -17.0 2 4
vwire m4 88.3 -17.0 $pad
stack 87.25 $pad 1 4
hwire m4 $pad 87.25 88.3

# LABELS
pin tank_p m3 [expr {$left_edge + 0.3}] [expr {$row + $npn_b}] 1
pin tank_n m3 [expr {$left_edge + 0.3}] [expr {-$row - $npn_b}] 1
pin ibias m3 -5.8 0.8 1
pin vcm m4 88.3 0 1
pin o5_n m3 [expr {$right_edge - 0.3}] 9.0 1
pin o5_p m3 [expr {$right_edge - 0.3}] -9.0 1
pin vdd_osc m3 [expr {$left_edge + 2.0}] $strap_u 1
pin vss m5 [expr {$left_edge + 2.0}] $fet_u 1
pin master_p m3 30.0 15.0
pin master_n m3 30.0 15.8
pin slave_p m3 30.0 -15.0
pin slave_n m3 30.0 -15.8
pin clk_p m3 20.0 $clk_u
pin clk_n m3 20.0 -$clk_u

# WRITE
select top cell
gds write $build/div2_hbt.gds
quit -noprompt
