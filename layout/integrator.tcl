# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integrator.tcl

set out_dir [expr {[info exists env(GDS_DIR)] ? $env(GDS_DIR) : "build/gds"}]
file mkdir $out_dir

snap internal
units internal
cellname create integrator
load integrator
box values 0 0 0 0

# drawing helpers

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc centered {x y size} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]] [grid [expr {$y - $half}]] \
        [grid [expr {$x + $half}]] [grid [expr {$y + $half}]]
}

# one cut between each pair of metals from bottom to top, with pads
# large enough for the minimum area of the metals in between
proc via_stack {x y bottom top {along x}} {
    set order {m1 m2 m3 m4}
    set first [lsearch $order $bottom]
    set last [lsearch $order $top]
    for {set level $first} {$level < $last} {incr level} {
        switch [lindex $order $level] {
            m1 {centered $x $y 0.26; via1_along $along}
            m2 {centered $x $y 0.28; sky130::via2_draw}
            m3 {centered $x $y 0.32; sky130::via3_draw}
        }
        if {$level > $first} {
            centered $x $y 0.5
            paint [lindex $order $level]
        }
    }
}

# a first via with its metal 1 lengthened along x or along y
proc via1_along {along} {
    if {$along == "x"} {
        sky130::via1_draw
        return
    }
    paint via1
    box grow n [grid 0.03]
    box grow s [grid 0.03]
    paint m1
    paint m2
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# place a kit device with its origin at (x, y) and return its half size
proc device {generator x y parameters} {
    set cell [magic::gencell_makecell sky130::$generator {*}$parameters]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    return [list [expr {[box width] / 400.0}] [expr {[box height] / 400.0}]]
}

# nets, tracks and trunks

set track_pitch 0.9
set track_width 0.4
set stub_width 0.26
set trunk_width 0.4
set device_gap 1.4

set track_x [dict create]
set trunk_y [dict create]

proc track_point {channel net x} {
    global track_x
    dict lappend track_x [list $channel $net] $x
}

proc trunk_point {net y} {
    global trunk_y
    dict lappend trunk_y $net $y
}

# drop from a device terminal at (x, y) on metal 1 to its track
proc stub {channel net x y track {along x}} {
    global stub_width
    via_stack $x $y m1 m2 $along
    vwire m2 $x $y $track $stub_width
    via_stack $x $track m2 m3
    track_point $channel $net $x
}

# a row of mos devices with aligned tops, each {name generator w l drain gate source}
# drains and sources rise to the channel above and gates fall to the one below.
# the guard rings share one metal 1 rail along the top of the row.
proc device_row {row x0 rail_y supply devices upper lower} {
    global device_gap
    set x $x0
    set bottom $rail_y
    foreach spec $devices {
        lassign $spec name generator w l drain gate source
        set pmos [string match *pfet* $generator]
        set top_offset [expr {$pmos ? 0.83 : 0.785}]
        set gate_offset [expr {$pmos ? 0.32 : 0.275}]
        set cy [expr {$rail_y - $w / 2.0 - $top_offset}]
        set half_w [expr {$l / 2.0 + ($pmos ? 0.98 : 0.925)}]
        set half_h [expr {$w / 2.0 + ($pmos ? 1.095 : 0.995)}]
        set cx [expr {$x + $half_w}]
        device sky130_fd_pr__$generator $cx $cy [list w $w l $l nf 1 m 1 guard 1 viagt 100]

        set sd_dx [expr {$l / 2.0 + 0.145}]
        set sd_y [expr {$cy + $w / 2.0 - 0.35}]
        set gate_y [expr {$cy - $w / 2.0 - $gate_offset}]
        stub ${row}_upper $drain [expr {$cx - $sd_dx}] $sd_y [track_y ${row}_upper $drain $upper] y
        stub ${row}_upper $source [expr {$cx + $sd_dx}] $sd_y [track_y ${row}_upper $source $upper] y
        stub ${row}_lower $gate $cx $gate_y [track_y ${row}_lower $gate $lower]

        # widen the upper gate pad of a short device sideways, because the
        # generator draws it under the metal 1 minimum area
        if {$l < 0.5} {
            hwire m1 [expr {$cx - 0.2}] [expr {$cx + 0.2}] [expr {$cy + $w / 2.0 + $gate_offset}] 0.23
        }

        set bottom [expr {min($bottom, $cy - $half_h)}]
        set x [expr {$cx + $half_w + $device_gap}]
    }

    set rail_x [expr {$x0 - 1.0}]
    hwire m1 $rail_x [expr {$x - $device_gap}] $rail_y 0.23
    stub ${row}_upper $supply $rail_x $rail_y [track_y ${row}_upper $supply $upper]
    return [list $x $bottom]
}

# y of a net's track in a channel
proc track_y {channel net nets} {
    global channel_base track_pitch
    set index [lsearch $nets $net]
    if {$index < 0} {
        error "net $net has no track in $channel"
    }
    return [expr {[dict get $channel_base $channel] + $index * $track_pitch}]
}

proc channel_height {nets} {
    global track_pitch
    return [expr {[llength $nets] * $track_pitch + 1.0}]
}

# draw every track out to its trunk, then the trunks
proc finish_tracks {trunk_x} {
    global track_x channel_base track_pitch track_width channel_nets
    dict for {key xs} $track_x {
        lassign $key channel net
        set y [track_y $channel $net [dict get $channel_nets $channel]]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        if {[dict exists $trunk_x $net]} {
            set x1 [expr {[dict get $trunk_x $net] + 0.25}]
            via_stack [dict get $trunk_x $net] $y m2 m3
            trunk_point $net $y
        } else {
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        }
        hwire m3 $x0 $x1 $y $track_width
    }
}

proc finish_trunks {trunk_x} {
    global trunk_y trunk_width
    dict for {net ys} $trunk_y {
        set x [dict get $trunk_x $net]
        vwire m2 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] $trunk_width
    }
}

# from a point on a trunk out to metal 4
proc trunk_tap {net trunk_x y} {
    via_stack [dict get $trunk_x $net] $y m2 m4
    trunk_point $net $y
}

# integrating capacitor

set cint_unit 27.8
set cint_pitch_x [expr {$cint_unit + 3.06}]
set cint_columns 8
set cint_rows 8
set cint_width [expr {$cint_columns * $cint_pitch_x - 1.2}]
set cint_height [expr {$cint_rows * ($cint_unit + 1.6)}]
device sky130_fd_pr__cap_mim_m3_1 [expr {$cint_width / 2.0}] [expr {$cint_height / 2.0}] \
    [list w $cint_unit l $cint_unit nx $cint_columns ny $cint_rows]

# bottom plates fall to INT on the output edge
set int_strap_y -1.6
for {set column 0} {$column < $cint_columns} {incr column} {
    set strip_x [expr {$column * $cint_pitch_x + $cint_unit + 1.6}]
    vwire m4 $strip_x $int_strap_y 0.1 0.52
}

# range resistors
# units left to right: dummy, R_SLOW 1 to 8, R_FAST, R_SLOW 9 to 16, dummy

set res_units 19
set res_pitch 0.83
set res_length 135.67
set res_x [expr {$cint_width + 3.5 + ($res_units - 1) * $res_pitch / 2.0 + 1.8}]
set res_y [expr {$cint_height - 4.0 - $res_length / 2.0 - 4.0}]
set res_half_w [expr {($res_units - 1) * $res_pitch / 2.0 + 0.95}]
device sky130_fd_pr__res_xhigh_po_0p35 $res_x $res_y \
    [list w 0.35 l $res_length nx $res_units guard 1 viagl 100 viagr 100]

proc unit_x {index} {
    global res_x res_pitch res_units
    return [expr {$res_x + ($index - ($res_units - 1) / 2.0) * $res_pitch}]
}

set end_top [expr {$res_y + $res_length / 2.0 + 1.0}]
set end_bottom [expr {$res_y - $res_length / 2.0 - 1.0}]

proc link {first second y} {
    rect m1 [expr {[unit_x $first] - 0.125}] [expr {$y - 0.5}] \
        [expr {[unit_x $second] + 0.125}] [expr {$y + 0.5}]
}

foreach {first second} {1 2  3 4  5 6  7 8  10 11  12 13  14 15  16 17} {
    link $first $second $end_bottom
}
foreach {first second} {2 3  4 5  6 7  11 12  13 14  15 16} {
    link $first $second $end_top
}

# slow_8 crosses over the top of R_FAST
set bridge_y [expr {$end_top + 1.35}]
vwire m1 [unit_x 8] $end_top [expr {$bridge_y + 0.15}] 0.25
vwire m1 [unit_x 10] $end_top [expr {$bridge_y + 0.15}] 0.25
hwire m1 [expr {[unit_x 8] - 0.125}] [expr {[unit_x 10] + 0.125}] $bridge_y 0.3

# dummies tied to the guard ring
set ring_left [expr {$res_x - $res_half_w + 0.21}]
set ring_right [expr {$res_x + $res_half_w - 0.21}]
foreach y [list $end_top $end_bottom] {
    hwire m1 $ring_left [unit_x 0] $y 0.5
    hwire m1 [unit_x 18] $ring_right $y 0.5
}

set fast_end_y [expr {$end_bottom - 4.0}]
via_stack [unit_x 9] $end_bottom m1 m2
vwire m2 [unit_x 9] $end_bottom $fast_end_y 0.26
via_stack [unit_x 9] $fast_end_y m2 m4
set res_ring_y $res_y
via_stack $ring_right $res_ring_y m1 m4

# device rows

set rows_x [expr {$res_x + $res_half_w + 4.0}]

set channel_nets [dict create]
dict set channel_nets amp_n_lower {SUM VCM NBIAS VSSA}
dict set channel_nets amp_n_upper {mirror tail stage1 INT VSSA}
dict set channel_nets amp_p_lower {mirror stage1 VDDA}
dict set channel_nets amp_p_upper {mirror stage1 INT VDDA}
dict set channel_nets switch_n_lower {reset_on reset_off fast_on fast_off slow_on slow_off RESET FAST SLOW}
dict set channel_nets switch_n_upper {SUM reset_mid INT VCM DRIVE fast_mid fast_end slow_mid slow_end
    reset_off reset_on fast_off fast_on slow_off slow_on VSSA}
dict set channel_nets switch_p_lower {reset_on reset_off fast_on fast_off slow_on slow_off RESET FAST SLOW}
dict set channel_nets switch_p_upper {SUM reset_mid INT VCM DRIVE fast_mid fast_end slow_mid slow_end
    reset_off reset_on fast_off fast_on slow_off slow_on VDDA}

# op-amp nmos: input quad ABBA between dummies, tail and sink
set amp_n {
    {dummy_n1 nfet_01v8_lvt 20 2 VSSA VSSA VSSA}
    {in_n1 nfet_01v8_lvt 20 2 mirror SUM tail}
    {in_p1 nfet_01v8_lvt 20 2 stage1 VCM tail}
    {in_p2 nfet_01v8_lvt 20 2 stage1 VCM tail}
    {in_n2 nfet_01v8_lvt 20 2 mirror SUM tail}
    {dummy_n2 nfet_01v8_lvt 20 2 VSSA VSSA VSSA}
    {tail nfet_01v8 4 2 tail NBIAS VSSA}
    {sink nfet_01v8 24 2 INT NBIAS VSSA}
}

# op-amp pmos: mirror quad BAAB between dummies, then the driver
set amp_p {
    {dummy_p1 pfet_01v8_lvt 8 4 VDDA VDDA VDDA}
    {load_o1 pfet_01v8_lvt 8 4 stage1 mirror VDDA}
    {load_d1 pfet_01v8_lvt 8 4 mirror mirror VDDA}
    {load_d2 pfet_01v8_lvt 8 4 mirror mirror VDDA}
    {load_o2 pfet_01v8_lvt 8 4 stage1 mirror VDDA}
    {dummy_p2 pfet_01v8_lvt 8 4 VDDA VDDA VDDA}
    {drive1 pfet_01v8_lvt 40 2 INT stage1 VDDA}
    {drive2 pfet_01v8_lvt 40 2 INT stage1 VDDA}
    {drive3 pfet_01v8_lvt 40 2 INT stage1 VDDA}
    {drive4 pfet_01v8_lvt 40 2 INT stage1 VDDA}
}

set switch_n {
    {reset_inner_n nfet_01v8_lvt 8 0.5 SUM reset_on reset_mid}
    {reset_outer_n nfet_01v8_lvt 8 0.5 reset_mid reset_on INT}
    {reset_clamp_n nfet_01v8_lvt 2 0.5 reset_mid reset_off VCM}
    {fast_outer_n nfet_01v8_lvt 24 0.5 DRIVE fast_on fast_mid}
    {fast_inner_n nfet_01v8_lvt 24 0.5 fast_mid fast_on fast_end}
    {fast_clamp_n nfet_01v8_lvt 2 0.5 fast_mid fast_off VCM}
    {slow_outer_n nfet_01v8_lvt 8 0.5 DRIVE slow_on slow_mid}
    {slow_inner_n nfet_01v8_lvt 8 0.5 slow_mid slow_on slow_end}
    {slow_clamp_n nfet_01v8_lvt 2 0.5 slow_mid slow_off VCM}
    {reset_inv1_n nfet_01v8 2 0.15 reset_off RESET VSSA}
    {reset_inv2_n nfet_01v8 2 0.15 reset_on reset_off VSSA}
    {fast_inv1_n nfet_01v8 4 0.15 fast_off FAST VSSA}
    {fast_inv2_n nfet_01v8 2 0.15 fast_on fast_off VSSA}
    {slow_inv1_n nfet_01v8 2 0.15 slow_off SLOW VSSA}
    {slow_inv2_n nfet_01v8 2 0.15 slow_on slow_off VSSA}
}

set switch_p {
    {reset_inner_p pfet_01v8_lvt 40 0.35 SUM reset_off reset_mid}
    {reset_outer_p pfet_01v8_lvt 40 0.35 reset_mid reset_off INT}
    {reset_clamp_p pfet_01v8_lvt 4 0.35 reset_mid reset_on VCM}
    {fast_outer_p pfet_01v8_lvt 64 0.35 DRIVE fast_off fast_mid}
    {fast_inner_p pfet_01v8_lvt 64 0.35 fast_mid fast_off fast_end}
    {fast_clamp_p pfet_01v8_lvt 4 0.35 fast_mid fast_on VCM}
    {slow_outer_p pfet_01v8_lvt 40 0.35 DRIVE slow_off slow_mid}
    {slow_inner_p pfet_01v8_lvt 40 0.35 slow_mid slow_off slow_end}
    {slow_clamp_p pfet_01v8_lvt 4 0.35 slow_mid slow_on VCM}
    {reset_inv1_p pfet_01v8 4 0.15 reset_off RESET VDDA}
    {reset_inv2_p pfet_01v8 4 0.15 reset_on reset_off VDDA}
    {fast_inv1_p pfet_01v8 8 0.15 fast_off FAST VDDA}
    {fast_inv2_p pfet_01v8 4 0.15 fast_on fast_off VDDA}
    {slow_inv1_p pfet_01v8 4 0.15 slow_off SLOW VDDA}
    {slow_inv2_p pfet_01v8 4 0.15 slow_on slow_off VDDA}
}

proc row_height {devices} {
    set height 0
    foreach spec $devices {
        lassign $spec name generator w
        set height [expr {max($height, $w + 2.3)}]
    }
    return $height
}

# stack from the bottom: gate channel, row, drain and source channel
set channel_base [dict create]
set row_ends {}
set y 2.0
foreach {row devices supply} [list amp_n $amp_n VSSA amp_p $amp_p VDDA \
                                  switch_n $switch_n VSSA switch_p $switch_p VDDA] {
    set lower [dict get $channel_nets ${row}_lower]
    set upper [dict get $channel_nets ${row}_upper]
    dict set channel_base ${row}_lower [expr {$y + 0.5}]
    set y [expr {$y + [channel_height $lower] + 1.0}]
    set rail_y [expr {$y + [row_height $devices]}]
    dict set channel_base ${row}_upper [expr {$rail_y + 1.3}]
    lassign [device_row $row $rows_x $rail_y $supply $devices $upper $lower] row_end
    lappend row_ends $row_end
    set y [expr {$rail_y + 1.3 + [channel_height $upper]}]
}
set rows_top $y

# trunks, local nets on the left and the nets that leave on metal 4 on the right
set trunk_x [dict create]
set x [expr {[tcl::mathfunc::max {*}$row_ends] + 2.0}]
foreach net {mirror reset_on reset_off fast_on fast_off slow_on slow_off reset_mid fast_mid
             slow_mid RESET FAST SLOW DRIVE VCM NBIAS VDDA stage1 fast_end slow_end INT VSSA SUM} {
    dict set trunk_x $net $x
    set x [expr {$x + 1.0}]
}
set trunks_end $x

# run SUM's strap above the rows, because every channel below carries INT or a
# switch drive. a grounded shield keeps it apart from slow_end on the way to the trunks.
set sum_strap_y [expr {max($cint_height, $rows_top) + 3.0}]
set shield_y [expr {$sum_strap_y - 1.9}]
set slow_end_y [expr {$sum_strap_y - 3.2}]

for {set column 0} {$column < $cint_columns} {incr column} {
    set tab_x [expr {$column * $cint_pitch_x + 0.2 + $cint_unit / 2.0}]
    vwire m4 $tab_x [expr {$cint_height - 0.1}] $sum_strap_y 0.52
}
hwire m4 -0.26 [expr {[dict get $trunk_x SUM] + 0.3}] $sum_strap_y 2.0
trunk_tap SUM $trunk_x $sum_strap_y
hwire m4 [expr {$cint_width + 1.0}] [expr {[dict get $trunk_x VSSA] + 0.3}] $shield_y 0.6
trunk_tap VSSA $trunk_x $shield_y

# R_FAST and R_SLOW both end on the strap
via_stack [unit_x 9] $end_top m1 m2
vwire m2 [unit_x 9] $end_top $sum_strap_y 0.26
via_stack [unit_x 9] $sum_strap_y m2 m4
via_stack [unit_x 17] $end_top m1 m2
vwire m2 [unit_x 17] $end_top $sum_strap_y 0.26
via_stack [unit_x 17] $sum_strap_y m2 m4

via_stack [unit_x 1] $end_top m1 m2
vwire m2 [unit_x 1] $end_top $slow_end_y 0.26
via_stack [unit_x 1] $slow_end_y m2 m4
hwire m4 [unit_x 1] [expr {[dict get $trunk_x slow_end] + 0.3}] $slow_end_y 0.6
trunk_tap slow_end $trunk_x $slow_end_y

hwire m4 -0.26 [expr {$trunks_end + 4.0 * 21.76 + 4.0}] $int_strap_y 2.0
trunk_tap INT $trunk_x $int_strap_y
hwire m4 [unit_x 9] [expr {[dict get $trunk_x fast_end] + 0.3}] $fast_end_y 0.6
trunk_tap fast_end $trunk_x $fast_end_y
hwire m4 $ring_right [expr {[dict get $trunk_x VSSA] + 0.3}] $res_ring_y 0.6
trunk_tap VSSA $trunk_x $res_ring_y

# miller capacitor, bottom plates on INT
set miller_unit 18.7
set miller_pitch_x [expr {$miller_unit + 3.06}]
set miller_left [expr {$trunks_end + 4.0}]
set miller_width [expr {4 * $miller_pitch_x - 1.2}]
set miller_height [expr {2 * ($miller_unit + 1.6)}]
device sky130_fd_pr__cap_mim_m3_1 [expr {$miller_left + $miller_width / 2.0}] \
    [expr {$miller_height / 2.0}] [list w $miller_unit l $miller_unit nx 4 ny 2]
set comp_y [expr {$miller_height + 1.6}]
for {set column 0} {$column < 4} {incr column} {
    set left [expr {$miller_left + $column * $miller_pitch_x}]
    vwire m4 [expr {$left + 0.2 + $miller_unit / 2.0}] [expr {$miller_height - 0.1}] $comp_y 0.52
    vwire m4 [expr {$left + $miller_unit + 1.6}] $int_strap_y 0.1 0.52
}
hwire m4 $miller_left [expr {$miller_left + $miller_width}] $comp_y 2.0

# nulling resistor above the miller capacitor
set null_x [expr {$miller_left + 4.0}]
set null_y [expr {$comp_y + 8.0}]
device sky130_fd_pr__res_high_po_0p35 $null_x $null_y [list w 0.35 l 2 nx 1 guard 1]
via_stack $null_x [expr {$null_y - 2.0}] m1 m4
vwire m4 $null_x [expr {$null_y - 2.0}] $comp_y 0.6

# nulling resistor to stage1
set miller_net stage1
set miller_wire_y [expr {$null_y + 2.0}]
via_stack $null_x $miller_wire_y m1 m4
hwire m4 [expr {[dict get $trunk_x $miller_net] - 0.3}] $null_x $miller_wire_y 0.6
trunk_tap $miller_net $trunk_x $miller_wire_y

finish_tracks $trunk_x
finish_trunks $trunk_x

# ports
set port_index 0
foreach net {DRIVE VCM SUM INT RESET FAST SLOW NBIAS VDDA VSSA} {
    set x [dict get $trunk_x $net]
    set y [tcl::mathfunc::min {*}[dict get $trunk_y $net]]
    centered $x $y 0.2
    label $net c metal2
    port make [incr port_index]
}

select top cell
puts "integrator bbox [box values]"
gds write $out_dir/integrator.gds
quit -noprompt
