# Integrator1 layout

# Start an empty top cell
drc off
units internal
snap internal
load integrator1 -silent
box values 0 0 0 0

# Paint in microns
proc u {v} {
    return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts are drawn larger than the minimum so that Magic's cut grid always
# finds room for a cut on 5 nm centres.
proc via1 {x y} {
    square m1 $x $y 0.19
    square m2 $x $y 0.19
    square via1 $x $y 0.16
}

proc via2 {x y} {
    square m2 $x $y 0.21
    square m3 $x $y 0.21
    square via2 $x $y 0.17
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.19
}

proc label_at {name layer x y} {
    square $layer $x $y 0.1
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Place a kit generator by its centre, one definition per parameter set
set definitions [dict create]
proc place_device {name generator parameters x y {orientation 0}} {
    global definitions
    set key "$generator $parameters"
    if {![dict exists $definitions $key]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$generator generated {*}$parameters
        select cell generated
        dict set definitions $key [instance list celldef generated]
        delete
    }
    set definition [dict get $definitions $key]
    if {$orientation == 0} {
        getcell $definition child 0 0 parent [u $x] [u $y]
    } else {
        getcell $definition $orientation child 0 0 parent [u $x] [u $y]
    }
    identify $name
    select clear
}

# Locate columns, gates and rings of a generated MOS (unrotated, centre at 0)
proc pitch {l} {return [expr {$l + 0.29}]}
proc column_x {cx l nf k} {return [expr {$cx + ($k - $nf / 2.0) * [pitch $l]}]}
proc gate_x {cx l nf j} {return [expr {$cx + ($j + 0.5 - $nf / 2.0) * [pitch $l]}]}
proc ring_x {l nf} {return [expr {$nf * [pitch $l] / 2.0 + 0.57}]}
proc ring_y {w type} {
    if {$type eq "p"} {return [expr {$w / 2.0 + 0.83}]}
    return [expr {$w / 2.0 + 0.785}]
}
proc pad_y {w type} {
    if {$type eq "p"} {return [expr {$w / 2.0 + 0.32}]}
    return [expr {$w / 2.0 + 0.275}]
}

# Join the gate contacts of one side into a strap
proc gate_strap {cx cy w l nf type side} {
    set y [expr {$cy + $side * [pad_y $w $type]}]
    set half [expr {($l - 0.04) / 2.0}]
    hwire m1 $y [expr {[gate_x $cx $l $nf 0] - $half}] [expr {[gate_x $cx $l $nf [expr {$nf - 1}]] + $half}] 0.23
    return $y
}

# Find the centres of a row of abutting units
proc row_centres {left widths} {
    set centres {}
    set x $left
    foreach width $widths {
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width}]
    }
    return $centres
}

# Unit patterns: A drives v1n, B drives v1p, x marks the auxiliary cell, D a dummy.
# The main pair and cascode halves sit either side of the auxiliary block, where
# ABABB|AABAB keeps the A and B centroids 0.7 um apart (ABBAA|BBAAB: 8.8 um).
set pair_main {A B A B B A A B A B}
set pair_aux {A B B A A B B A A B B A A B}
set cascode_aux {A B B A A B B A A B}
set tail_order {D A B B A A B B A A B xA xB xB xA B A A B B A A B B A D}

# Set the supply lines just outside the widest PMOS and NMOS rows
set vdda_x 84.0
set vss_x 44.0

# Set the row heights
set y_tail 0.0
set y_rdeg -23.205
set y_raux -34.595
set y_pair -47.11
set y_cascode [expr {$y_pair - 7.66}]
set y_tops -65.11
set y_loads -91.88
set y_cmfbp -117.83
set y_cmfbn -126.485
set y_cap -146.2

# Set the cross-row lines (metal3); most sit on a via column of their own net
set x_sa -39.21
set x_sb 40.5
set x_sxa -9.15
set x_sxb 7.86
set x_da -40.5
set x_db 39.21
set x_dxa -5.43
set x_dxb 9.15
set x_v1n -30.0
set x_v1p 30.06
set x_lpu -18.0
set x_lnu 18.0
set x_dfu -1.0
set x_cmi1 -23.0
set x_cmo1 23.0

# ---------------------------------------------------------------- tail row
puts "integrator1: tail row"
# Each unit is one two-finger device, which is a series stack of two with the
# middle diffusion as its inner node, turned so that the fingers run vertically.
set widths {}
foreach kind $tail_order {lappend widths 3.66}
set centres [row_centres -47.58 $widths]
set tail_sa [expr {$y_tail - 9.76}]
set tail_sb [expr {$y_tail - 10.36}]
set tail_sxa [expr {$y_tail - 17.76}]
set tail_sxb [expr {$y_tail - 18.36}]
set tail_gate [expr {$y_tail + 4.1}]
set index 0
foreach kind $tail_order cx $centres {
    incr index
    if {[string match x* $kind]} {set l 16} else {set l 8}
    set stack [pitch $l]
    set ring [ring_x $l 2]
    place_device tail$index pfet_01v8 "w 2 l $l nf 2 viagl 100" $cx $y_tail 90
    set top [expr {$y_tail + $stack}]
    set bottom [expr {$y_tail - $stack}]
    set strap_x [expr {$cx + 1.32}]
    set strap_half [expr {$stack / 2.0 + ($l - 0.04) / 2.0}]
    vwire m1 $strap_x [expr {$y_tail - $strap_half}] [expr {$y_tail + $strap_half}] 0.23

    # Tie the source strip to the ring rail
    vwire m1 $cx $top [expr {$y_tail + $ring}] 0.23
    if {$kind eq "D"} {
        vwire m1 $cx $bottom $top 0.23
        vwire m1 $strap_x $y_tail [expr {$y_tail + $ring}] 0.23
        continue
    }
    via1 $strap_x $tail_gate
    switch $kind {
        A {set track $tail_sa}
        B {set track $tail_sb}
        xA {set track $tail_sxa}
        xB {set track $tail_sxb}
    }
    vwire m1 $cx $bottom $track 0.23
    via1 $cx $track
}
hwire m2 $tail_gate -45.75 45.75
hwire m2 $tail_sa -45.75 45.75
hwire m2 $tail_sb -45.75 45.75
hwire m2 $tail_sxa -10.0 10.0
hwire m2 $tail_sxb -10.0 10.0

# Join the ring rails (main units at +8.86, auxiliary units at +16.86)
set rail_low [expr {$y_tail + 8.86}]
set rail_high [expr {$y_tail + 16.86}]
hwire m1 $rail_low -49.0 -7.32 0.23
hwire m1 $rail_low 7.32 49.0 0.23
hwire m1 $rail_high [expr {-$vdda_x}] $vdda_x 0.23
vwire m1 -49.0 $rail_low $rail_high 0.23
vwire m1 49.0 $rail_low $rail_high 0.23
foreach x [list [expr {-$vdda_x}] $vdda_x] {via12 $x $rail_high}

# ---------------------------------------------------------------- resistors
puts "integrator1: degeneration resistors"
# Strips run horizontally. The outer strip of each resistor is a dummy tied to
# the ring at both ends, and the others are joined in series at alternate ends.
proc place_resistor {name l nx cx cy} {
    place_device $name res_high_po_0p35 "l $l nx $nx n_guard 1 viagl 100 viagr 100" $cx $cy 90
}
proc strip_y {cy nx k} {return [expr {$cy - ($k - ($nx - 1) / 2.0) * 0.83}]}
proc head_x {cx l side} {return [expr {$cx + $side * ($l / 2.0 + 0.9975)}]}

proc series_strips {cx cy l nx} {
    set ring [expr {($nx - 1) / 2.0 * 0.83 + 1.045}]
    foreach k [list 0 [expr {$nx - 1}]] side {1 -1} {
        foreach end {-1 1} {
            vwire m1 [head_x $cx $l $end] [strip_y $cy $nx $k] [expr {$cy + $side * $ring}] 0.25
        }
    }
    for {set k 1} {$k < $nx - 2} {incr k} {
        if {$k % 2} {set end 1} else {set end -1}
        vwire m1 [head_x $cx $l $end] [strip_y $cy $nx $k] [strip_y $cy $nx [expr {$k + 1}]] 0.25
    }
    global vdda_x
    foreach y [list [expr {$cy + $ring}] [expr {$cy - $ring}]] {
        hwire m1 $y [expr {-$vdda_x}] $vdda_x 0.23
        foreach x [list [expr {-$vdda_x}] $vdda_x] {via12 $x $y}
    }
}

# Split RDEG (L=195.2) into 3 strips and RAUX (L=950) into 15 of nearly the same length
set rdeg_l 65.07
set raux_l 63.335
place_resistor RDEG $rdeg_l 5 0 $y_rdeg
place_resistor RAUX $raux_l 17 0 $y_raux
series_strips 0 $y_rdeg $rdeg_l 5
series_strips 0 $y_raux $raux_l 17

# Take the ends to their lines: first active strip at the left, last at the right
proc resistor_end {cx cy l nx k side line_x} {
    set x [head_x $cx $l $side]
    set y [strip_y $cy $nx $k]
    via1 $x $y
    hwire m2 $y $x $line_x
    via2 $line_x $y
}
resistor_end 0 $y_rdeg $rdeg_l 5 1 -1 $x_sa
resistor_end 0 $y_rdeg $rdeg_l 5 3 1 $x_sb
resistor_end 0 $y_raux $raux_l 17 1 -1 $x_sxa
resistor_end 0 $y_raux $raux_l 17 15 1 $x_sxb

# ---------------------------------------------------------------- pair and cascode rows
puts "integrator1: pair and cascode rows"
# Units of one row abut, so their guard rings merge into one ring and well.
# Every track runs the length of the row; a unit connects by a via where its
# strip crosses its own net's track.
proc mos_unit {name generator w l nf type cx cy nets tracks gate_side rings} {
    # nets: {even-column net, odd-column net, gate net}; tracks: net to y offset
    place_device $name $generator "w $w l $l nf $nf viagt $rings viagb $rings" $cx $cy
    lassign $nets even odd gate
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {set net $odd} else {set net $even}
        via1 [column_x $cx $l $nf $k] [expr {$cy + [dict get $tracks $net]}]
    }
    set strap [gate_strap $cx $cy $w $l $nf $type $gate_side]
    set track_y [expr {$cy + [dict get $tracks $gate]}]
    set middle [gate_x $cx $l $nf [expr {$nf / 2}]]
    if {abs($track_y - $strap) > 0.01} {
        vwire m1 $middle $strap $track_y 0.23
    }
    via1 $middle $track_y
}

# Tie every strip and the gate of a dummy to the ring
proc mos_dummy {name generator w l nf type cx cy} {
    place_device $name $generator "w $w l $l nf $nf viagt 100 viagb 100" $cx $cy
    set ring [ring_y $w $type]
    for {set k 0} {$k <= $nf} {incr k} {via1 [column_x $cx $l $nf $k] $cy}
    hwire m2 $cy [column_x $cx $l $nf 0] [column_x $cx $l $nf $nf]
    set x0 [column_x $cx $l $nf 0]
    vwire m2 $x0 $cy [expr {$cy + $ring}]
    via1 $x0 [expr {$cy + $ring}]
    set strap [gate_strap $cx $cy $w $l $nf $type 1]
    vwire m1 [gate_x $cx $l $nf 0] $strap [expr {$cy + $ring}] 0.23
}

# Draw MPA and MPB as 5 units of 7 fingers each (W=175 nf=35), MXA and MXB as
# single fingers (W=17.5 nf=7)
set pair_tracks [dict create inp 2.82 sa 2.0 da 1.4 sxa 0.9 dxa 0.3 dxb -0.3 sxb -0.9 db -1.4 sb -2.0 inn -2.82]
set widths [list 3.72]
foreach kind [lrange $pair_main 0 4] {lappend widths 10.17}
foreach kind $pair_aux {lappend widths 2.43}
foreach kind [lrange $pair_main 5 9] {lappend widths 10.17}
lappend widths 3.72
set centres [row_centres -71.58 $widths]
set kinds [concat D [lrange $pair_main 0 4] [lmap k $pair_aux {string cat x $k}] [lrange $pair_main 5 9] D]
set index 0
foreach kind $kinds cx $centres {
    incr index
    switch $kind {
        D {mos_dummy pair_dummy$index pfet_01v8_lvt 5 1 2 p $cx $y_pair}
        A {mos_unit MPA$index pfet_01v8_lvt 5 1 7 p $cx $y_pair {sa da inp} $pair_tracks 1 100}
        B {mos_unit MPB$index pfet_01v8_lvt 5 1 7 p $cx $y_pair {sb db inn} $pair_tracks -1 100}
        xA {mos_unit MXA$index pfet_01v8_lvt 2.5 1 1 p $cx $y_pair {sxa dxa inp} $pair_tracks 1 0}
        xB {mos_unit MXB$index pfet_01v8_lvt 2.5 1 1 p $cx $y_pair {sxb dxb inn} $pair_tracks -1 0}
    }
}
set pair_span [expr {71.58 - 3.72}]
foreach net {inp sa da db sb inn} {
    hwire m2 [expr {$y_pair + [dict get $pair_tracks $net]}] [expr {-$pair_span}] $pair_span
}
foreach net {sxa dxa dxb sxb} {
    hwire m2 [expr {$y_pair + [dict get $pair_tracks $net]}] -17.01 17.01
}

# Draw MCA and MCB as 5 units of 11 fingers each (W=275 nf=55), MCXA and MCXB
# as 5 units of 2 fingers each (W=25 nf=10)
set cascode_tracks [dict create pb_cas 2.82 da 2.0 dxa 0.9 v1n 0.3 v1p -0.3 dxb -0.9 db -2.0]
set widths [list 3.12]
foreach kind [lrange $pair_main 0 4] {lappend widths 12.03}
foreach kind $cascode_aux {lappend widths 3.72}
foreach kind [lrange $pair_main 5 9] {lappend widths 12.03}
lappend widths 3.12
set centres [row_centres -81.87 $widths]
set kinds [concat D [lrange $pair_main 0 4] [lmap k $cascode_aux {string cat x $k}] [lrange $pair_main 5 9] D]
set index 0
foreach kind $kinds cx $centres {
    incr index
    switch $kind {
        D {mos_dummy cascode_dummy$index pfet_01v8_lvt 5 0.7 2 p $cx $y_cascode}
        A {mos_unit MCA$index pfet_01v8_lvt 5 0.7 11 p $cx $y_cascode {da v1n pb_cas} $cascode_tracks 1 100}
        B {mos_unit MCB$index pfet_01v8_lvt 5 0.7 11 p $cx $y_cascode {db v1p pb_cas} $cascode_tracks 1 100}
        xA {mos_unit MCXA$index pfet_01v8_lvt 2.5 1 2 p $cx $y_cascode {dxa v1p pb_cas} $cascode_tracks 1 0}
        xB {mos_unit MCXB$index pfet_01v8_lvt 2.5 1 2 p $cx $y_cascode {dxb v1n pb_cas} $cascode_tracks 1 0}
    }
}
set cascode_span [expr {81.87 - 3.12}]
foreach net {pb_cas da v1n v1p db} {
    hwire m2 [expr {$y_cascode + [dict get $cascode_tracks $net]}] [expr {-$cascode_span}] $cascode_span
}
foreach net {dxa dxb} {
    hwire m2 [expr {$y_cascode + [dict get $cascode_tracks $net]}] -18.6 18.6
}

# Tie the row rings to the supply lines
foreach y [list [expr {$y_pair + 3.33}] [expr {$y_pair - 3.33}] [expr {$y_cascode + 3.33}] [expr {$y_cascode - 3.33}]] {
    hwire m1 $y [expr {-$vdda_x}] $vdda_x 0.23
    foreach x [list [expr {-$vdda_x}] $vdda_x] {via12 $x $y}
}

# Paint one well under the PMOS rows
paint_rect nwell -82.5 [expr {$y_cascode - 3.9}] 82.5 [expr {$y_tail + 17.6}]

# ---------------------------------------------------------------- load tops and diode top
puts "integrator1: load tops"
# Draw MLP0 and MLN0 as 3 units of 2 fingers each (W=36 nf=6), MDF0 whole
set tops_tracks [dict create cmi1 3.275 v1p 2.5 lpu 1.9 dfu 1.3 cmo1 -1.3 lnu -1.9 v1n -2.5]
set widths {5.43 9.72 9.72 9.72 14.01 9.72 9.72 9.72 5.43}
set centres [row_centres -41.595 $widths]
set index 0
foreach kind {D P N N F P P N D} cx $centres {
    incr index
    switch $kind {
        D {mos_dummy tops_dummy$index nfet_01v8_lvt 6 4 1 n $cx $y_tops}
        P {mos_unit MLP0_$index nfet_01v8_lvt 6 4 2 n $cx $y_tops {v1p lpu cmi1} $tops_tracks 1 100}
        N {mos_unit MLN0_$index nfet_01v8_lvt 6 4 2 n $cx $y_tops {v1n lnu cmi1} $tops_tracks 1 100}
        F {
            # diode: the gate strap runs on to the first drain strip
            place_device MDF0 nfet_01v8_lvt "w 6.25 l 4 nf 3 viagt 100 viagb 100" $cx $y_tops
            for {set k 0} {$k <= 3} {incr k} {
                if {$k % 2} {set net dfu} else {set net cmo1}
                via1 [column_x $cx 4 3 $k] [expr {$y_tops + [dict get $tops_tracks $net]}]
            }
            set strap [gate_strap $cx $y_tops 6.25 4 3 n 1]
            set x0 [column_x $cx 4 3 0]
            hwire m1 $strap $x0 [gate_x $cx 4 3 0] 0.23
            vwire m1 $x0 [expr {$y_tops + 3.0}] $strap 0.23
        }
    }
}
foreach net {cmi1 v1p lpu dfu cmo1 lnu v1n} {
    hwire m2 [expr {$y_tops + [dict get $tops_tracks $net]}] -36.165 36.165
}
foreach y [list [expr {$y_tops + 3.8475}] [expr {$y_tops - 3.8475}]] {
    hwire m1 $y [expr {-$vss_x}] $vss_x 0.355
    foreach x [list [expr {-$vss_x}] $vss_x] {via12 $x $y}
}

# ---------------------------------------------------------------- loads and diode
puts "integrator1: loads and feed-forward diode"
# Two-finger stacks turned upright: the lower device's source is the bottom
# strip (vss), the inner node the middle strip, the upper drain the top strip.
set loads_gate [expr {$y_loads + 10.0}]
set loads_gate_ff [expr {$y_loads - 10.0}]
set loads_lp [expr {$y_loads + 5.0}]
set loads_ln [expr {$y_loads - 5.0}]
set loads_top [dict create P [expr {$y_loads + 15.5}] N [expr {$y_loads + 14.9}] F [expr {$y_loads + 14.3}]]
set loads_ring [expr {20.29 + 0.57}]
set widths {7.57 7.57 7.57 7.57 10.945 7.57 7.57 7.57 7.57}
set centres [row_centres -35.7525 $widths]
set index 0
foreach kind {D P N N F P P N D} cx $centres {
    incr index
    if {$kind eq "F"} {set w 9.375} else {set w 6}
    place_device load$index nfet_01v8 "w $w l 20 nf 2 viagr 100" $cx $y_loads 90
    set top [expr {$y_loads + 20.29}]
    set bottom [expr {$y_loads - 20.29}]
    set ring_bottom [expr {$y_loads - $loads_ring}]
    set right [expr {$cx + $w / 2.0 + 0.275}]
    set left [expr {$cx - $w / 2.0 - 0.275}]
    set strap_top [expr {$y_loads + 20.125}]
    set strap_bottom [expr {$y_loads - 20.125}]
    vwire m1 $cx $bottom $ring_bottom 0.23
    if {$kind eq "D"} {
        vwire m1 $cx $top $bottom 0.23
        vwire m1 $right $strap_top $ring_bottom 0.23
        continue
    }
    if {$kind eq "F"} {
        vwire m1 $left $strap_bottom $strap_top 0.23
        via1 $left $loads_gate_ff
    } else {
        vwire m1 $right $strap_bottom $strap_top 0.23
        via1 $right $loads_gate
    }
    set y [dict get $loads_top $kind]
    vwire m1 $cx $top $y 0.23
    via1 $cx $y
    if {$kind eq "P"} {
        vwire m1 $cx $y_loads $loads_lp 0.23
        via1 $cx $loads_lp
    } elseif {$kind eq "N"} {
        vwire m1 $cx $y_loads $loads_ln 0.23
        via1 $cx $loads_ln
    }
}
set span 28.1825
hwire m2 $loads_gate -$span $span
hwire m2 $loads_lp -$span $span
hwire m2 $loads_ln -$span $span
foreach y [dict values $loads_top] {hwire m2 $y -$span $span}
hwire m2 $loads_gate_ff -5.5 [expr {$x_cmo1 + 0.2}]
set y [expr {$y_loads - $loads_ring}]
hwire m1 $y [expr {-$vss_x}] $vss_x 0.23
foreach x [list [expr {-$vss_x}] $vss_x] {via12 $x $y}

# ---------------------------------------------------------------- CMFB1
puts "integrator1: CMFB1"
# Small devices: each terminal drops through a via stack and a metal3 stub
# to a metal2 track above or below its row.
set above_cmfbp [dict create vdda -114.0 pb_cmfb -114.6 cs1 -115.2 cs2 -115.2]
set between [dict create cmo1 -120.6 cmfbm -121.2 v1p -121.8 v1n -122.4 vcm1 -123.0 bias_en -123.6 en_b -124.2]
set below_cmfbn [dict create vss -128.7 cmi1 -129.3]
set tracks [dict merge $above_cmfbp $between $below_cmfbn]

proc drop_stub {x y net} {
    global tracks
    set track [dict get $tracks $net]
    vwire m3 $x $y $track 0.3
    via2 $x $track
}

# Place a small device; nets: {left strip, right strip, gate, gate side}
proc small_device {name generator w l type cx cy nets} {
    if {$type eq "p"} {set rings "viagt 100"} else {set rings "viagb 100"}
    place_device $name $generator "w $w l $l nf 1 $rings" $cx $cy
    lassign $nets left right gate side
    foreach net [list $left $right] k {0 1} {
        set x [column_x $cx $l 1 $k]
        via12 $x $cy
        drop_stub $x $cy $net
    }
    set y [expr {$cy + $side * [pad_y $w $type]}]
    via12 $cx $y
    drop_stub $cx $y $gate
}

# Place a W=0.42 device; its strips jog out on metal2 so their stubs clear the gate's
proc narrow_device {name generator type cx cy nets} {
    if {$type eq "p"} {set rings "viagt 100"} else {set rings "viagb 100"}
    place_device $name $generator "w 0.42 l 1 nf 1 $rings" $cx $cy
    lassign $nets left right gate side
    foreach net [list $left $right] k {0 1} jog {-1.4 1.4} {
        set x [column_x $cx 1 1 $k]
        via1 $x $cy
        hwire m2 $cy $x [expr {$cx + $jog}]
        via2 [expr {$cx + $jog}] $cy
        drop_stub [expr {$cx + $jog}] $cy $net
    }
    set y [expr {$cy + $side * [pad_y 0.42 $type]}]
    via12 $cx $y
    drop_stub $cx $y $gate
}

small_device MFF1 pfet_01v8 2 8 p -25.005 $y_cmfbp {vdda cmo1 pb_cmfb 1}
small_device MCT1 pfet_01v8 2 8 p -15.575 $y_cmfbp {vdda cs1 pb_cmfb 1}
small_device MS1A pfet_01v8_lvt 1 4 p -8.145 $y_cmfbp {cs1 cmfbm v1p -1}
small_device MS1B pfet_01v8_lvt 1 4 p -2.715 $y_cmfbp {cs1 cmo1 vcm1 -1}
small_device MS2B pfet_01v8_lvt 1 4 p 2.715 $y_cmfbp {cmo1 cs2 vcm1 -1}
small_device MS2A pfet_01v8_lvt 1 4 p 8.145 $y_cmfbp {cmfbm cs2 v1n -1}
small_device MCT2 pfet_01v8 2 8 p 15.575 $y_cmfbp {cs2 vdda pb_cmfb 1}
small_device MFF2 pfet_01v8 2 8 p 25.005 $y_cmfbp {cmo1 vdda pb_cmfb 1}
narrow_device MPI pfet_01v8 p -36.0 $y_cmfbp {vdda en_b bias_en -1}
hwire m1 [expr {$y_cmfbp + 1.83}] -29.72 29.72 0.23
hwire m1 [expr {$y_cmfbp + 1.33}] -10.86 10.86 0.23
via1 -29.0 [expr {$y_cmfbp + 1.83}]
vwire m2 -29.0 [expr {$y_cmfbp + 1.83}] [dict get $tracks vdda]

small_device MM1 nfet_01v8 1 4 n -12.5 $y_cmfbn {cmfbm vss cmfbm 1}
small_device MM2 nfet_01v8 1 4 n 12.5 $y_cmfbn {vss cmo1 cmfbm 1}
narrow_device MPD nfet_01v8 n -17.5 $y_cmfbn {cmi1 vss en_b 1}
narrow_device MNI nfet_01v8 n 17.5 $y_cmfbn {en_b vss bias_en 1}

# Tie the rings to the vss track below the row
foreach cx {-17.5 -12.5 12.5 17.5} ring {0.995 1.285 1.285 0.995} {
    set y [expr {$y_cmfbn - $ring}]
    via1 $cx $y
    vwire m2 $cx $y [dict get $tracks vss]
}
via1 -36.0 [expr {$y_cmfbp + 1.04}]
vwire m2 -36.0 [expr {$y_cmfbp + 1.04}] [dict get $tracks vdda]

hwire m2 [dict get $tracks vdda] [expr {-$vdda_x}] $vdda_x
hwire m2 [dict get $tracks pb_cmfb] -26.0 26.0
hwire m2 [dict get $tracks cs1] -20.0 -4.0
hwire m2 [dict get $tracks cs2] 4.0 20.0
hwire m2 [dict get $tracks cmo1] -22.0 [expr {$x_cmo1 + 0.2}]
hwire m2 [dict get $tracks cmfbm] -15.0 13.0
hwire m2 [dict get $tracks v1p] -9.0 [expr {$x_v1p + 0.2}]
hwire m2 [dict get $tracks v1n] [expr {$x_v1n - 0.2}] 9.0
hwire m2 [dict get $tracks vcm1] -3.0 3.0
hwire m2 [dict get $tracks bias_en] -37.0 18.0
hwire m2 [dict get $tracks en_b] -35.0 17.0
hwire m2 [dict get $tracks vss] [expr {-$vss_x}] $vss_x
hwire m2 [dict get $tracks cmi1] [expr {$x_cmi1 - 0.2}] -18.7

# ---------------------------------------------------------------- Miller capacitors
puts "integrator1: Miller capacitors"
# Mirror CCP so that both bottom-plate straps face the gap between the two
place_device CCN cap_mim_m3_1 "w 30 l 30" -17.0 $y_cap
place_device CCP cap_mim_m3_1 "w 30 l 30" 17.0 $y_cap h
set cap_top [expr {$y_cap + 15.2}]
paint_rect m3 -32.93 [expr {$cap_top - 0.3}] 32.93 [expr {$cap_top + 0.3}]
foreach x [list $x_v1n $x_v1p] {
    vwire m4 $x [expr {$y_cap + 14.0}] [expr {$y_cap + 17.0}] 0.5
    via3 $x [expr {$y_cap + 17.0}]
}

# ---------------------------------------------------------------- cross-row lines
puts "integrator1: cross-row lines"
proc cross_line {x y_top y_bottom rows} {
    vwire m3 $x $y_top $y_bottom 0.5
    foreach y $rows {via2 $x $y}
}
proc track {row net} {
    global y_pair y_cascode pair_tracks cascode_tracks
    if {$row eq "pair"} {return [expr {$y_pair + [dict get $pair_tracks $net]}]}
    return [expr {$y_cascode + [dict get $cascode_tracks $net]}]
}
cross_line $x_sa $tail_sa [track pair sa] [list $tail_sa [track pair sa]]
cross_line $x_sb $tail_sb [track pair sb] [list $tail_sb [track pair sb]]
cross_line $x_sxa $tail_sxa [track pair sxa] [list $tail_sxa [track pair sxa]]
cross_line $x_sxb $tail_sxb [track pair sxb] [list $tail_sxb [track pair sxb]]
foreach net {da db dxa dxb} {
    set x [set x_$net]
    cross_line $x [track pair $net] [track cascode $net] [list [track pair $net] [track cascode $net]]
}
set cap_via [expr {$y_cap + 17.0}]
cross_line $x_v1n [track cascode v1n] $cap_via [list [track cascode v1n] [expr {$y_tops - 2.5}] [dict get $tracks v1n]]
cross_line $x_v1p [track cascode v1p] $cap_via [list [track cascode v1p] [expr {$y_tops + 2.5}] [dict get $tracks v1p]]
cross_line $x_lpu [expr {$y_tops + 1.9}] [dict get $loads_top P] [list [expr {$y_tops + 1.9}] [dict get $loads_top P]]
cross_line $x_lnu [expr {$y_tops - 1.9}] [dict get $loads_top N] [list [expr {$y_tops - 1.9}] [dict get $loads_top N]]
cross_line $x_dfu [expr {$y_tops + 1.3}] [dict get $loads_top F] [list [expr {$y_tops + 1.3}] [dict get $loads_top F]]
cross_line $x_cmi1 [expr {$y_tops + 3.275}] $cap_top [list [expr {$y_tops + 3.275}] $loads_gate [dict get $tracks cmi1]]
cross_line $x_cmo1 [expr {$y_tops - 1.3}] [dict get $tracks cmo1] [list [expr {$y_tops - 1.3}] $loads_gate_ff [dict get $tracks cmo1]]
foreach side {-1 1} {
    set x [expr {$side * $vdda_x}]
    vwire m3 $x $rail_high [dict get $tracks vdda] 0.5
    via2 $x [dict get $tracks vdda]
    set x [expr {$side * $vss_x}]
    vwire m3 $x [expr {$y_tops + 3.8475}] [dict get $tracks vss] 0.5
    via2 $x [dict get $tracks vss]
}

# ---------------------------------------------------------------- ports
puts "integrator1: port labels"
label_at vdda m3 [expr {-$vdda_x}] -30.0
label_at vss m3 [expr {-$vss_x}] -100.0
label_at inp m2 -60.0 [expr {$y_pair + 2.82}]
label_at inn m2 60.0 [expr {$y_pair - 2.82}]
label_at v1p m3 $x_v1p -100.0
label_at v1n m3 $x_v1n -100.0
label_at cmo1 m3 $x_cmo1 -100.0
label_at cmi1 m3 $x_cmi1 -100.0
label_at pb_tail m2 -44.0 $tail_gate
label_at pb_cas m2 -70.0 [expr {$y_cascode + 2.82}]
label_at pb_cmfb m2 0.0 [dict get $tracks pb_cmfb]
label_at vcm1 m2 0.0 [dict get $tracks vcm1]
label_at bias_en m2 -20.0 [dict get $tracks bias_en]

# ---------------------------------------------------------------- write
select top cell
file mkdir build/layout
gds write build/layout/integrator1.gds
puts "integrator1: wrote build/layout/integrator1.gds"
quit -noprompt
