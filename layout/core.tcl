# Plavix core layout

# Device sizes (um)
set size(m2) {w 10 l 0.15 nf 20}
set size(m4) {w 8 l 0.15 nf 8}
set size(ma) {w 8 l 0.6 nf 2}
set size(mx) {w 4 l 0.5 nf 12}
set size(mb) {w 4 l 0.5 nf 3}
set size(mr) {w 0.42 l 1 nf 1}
set size(md) {w 0.84 l 0.15 nf 1}
set size(ms) {w 4 l 0.15 nf 1}
set size(pair) {w 5 l 0.15 nf 7}
set size(mt) {w 4 l 0.5 nf 24}
set res_width 0.35
set rf_length 2
set rb_length 0.6
set r1_length 9
set r2_length 1.5
set mim_side 47
set var_width 20
set var_length 0.5
set var_per_row 5

# Floorplan (um)
set y_pmos 44.0
set y_nmos 31.0
set y_pair 42.9
set x_tank_spine 5.0
set x_cross_spine 3.0
set x_inner 10.05
set y_bottom 0.3
set bus_vctrl {1.2 1.8}
set bus_en {0.75 1.05}
set bus_vss {23.4 24.4}
set bus_vres {24.8 25.4}
set bus_vn {25.8 26.4}
set rail_vdd {52.4 53.8}
set y_top 54.5

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# Clear the cells of an earlier run, because load would draw over them
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
snap internal
set mirror 1

# Paint and via helpers, mirrored about x = 0 when mirror is -1
proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc R {layer x1 y1 x2 y2} {
    set a [expr {$::mirror * $x1}]
    set b [expr {$::mirror * $x2}]
    if {$a > $b} {lassign [list $b $a] a b}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $a]um [grid $y1]um [grid $b]um [grid $y2]um
    paint $layer
}

# Via stacks and contacts as centred boxes: layer, half width, half height
set stack(V1) {m1 0.13 0.18 m2 0.18 0.13 via1 0.13 0.13}
set stack(V2) {m2 0.19 0.19 m3 0.19 0.19 via2 0.14 0.14}
set stack(V3) {m3 0.21 0.21 m4 0.21 0.21 via3 0.16 0.16}
set stack(V1H) {m1 0.18 0.13 m2 0.18 0.13 via1 0.13 0.13}
set stack(MC) {m1 0.115 0.145 mcon 0.085 0.085}
foreach {kind step} {V1 0.32 V1H 0.32 V2 0.4 V3 0.4 MC 0.36} {
    set pitch($kind) $step
}

# Array of n by m cuts at the kit's pitch, centred at (x, y)
# Magic fills each via box with as many cuts as fit, so the box grows by one pitch a cut.
proc VA {kind x y n m} {
    set x [grid $x]
    set y [grid $y]
    set dx [expr {($n - 1) * $::pitch($kind) / 2.0}]
    set dy [expr {($m - 1) * $::pitch($kind) / 2.0}]
    foreach {layer half_w half_h} $::stack($kind) {
        R $layer [expr {$x - $half_w - $dx}] [expr {$y - $half_h - $dy}] [expr {$x + $half_w + $dx}] [expr {$y + $half_h + $dy}]
    }
}

foreach kind {V1 V1H V2 V3 MC} {
    proc $kind {x y} "VA $kind \$x \$y 1 1"
}

# Vertical and horizontal wires of width w
proc VW {layer x y1 y2 {w 0.4}} {
    set x [grid $x]
    R $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc HW {layer y x1 x2 {w 0.4}} {
    set y [grid $y]
    R $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# Contact alternate columns of a device to two tracks, odd columns to the first
# A trimmed column has metal 1 only at its track, so it takes its own contacts there.
# Each column gets a stack of cuts along it, as many as its current needs.
proc alternate {xs odd_y even_y {trimmed 0} {odd_cuts 1} {even_cuts 1}} {
    foreach x $xs i [lsearch -all $xs *] {
        if {$i % 2} {
            if {$trimmed} {
                VA MC $x $odd_y 1 $odd_cuts
            }
            VA V1 $x $odd_y 1 $odd_cuts
        } else {
            VA V1 $x $even_y 1 $even_cuts
        }
    }
}

# Read one layer's rectangles back from a saved cell
proc rects {cell layer} {
    set f [open $cell.mag]
    set found {}
    set current ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [lindex $line 0] eq "rect"} {
            lappend found [lmap v [lrange $line 1 4] {expr {$v * 0.005}}]
        }
    }
    close $f
    return $found
}

# Draw one kit device into its own cell
proc device {cell type params} {
    load $cell
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    save $cell
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set ::bbox($cell) {0 0 0 0}
    if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> x1 y1 x2 y2]} {
        set ::bbox($cell) [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]
    }
}

# Find diffusion columns and gate contacts of a MOS cell
# Columns come from the diffusion contacts, because a column drawn without
# its local-interconnect contacts has no viali to be found by.
proc columns {cell} {
    set cols {}
    set top {}
    set bottom {}
    foreach layer {pdiffc ndiffc} {
        foreach r [rects $cell $layer] {
            lassign $r x1 y1 x2 y2
            lappend cols [expr {($x1 + $x2) / 2.0}]
            set ::coly($cell) [list $y1 $y2]
        }
    }
    set by_diffusion [llength $cols]
    foreach r [rects $cell viali] {
        lassign $r x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$by_diffusion && $yc > [lindex $::coly($cell) 0] && $yc < [lindex $::coly($cell) 1]} {
            continue
        }
        if {!$by_diffusion && $y2 - $y1 > 2 * ($x2 - $x1) && $y2 - $y1 > 0.25} {
            lappend cols [expr {($x1 + $x2) / 2.0}]
            set ::coly($cell) [list $y1 $y2]
        } elseif {$y1 > 0} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    set ::cols($cell) [lsort -real -unique $cols]
    set ::gtop($cell) $top
    set ::gbot($cell) $bottom
}

# Strap a row of gate contacts, return the strap's ends and centre
proc strap_row {pads} {
    set x1 1e9
    set x2 -1e9
    foreach r $pads {
        lassign $r a y1 b y2
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $b)}]
    }
    R m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    return [list [expr {$x1 - 0.06}] [expr {$x2 + 0.06}] [expr {($y1 + $y2) / 2.0}]]
}

# MOS cell with every gate strapped, top and bottom rows joined at the right
proc mos {cell type params} {
    device $cell $type [dict merge {guard 1 full_metal 1} $params]
    columns $cell
    load $cell
    set ::mirror 1
    set ::strap_top($cell) {}
    set ::strap_bot($cell) {}
    if {[llength $::gtop($cell)]} {set ::strap_top($cell) [strap_row $::gtop($cell)]}
    if {[llength $::gbot($cell)]} {set ::strap_bot($cell) [strap_row $::gbot($cell)]}
    if {[llength $::gtop($cell)] && [llength $::gbot($cell)]} {
        set xr [expr {[lindex $::cols($cell) end] + 0.085 + 0.03 + 0.17}]
        lassign $::strap_top($cell) a b yt
        lassign $::strap_bot($cell) c d yb
        R m1 $xr [expr {$yb - 0.115}] [expr {$xr + 0.2}] [expr {$yt + 0.115}]
        R m1 $b [expr {$yt - 0.115}] [expr {$xr + 0.2}] [expr {$yt + 0.115}]
        R m1 $d [expr {$yb - 0.115}] [expr {$xr + 0.2}] [expr {$yb + 0.115}]
    }
    save $cell
}

# Place a cell centred at (x, y) of the unmirrored half
proc place {cell x y {flip ""}} {
    set px [expr {$::mirror * $x}]
    set orient $flip
    if {$::mirror < 0} {
        set orient [expr {$flip eq "v" ? "180" : "h"}]
    }
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [grid $px]um [grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [grid $px]um [grid $y]um
    }
}

# Build the device cells
# Column metal is left off the x drains of M4 and MX and cut to the middle of the tank
# drains of M2 and the sources of M4 and MX, because full-length metal 1 couples each
# column to its neighbours along the whole finger. The x columns carry only the bias
# current, so local interconnect contacted at the track serves them.
set pdk sky130_fd_pr__
mos core_m2 ${pdk}pfet_01v8 [concat $size(m2) viasrc 40]
mos core_m4 ${pdk}pfet_01v8 [concat $size(m4) viasrc 0 viadrn 40]
mos core_ma ${pdk}pfet_01v8 [concat $size(ma) topc 0]
mos core_mx ${pdk}nfet_01v8 [concat $size(mx) topc 0 viasrc 0 viadrn +40]
mos core_mb ${pdk}nfet_01v8 [concat $size(mb) topc 0]
mos core_mt ${pdk}nfet_01v8 [concat $size(mt) topc 0]
device core_mr ${pdk}nfet_01v8 [dict merge {guard 1 full_metal 1 botc 0} $size(mr)]
device core_pair ${pdk}nfet_01v8_lvt [dict merge {guard 1 full_metal 1} $size(pair)]
columns core_pair
device core_cv ${pdk}cap_var_lvt [list w $var_width l $var_length nf $var_per_row botc 0 guard 0 full_metal 1]
columns core_cv
mos core_md ${pdk}nfet_01v8_lvt [concat $size(md) botc 0]
mos core_ms ${pdk}nfet_01v8 [concat $size(ms) topc 0]
device core_rf ${pdk}res_high_po_0p35 [list w $res_width l $rf_length guard 1 full_metal 1]
device core_rb ${pdk}res_high_po_0p35 [list w $res_width l $rb_length guard 1 full_metal 1]
device core_r1 ${pdk}res_high_po_0p35 [list w $res_width l $r1_length guard 1 full_metal 1]
device core_r2 ${pdk}res_high_po_0p35 [list w $res_width l $r2_length guard 1 full_metal 1]
device core_cm ${pdk}cap_mim_m3_1 [list w $mim_side l $mim_side]

# Strap the varactor gates
# The kit's varactor leaves its poly contacts 0.015 um inside the well, so
# the well is grown here to the 0.15 um that varac.5 asks for.
load core_cv
set strap_top(core_cv) [strap_row $gtop(core_cv)]
set cv_well [rects core_cv nwell]
set cv_top -1e9
set cv_bot 1e9
foreach r [rects core_cv poly] {
    set cv_top [expr {max($cv_top, [lindex $r 3])}]
}
foreach r $cv_well {
    lassign $r x1 y1 x2 y2
    R nwell $x1 $y1 $x2 [expr {max($y2, $cv_top + 0.15)}]
    set cv_bot [expr {min($cv_bot, $y1)}]
}
set cv_top [expr {$cv_top + 0.15}]
save core_cv

# Resistor contact ends: {x y1 y2} of the upper contact
proc res_end {cell} {
    foreach r [rects $cell viali] {
        lassign $r x1 y1 x2 y2
        if {$y1 > 0} {return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]}
    }
}

load core
box values 0 0 0 0

# Cell extents
foreach c {m2 m4 ma mx mb mt mr md ms pair rf rb r1 r2 cm} {
    lassign $bbox(core_$c) x1 y1 x2 y2
    set half_w($c) $x2
    set half_h($c) $y2
}

# Positions of the unmirrored (right) half
# The tail spans both halves on the nmos row, so the inner edge moves out with it.
set x_inner [expr {max($x_inner, $half_w(mt))}]
set x_m2 [expr {$x_inner + $half_w(m2)}]
set x_m4 [expr {$x_m2 + $half_w(m2) + $half_w(m4)}]
set x_ma [expr {$x_m4 + $half_w(m4) + $half_w(ma)}]
set x_mr [expr {$x_inner + $half_w(mr)}]
set x_rf [expr {$x_mr + $half_w(mr) + $half_w(rf)}]
set x_mx [expr {$x_rf + $half_w(rf) + $half_w(mx)}]
set x_mb [expr {$x_mx + $half_w(mx) + $half_w(mb)}]
# Keep MA's vb column over MB's drain track, because longer MX units push MB out
set x_ma [expr {max($x_ma, $x_mb + [lindex $cols(core_mb) 0] - [lindex $cols(core_ma) 1] + 0.45)}]
set x_ai_outer [expr {max($x_ma + $half_w(ma) + 0.27, $x_mb + $half_w(mb))}]
lassign $bbox(core_cm) cm_x1 cm_y1 cm_x2 cm_y2
set x_cm [expr {$x_ai_outer + 2.0 - $cm_x1}]
set y_cm [expr {$y_bottom + 2.3 - $cm_y1}]
set x_plate [expr {$x_cm + 24.43}]
set x_res [expr {$x_plate + 2.0 + $half_w(r2)}]
set cv_half_w [expr {[lindex [lindex $cv_well end] 2]}]
set x_cv [expr {$x_res + $half_w(r2) + 2.0 + $cv_half_w}]
set x_ring [expr {$x_cv + $cv_half_w + 0.6}]
set y_cv1 [expr {$y_bottom + 0.6 - $cv_bot}]
set y_cv2 [expr {$y_cv1 + $cv_top - $cv_bot + 1.4}]

# Column lists in place
proc at {cell x0} {
    return [lmap c $::cols($cell) {expr {$x0 + $c}}]
}

# Draw one half: the active inductor, its varactor and coupling capacitor
proc half {side} {
    global y_pmos y_nmos x_m2 x_m4 x_ma x_mr x_rf x_mx x_mb x_cm y_cm x_plate
    global x_res x_cv y_cv1 y_cv2 bus_vctrl bus_en bus_vss bus_vres bus_vn rail_vdd
    global cols coly strap_top strap_bot half_h half_w y_bottom x_ring x_tank_spine
    set ::mirror $side

    # Place the devices
    place core_m2 $x_m2 $y_pmos
    place core_m4 $x_m4 $y_pmos
    place core_ma $x_ma $y_pmos
    place core_mr $x_mr $y_nmos
    place core_rf $x_rf $y_nmos
    place core_mx $x_mx $y_nmos
    place core_mb $x_mb $y_nmos
    place core_cm $x_cm $y_cm
    place core_cv $x_cv $y_cv1
    place core_cv $x_cv $y_cv2

    # Tracks of the p row: vdd above, tank in the middle, x and vb below
    set t_vdd [expr {$y_pmos + 2.6}]
    set t_t $y_pmos
    set t_lo [expr {$y_pmos - 2.6}]
    set m2c [at core_m2 $x_m2]
    set m4c [at core_m4 $x_m4]
    set mac [at core_ma $x_ma]
    HW m2 $t_vdd [expr {[lindex $m2c 0] - 0.3}] [expr {[lindex $mac end] + 0.3}] 0.8
    set x_tank_up [expr {[lindex $m4c end] + 0.45}]
    HW m2 $t_lo [expr {[lindex $m4c 1] - 0.2}] [expr {[lindex $m4c end-1] + 0.2}] 0.3
    HW m2 $t_lo [expr {[lindex $mac 0] - 0.1}] [expr {[lindex $mac 1] + 0.4}] 0.8
    alternate $m2c $t_t $t_vdd 0 3 3
    alternate $m4c $t_lo $t_t 1 3 3
    alternate $mac $t_lo $t_vdd 0 3 2

    # Carry the tank on metal 3 from the pair's spine to the top of M4
    # Each tank column lands on the strap through its own via2 cuts and there is no metal 2
    # between columns, so every cut carries only its own column's current and the strap at
    # most 1.5 mA. One-finger end columns of M4 take one cut.
    HW m3 $t_t [expr {$x_tank_spine - 0.225}] [expr {$x_tank_up + 0.25}] 0.45
    foreach x [lrange $m2c 1 end-1] i [lsearch -all [lrange $m2c 1 end-1] *] {
        if {$i % 2 == 0} {
            VA V2 $x $t_t 1 2
        }
    }
    foreach x $m4c i [lsearch -all $m4c *] {
        if {$i % 2 == 0} {
            VA V2 $x $t_t 1 [expr {$i == 0 || $i == [llength $m4c] - 1 ? 1 : 2}]
        }
    }

    # Tracks of the n row: drains above, sources below
    set n_off [expr {([lindex $coly(core_mx) 0] + [lindex $coly(core_mx) 1]) / 2.0}]
    set n_d [expr {$y_nmos + $n_off + 1.0}]
    set n_s [expr {$y_nmos + $n_off - 1.0}]
    set mxc [at core_mx $x_mx]
    set mbc [at core_mb $x_mb]
    HW m2 $n_d [expr {$x_rf - 0.3}] [expr {[lindex $mxc end-1] + 0.2}] 0.3
    HW m2 $n_d [expr {[lindex $mbc 0] - 0.3}] [expr {[lindex $mbc 2] + 0.45}] 0.7
    HW m2 $n_s [expr {[lindex $mxc 0] - 0.3}] [expr {[lindex $mbc end] + 0.3}] 0.7
    alternate $mxc $n_d $n_s 1 2 2
    alternate $mbc $n_s $n_d 0 2 2

    # Feedback resistor and active resistor between x and g
    set mr_y [expr {$y_nmos - 0.155}]
    set mr_d [expr {$x_mr - 0.645}]
    set mr_s [expr {$x_mr + 0.645}]
    V1 $mr_d $mr_y
    R m1 [expr {$mr_s - 0.115}] [expr {$mr_y - 0.18}] [expr {$x_rf - 0.6}] [expr {$mr_y + 0.18}]
    VW m1 [expr {$x_rf - 0.7}] [expr {$mr_y - 0.18}] [expr {$y_nmos + 2.2}] 0.2
    R m1 [expr {$x_rf - 0.8}] [expr {$y_nmos + 1.8}] [expr {$x_rf + 0.125}] [expr {$y_nmos + 2.2}]
    set rf_top [expr {$y_nmos + 2.7}]
    set rf_bot [expr {$y_nmos - 2.7}]
    V1 $x_rf $rf_top
    V1 $x_rf $rf_bot
    VW m2 $mr_d $rf_bot $mr_y 0.36
    HW m2 $rf_bot $mr_d [expr {$x_rf + 0.45}] 0.36
    V2 [expr {$x_rf + 0.45}] $rf_bot
    V2 [expr {$x_rf + 0.45}] $n_d
    VW m3 [expr {$x_rf + 0.45}] $rf_bot $n_d

    # g from the feedback resistor up to the gate of M2
    lassign $strap_bot(core_m2) a b ys
    set yg [expr {$y_pmos + $ys - 0.07}]
    V1 $x_rf $yg
    VW m2 $x_rf $rf_top $yg 0.36

    # MR gate down to vres
    set mr_g [expr {$y_nmos + 0.38}]
    V1 $x_mr $mr_g
    VW m2 $x_mr $mr_g [expr {$mr_g + 0.45}] 0.36
    V2 $x_mr [expr {$mr_g + 0.45}]
    V2 $x_mr [expr {([lindex $bus_vres 0] + [lindex $bus_vres 1]) / 2.0}]
    VW m3 $x_mr [expr {([lindex $bus_vres 0] + [lindex $bus_vres 1]) / 2.0}] [expr {$mr_g + 0.45}]

    # x from the n row to the drains of M4
    # The row of cuts at the top reaches the third drain column of M4, so the track beyond
    # it carries one column's current.
    set x_xv [expr {([lindex $m4c 1] + [lindex $m4c 3]) / 2.0}]
    VA V2 $x_xv $n_d 7 1
    VA V2 $x_xv $t_lo 7 1
    VW m3 $x_xv $n_d $t_lo 0.45

    # Widen the x track of MX towards the link, 0.18 um for each drain column it gathers
    set x_pad [expr {$x_xv - 1.39}]
    set drains {}
    foreach x $mxc i [lsearch -all $mxc *] {
        if {$i % 2 && $x < $x_pad} {
            lappend drains $x
        }
    }
    foreach x1 $drains x2 [concat [lrange $drains 1 end] $x_pad] n [lsearch -all $drains *] {
        set width [expr {max(0.3, 0.18 * ($n + 1))}]
        R m2 $x1 [expr {$n_d - 0.15}] $x2 [expr {$n_d - 0.15 + $width}]
    }

    # vb: MA drain, MB drain, gates of M4 and MA
    set x_vb [expr {[lindex $mac 1] - 0.45}]
    VA V2 $x_vb $t_lo 1 2
    VA V2 $x_vb $n_d 1 2
    VW m3 $x_vb $n_d $t_lo
    set c_vb [expr {$y_pmos - $half_h(m2) - 1.4}]
    lassign $strap_bot(core_m4) a b ys
    set x_g4 [expr {$x_m4 + ($a + $b) / 2.0}]
    set yg4 [expr {$y_pmos + $ys - 0.07}]
    V1 $x_g4 $yg4
    VW m2 $x_g4 $c_vb $yg4 0.36
    lassign $strap_bot(core_ma) a b ys
    set yga [expr {$y_pmos + $ys - 0.07}]
    V1 $x_ma $yga
    VW m2 $x_ma $c_vb $yga 0.36
    HW m2 $c_vb [expr {$x_g4 - 0.18}] [expr {$x_ma + 0.18}] 0.5
    V2 $x_vb $c_vb

    # Gates of MX and MB down to vn
    set vn_y [expr {([lindex $bus_vn 0] + [lindex $bus_vn 1]) / 2.0}]
    foreach cell {core_mx core_mb} x0 [list $x_mx $x_mb] {
        lassign $strap_bot($cell) a b ys
        set yv [expr {$y_nmos + $ys - 0.07}]
        foreach x [list [expr {$x0 + $a + 0.3}] [expr {$x0 + $b - 0.3}]] {
            V1 $x $yv
            VW m2 $x [lindex $bus_vn 0] $yv 0.36
        }
    }

    # Sources of the n row down to the vss rail
    set vss_y [expr {([lindex $bus_vss 0] + [lindex $bus_vss 1]) / 2.0}]
    foreach x [list [lindex $mxc 2] [lindex $mxc 8] [expr {[lindex $mbc 1] + 0.4}]] cuts {4 4 2} {
        set x_via [expr {$x + 0.4 * $cuts}]
        VA V2 $x $n_s $cuts 1
        VA V2 $x $vss_y $cuts 2
        VA V1 $x_via $vss_y $cuts 2
        HW m2 $vss_y $x $x_via 0.78
        VW m3 $x $vss_y $n_s
    }

    # Tie the n row's rings to the vss rail
    foreach x [list [expr {$x_mx - 0.4}] [expr {$x_mb}]] {
        set yr [expr {$y_nmos - $half_h(mx)}]
        MC $x $yr
        VW m1 $x [lindex $bus_vss 1] $yr 0.3
    }

    # Sources of the p row and the p rings up to the vdd rail
    # Risers sit on vdd columns, clear of the tank columns beside them
    foreach i {4 10 14 18} {
        VW m2 [lindex $m2c $i] $t_vdd [lindex $rail_vdd 0] 0.8
    }
    VW m2 [expr {$x_ma + 0.45}] $t_vdd [lindex $rail_vdd 0] 0.8
    foreach cell {core_m2 core_m4 core_ma} x0 [list $x_m2 $x_m4 $x_ma] {
        set yr [expr {$y_pmos + $half_h([string range $cell 5 end])}]
        MC $x0 $yr
        VW m1 $x0 $yr [lindex $rail_vdd 0] 0.3
    }

    # Tank up to the top plate of the coupling capacitor
    # The tank climbs to metal 4 beside M4, so it passes over MA far above its metal 1.
    set x_cm_in [expr {$x_cm - 24.43}]
    V3 $x_tank_up $t_t
    R m3 [expr {$x_tank_up - 0.25}] [expr {$t_t - 0.25}] [expr {$x_tank_up + 0.25}] [expr {$t_t + 0.25}]
    HW m4 $t_t [expr {$x_tank_up - 0.21}] [expr {$x_cm_in + 1.5}] 0.6

    # Varactor gates to the bottom plate's edge, wells to vctrl
    set x_link [expr {$x_plate - 0.2}]
    set vctrl_y [expr {([lindex $bus_vctrl 0] + [lindex $bus_vctrl 1]) / 2.0}]
    set cvc [at core_cv $x_cv]
    set x_wv [expr {$x_cv + 4.65}]
    foreach y0 [list $y_cv1 $y_cv2] {
        lassign $strap_top(core_cv) a b ys
        set yg [expr {$y0 + $ys + 0.07}]
        foreach i {0 2 4} {
            set x [expr {$x_cv + 3.1 * ($i - 2)}]
            V1 $x $yg
        }
        HW m2 $yg [expr {$x_cv - 6.4}] [expr {$x_cv + 6.4}] 0.36
        V2 [expr {$x_cv - 5.5}] $yg
        HW m3 $yg $x_link [expr {$x_cv - 5.5}] 0.4
        HW m2 $y0 [expr {$x_cv - 6.6}] [expr {$x_cv + 6.6}] 1.0
        foreach i {0 1 2 3 4} {
            set x [expr {$x_cv + 3.1 * ($i - 2)}]
            R via1 [expr {$x - 0.4}] [expr {$y0 - 0.4}] [expr {$x + 0.4}] [expr {$y0 + 0.4}]
        }
        V2 $x_wv $y0
    }
    V2 $x_wv $vctrl_y
    VW m3 $x_wv $vctrl_y $y_cv2

    # Bias divider of the varactor gates: footer MS on vss, diode MD, R2, RB to g, R1 to vdd
    # The footer's gate row sits 0.5 um above the vctrl bus, so MD and its drain riser clear the buses.
    lassign $strap_bot(core_ms) g1 g2 g_ms
    set y_ms [expr {[lindex $bus_vctrl 1] + 0.5 - $g_ms}]
    set y_md [expr {$y_ms + $half_h(ms) + $half_h(md)}]
    set y_r2 [expr {$y_md + $half_h(md) + $half_h(r2)}]
    place core_ms $x_res $y_ms
    place core_md $x_res $y_md
    set y_rb [expr {$y_r2 + $half_h(r2) + $half_h(rb)}]
    set y_r1 [expr {$y_rb + $half_h(rb) + $half_h(r1)}]
    place core_r2 $x_res $y_r2
    place core_rb $x_res $y_rb
    place core_r1 $x_res $y_r1
    lassign [res_end core_r2] rx e1 e2
    set r2_lo [expr {$y_r2 - ($e1 + $e2) / 2.0}]
    set r2_hi [expr {$y_r2 + ($e1 + $e2) / 2.0}]
    lassign [res_end core_rb] rx e1 e2
    set rb_lo [expr {$y_rb - ($e1 + $e2) / 2.0}]
    set rb_hi [expr {$y_rb + ($e1 + $e2) / 2.0}]
    lassign [res_end core_r1] rx e1 e2
    set r1_lo [expr {$y_r1 - ($e1 + $e2) / 2.0}]
    set r1_hi [expr {$y_r1 + ($e1 + $e2) / 2.0}]

    # Divider midpoint beside the column
    set x_mid [expr {$x_res + 0.6}]
    foreach y [list $r2_hi $rb_lo $r1_lo] {
        V1 $x_res $y
        HW m2 $y $x_res $x_mid 0.26
    }
    VW m2 $x_mid [expr {$r2_hi - 0.13}] [expr {$r1_lo + 0.13}] 0.36

    # RB to the bar, R1 to vdd, R2 to the ring
    V1 $x_res $rb_hi
    V2 [expr {$x_res - 0.5}] $rb_hi
    HW m2 $rb_hi [expr {$x_res - 0.5}] $x_res 0.36
    HW m3 $rb_hi $x_link [expr {$x_res - 0.5}] 0.4
    VW m1 $x_res $r1_hi [lindex $rail_vdd 0] 0.26

    # MD gate and drain to the foot of R2
    # Contacts sit at opposite ends of the short MD columns, so the two risers never meet.
    lassign $cols(core_md) x_source x_drain
    lassign $coly(core_md) d1 d2
    lassign $strap_top(core_md) a b g_y
    VW m1 $x_res [expr {$y_md + $g_y}] $r2_lo 0.26
    V1 $x_res $r2_lo
    set y_drain [expr {$y_md + $d2 - 0.13}]
    V1 [expr {$x_res + $x_drain}] $y_drain
    VW m2 [expr {$x_res + $x_drain}] $y_drain $r2_lo 0.26
    HW m2 $r2_lo $x_res [expr {$x_res + $x_drain + 0.13}] 0.36

    # MD source down to the footer's drain, footer source to its ring
    lassign $cols(core_ms) x_foot x_vss
    lassign $coly(core_ms) f1 f2
    set y_source [expr {$y_md + $d1 + 0.13}]
    set y_foot [expr {$y_ms + $f2 - 0.13}]
    V1 [expr {$x_res + $x_source}] $y_source
    V1 [expr {$x_res + $x_foot}] $y_foot
    VW m2 [expr {$x_res + $x_source}] $y_foot $y_source 0.26
    HW m1 $y_ms [expr {$x_res + $x_vss}] [expr {$x_res + $half_w(ms)}] 0.3
    MC [expr {$x_res + $half_w(ms)}] $y_ms

    # Footer gate down across vctrl to the en bus, footer ring down to the guard ring
    # The en bus runs 1.5 um below the coupling capacitor's bottom plate, so g keeps its capacitance.
    set x_gate [expr {$x_res + ($g1 + $g2) / 2.0}]
    set en_y [expr {([lindex $bus_en 0] + [lindex $bus_en 1]) / 2.0}]
    VW m1 $x_gate $en_y [expr {$y_ms + $g_ms}] 0.26
    V1H $x_gate $en_y
    set x_tie [expr {$x_res + $half_w(ms)}]
    MC $x_tie [expr {$y_ms - $half_h(ms)}]
    VW m1 $x_tie $y_bottom [expr {$y_ms - $half_h(ms)}] 0.3
}

half 1
half -1
set mirror 1

# Tail device and its tracks
place core_mt 0 $y_nmos
set mtc [at core_mt 0]
set mt_off [expr {([lindex $coly(core_mt) 0] + [lindex $coly(core_mt) 1]) / 2.0}]
set mt_d [expr {$y_nmos + $mt_off + 1.0}]
set mt_s [expr {$y_nmos + $mt_off - 1.0}]
HW m2 $mt_d [expr {[lindex $mtc 1] - 0.3}] [expr {[lindex $mtc end-1] + 0.3}] 1.2
HW m2 $mt_s [expr {[lindex $mtc 0] - 0.3}] [expr {[lindex $mtc end] + 0.3}] 1.2
alternate $mtc $mt_d $mt_s 0 2 2

# MT sources down to the vss plate below the bus, gate down to vn
set y_land [expr {[lindex $bus_vss 0] - 1.4}]
foreach x {-6.6 6.6} {
    VA V2 $x $mt_s 5 3
    VA V2 $x $y_land 5 3
    VA V1 $x [expr {$y_land - 1.6}] 7 4
    VW m2 $x [expr {$y_land - 2.21}] $y_land 2.28
    VW m3 $x $y_land $mt_s 1.0
}
lassign $strap_bot(core_mt) a b ys
set yv [expr {$y_nmos + $ys - 0.07}]
foreach x [list [expr {$a + 0.3}] 0 [expr {$b - 0.3}]] {
    V1 $x $yv
    VW m2 $x [lindex $bus_vn 0] $yv 0.36
}
foreach x {-4 4} {
    set yr [expr {$y_nmos - $half_h(mt)}]
    MC $x $yr
    VW m1 $x [lindex $bus_vss 1] $yr 0.3
}

# Pair: two rows that share a ring bar
# Each row holds fingers of both devices around a centre dummy, and the lower row
# swaps them, so MP sits top left and bottom right and MN top right and bottom left.
set y_row(top) [expr {$y_pair + $half_h(pair)}]
set y_row(bottom) [expr {$y_pair - $half_h(pair)}]
place core_pair 0 $y_row(top)
place core_pair 0 $y_row(bottom)
set y_link(top) [expr {$y_pair + 2 * $half_h(pair) + 0.43}]
set y_link(bottom) [expr {$y_pair - 2 * $half_h(pair) - 0.43}]

# Find the gate pads of the pair cell by finger
set pc $cols(core_pair)
foreach r [concat $gtop(core_pair) $gbot(core_pair)] {
    lassign $r x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set k [expr {round(($x - [lindex $pc 0]) / ([lindex $pc 1] - [lindex $pc 0]) - 0.5)}]
    set pad($k) [list $x [expr {($y1 + $y2) / 2.0}]]
}

# Draw one side of the pair's wiring, mirrored for the other
# This side's tank node takes the drain of the upper row and the gates of the lower row
# to the outer spine, and the inner spine carries the other node from the far side. The
# two links across the middle are on metal 2 and metal 4, swapped between the sides, so
# tp and tn see the same wires and vias.
proc pair_side {side} {
    global pc pad y_row y_link x_tank_spine x_cross_spine mt_d half_w half_h y_nmos
    set ::mirror $side
    set spine(upper) $x_tank_spine
    set spine(lower) $x_cross_spine
    set gate_spine(upper) $x_cross_spine
    set gate_spine(lower) $x_tank_spine
    set drain [lindex $pc 5]

    foreach row {top bottom} part {upper lower} {
        set y0 $y_row($row)

        # Strap the tail columns on a track through the row
        # The track is narrow where it crosses the drain column, to keep the tank off the tail.
        HW m2 $y0 0 [expr {[lindex $pc 7] + 0.3}] 0.6
        HW m2 $y0 [expr {[lindex $pc 5] + 0.24}] [expr {[lindex $pc 7] + 0.3}] 1.22
        R m2 0 [expr {$y0 - 0.61}] [expr {[lindex $pc 4] + 0.18}] [expr {$y0 + 0.61}]
        foreach i {4 6 7} {
            VA V1 [lindex $pc $i] $y0 1 4
        }

        # Take the drain to its spine above and below the tail track
        foreach dy {-1.2 1.2} {
            set y [expr {$y0 + $dy}]
            VA V1 $drain $y 1 3
            HW m2 $y [expr {$drain - 0.18}] $spine($part) 0.4
            VA V2 $spine($part) $y 1 2
        }

        # Take the gates to the other spine, from vias beyond the pads
        foreach k {4 5} {
            lassign $pad($k) x yp
            set y [expr {$y0 + $yp + ($yp > 0 ? 0.2 : -0.2)}]
            V1 $x $y
            HW m2 $y [expr {$x - 0.18}] $gate_spine($part) 0.3
            V2 $gate_spine($part) $y
        }

        # Tie the dummy gates to the tail
        # Gate, drain and source all on the tail keep the dummies off, and LVS drops them as shorted.
        lassign $pad(6) x yp
        set xe [lindex $pc 7]
        set y [expr {$y0 + $yp}]
        R m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$xe + 0.115}] [expr {$y + 0.115}]
        R m1 [expr {$xe - 0.115}] [expr {$y - 0.115}] [expr {$xe + 0.115}] $y0
        lassign $pad(3) x yp
        set xe [lindex $pc 4]
        set y [expr {$y0 + $yp}]
        R m1 $x [expr {$y - 0.115}] [expr {$xe + 0.115}] [expr {$y + 0.115}]
        R m1 [expr {$xe - 0.115}] $y0 [expr {$xe + 0.115}] [expr {$y + 0.115}]
    }

    # Run the spines, and the links to the far side
    # The tank spine takes 1.5 mA from the tank and the cross spine half of that. Either link
    # is sized for the whole 0.75 mA of the far row, because the two share it by resistance.
    foreach x [list $x_tank_spine $x_cross_spine] width {0.45 0.4} {
        VW m3 $x [expr {$y_link(bottom) - 0.21}] [expr {$y_link(top) + 0.21}] $width
    }
    foreach row {top bottom} layer [expr {$side > 0 ? {m2 m4} : {m4 m2}}] {
        set y $y_link($row)
        set width [expr {$layer eq "m2" ? 0.55 : 0.3}]
        HW $layer $y [expr {-$x_cross_spine - 0.21}] [expr {$x_tank_spine + 0.21}] $width
        foreach x [list [expr {-$x_cross_spine}] $x_tank_spine] {
            VA [expr {$layer eq "m2" ? "V2" : "V3"}] $x $y 2 2
        }
    }

    # Drop the tail to the drains of MT
    set x [expr {([lindex $pc 6] + [lindex $pc 7]) / 2.0}]
    VA V2 $x $y_row(top) 3 3
    VA V2 $x $y_row(bottom) 3 3
    VA V2 $x $mt_d 5 3
    VW m3 $x $mt_d $y_row(top) 0.9

    # Tie the pair's ring to the ring of MT
    set y1 [expr {$y_nmos + $half_h(mt)}]
    set y2 [expr {$y_row(bottom) - $half_h(pair)}]
    MC $half_w(pair) $y1
    MC $half_w(pair) $y2
    VW m1 $half_w(pair) $y1 $y2 0.23
}

pair_side 1
pair_side -1
set mirror 1

# Buses and rails
set x_bus [expr {$x_mb + $half_w(mb)}]
R m2 -$x_bus [lindex $bus_vn 0] $x_bus [lindex $bus_vn 1]
R m2 -$x_bus [lindex $bus_vres 0] $x_bus [lindex $bus_vres 1]
R m1 -$x_bus [lindex $bus_vss 0] $x_bus [lindex $bus_vss 1]
set x_in [expr {$x_ring - 0.5}]
R m2 -$x_in [lindex $bus_vctrl 0] $x_in [lindex $bus_vctrl 1]
set x_en [expr {$x_res + 0.3}]
R m2 -$x_en [lindex $bus_en 0] $x_en [lindex $bus_en 1]
R m1 -$x_in [lindex $rail_vdd 0] $x_in [lindex $rail_vdd 1]
R m2 -$x_in [lindex $rail_vdd 0] $x_in [lindex $rail_vdd 1]
R via1 -[expr {$x_in - 0.2}] [expr {[lindex $rail_vdd 0] + 0.2}] [expr {$x_in - 0.2}] [expr {[lindex $rail_vdd 1] - 0.2}]

# Feed vdd on metal 3 over the middle of the rail
# The strap stops short of the coupling capacitors, whose bottom plates are the varactor gates.
# The rail sits 2.1 um above the cuts at the tank spines' tops and 2.4 um above the coupling capacitors,
# which keeps vdd off the tank and the varactor gates.
set y_rail [expr {([lindex $rail_vdd 0] + [lindex $rail_vdd 1]) / 2.0}]
R m3 -$x_bus [lindex $rail_vdd 0] $x_bus [lindex $rail_vdd 1]
set feed_cuts [expr {int(($x_bus - 1.0) / 0.4)}]
VA V2 [expr {$x_bus / 2.0}] $y_rail $feed_cuts 3
VA V2 [expr {-$x_bus / 2.0}] $y_rail $feed_cuts 3

# vss plate from the bus down to the guard ring
R m1 -$x_bus $y_bottom $x_bus [lindex $bus_vss 1]

# Guard ring around the core, on vss
proc ring_side {x1 y1 x2 y2} {
    R psubdiff [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    R li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    R m1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    if {$x1 == $x2} {
        R psc [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
        R mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    } else {
        R psc [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
        R mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    }
}
ring_side -$x_ring $y_bottom $x_ring $y_bottom
ring_side -$x_ring $y_top $x_ring $y_top
ring_side -$x_ring $y_bottom -$x_ring $y_top
ring_side $x_ring $y_bottom $x_ring $y_top

# Port labels on metal
proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}
pin vdd m3 0 $y_rail
pin vss m1 0 [expr {$y_bottom + 0.22}]
pin tp m3 -6.0 $y_pmos
pin tn m3 6.0 $y_pmos
pin vn m2 0 [expr {([lindex $bus_vn 0] + [lindex $bus_vn 1]) / 2.0}]
pin vres m2 0 [expr {([lindex $bus_vres 0] + [lindex $bus_vres 1]) / 2.0}]
pin vctrl m2 0 [expr {([lindex $bus_vctrl 0] + [lindex $bus_vctrl 1]) / 2.0}]
pin en m2 0 [expr {([lindex $bus_en 0] + [lindex $bus_en 1]) / 2.0}]

# Write the cells and the GDS
save core
puts "core area [expr {2 * $x_ring * ($y_top - $y_bottom)}] um2"
gds write core.gds
quit -noprompt
