# Core of the up-conversion mixer (gm_stage, injection and quad) as one cell, from the kit's generators

# Transistors (gm M1/M2, quad M3 to M6, inj M7/M8, fol M9/M10, src M11/M12, sink M13/M14):
# total width, length and fingers, as in the schematics
array set mos {
    gm   {160 0.13 32}
    quad {40 0.13 8}
    inj  {120 0.3 24}
    fol  {400 0.13 80}
    src  {240 0.3 48}
    sink {24 0.3 6}
}
# rsil loads RL, feedback resistors RF and follower gate resistors RG: width and length
# (no gate resistors while rg is empty)
array set res {
    rl {4 85}
    rf {2 30}
    rg {1 21}
}
# Units per transistor and segments per resistor
array set split {gm 4 quad 2 inj 2 fol 2 src 4 sink 1 rl 4 rf 2 rg 2}

# Planning widths of the wide straps (um of metal for about 1 mA/um at 125 C)
array set strap {supply 6 rail 3.5 d1 2.5 out 2.8 riser 1.5 load 3 vss 4.5 column 0.6}

set model(gm) sg13_lv_nmos
set model(quad) sg13_lv_nmos
set model(sink) sg13_lv_nmos
set model(inj) sg13_lv_pmos
set model(fol) sg13_lv_pmos
set model(src) sg13_lv_pmos

set unit_gap 1.2
set track_space 0.4

# Geometry helpers
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Via of one level, with its two metals grown around it
array set below {via1 m1 via2 m2 via3 m3 via4 m4}
array set above {via1 m2 via2 m3 via3 m4 via4 m5}
proc via {type x y {w 0.3} {h 0.3} {grow 0.05}} {
    global below above
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    if {$grow > 0} {
        foreach layer [list $below($type) $above($type)] {
            rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
    }
    rect $type $x1 $y1 $x2 $y2
}

proc stack {x y from to {w 0.3} {h 0.3}} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y $w $h
    }
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
}

# Transistor units
proc unit_cell {kind} {
    global mos model split cells
    if {![info exists cells($kind)]} {
        lassign $mos($kind) w l nf
        set fingers [expr {$nf / $split($kind)}]
        set cells($kind) [magic::gencell_makecell sg13g2::$model($kind) \
            w [expr {double($w) / $nf}] l $l nf $fingers \
            guard 0 gate_ring 1 conn_gates 1 viagate 0 topc 1 botc 1 doports 0]
    }
    return $cells($kind)
}

proc unit_size {kind} {
    global mos split
    lassign $mos($kind) w l nf
    if {$nf % $split($kind)} {
        error "$kind: $nf fingers do not split into $split($kind) units"
    }
    set fingers [expr {$nf / $split($kind)}]
    set pitch [expr {$l + 0.38}]
    set finger [expr {double($w) / $nf}]
    # half width to the outer edge of the gate ring, half height to the poly ends
    return [list $fingers $pitch $finger [expr {($fingers * $pitch + 0.3) / 2.0 + 0.34}] \
        [expr {$finger / 2.0 + 0.37}]]
}

proc place {name kind x y} {
    global units
    set cell [unit_cell $kind]
    load core
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    set units($name) [list $kind $x $y]
}

# x of every source/drain column of one parity (0 takes both ends)
proc columns {name parity} {
    global units
    lassign $units($name) kind x y
    lassign [unit_size $kind] fingers pitch
    set found {}
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        lappend found [expr {$x + ($k - $fingers / 2.0) * $pitch}]
    }
    return $found
}

# Channel tracks on Metal3: name -> {y width x1 x2}
proc track {key x1 x2 y w} {
    global tracks
    rect m3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
    set tracks($key) [list $y $w $x1 $x2]
}

proc track_y {key} {
    global tracks
    return [lindex $tracks($key) 0]
}

# Metal2 from a column of a unit to a track, with Via2 on the track. Drops stop short of the
# middle of a wide track, so that those from the other side can land on its other half.
proc drop {x y_from key {width 0.28}} {
    global tracks
    lassign $tracks($key) y w
    set side [expr {$y > $y_from ? 1 : -1}]
    set near [expr {$y - $side * $w / 2.0}]
    set end [expr {$w >= 2.0 ? $y - $side * 0.15 : $y + $side * $w / 2.0}]
    rect m2 [expr {$x - $width / 2.0}] $y_from [expr {$x + $width / 2.0}] $end
    set y1 [expr {$near + $side * 0.05}]
    set y2 [expr {$end - $side * 0.05}]
    via via2 $x [expr {($y1 + $y2) / 2.0}] $width [expr {abs($y2 - $y1)}] 0
}

# Every column of one parity to a track; the stripe is joined 0.2 um inside the unit. A wider
# drop starts 0.22 um past the stripe ends, clear of the columns of the other parity.
proc connect {name parity key {width 0.28}} {
    global units
    lassign $units($name) kind x y
    lassign [unit_size $kind] fingers pitch finger
    set y_track [track_y $key]
    set side [expr {$y_track > $y ? 1 : -1}]
    set y_from [expr {$y + $side * ($finger / 2.0 - 0.23)}]
    set y_neck [expr {$y + $side * ($finger / 2.0 + 0.19)}]
    foreach column [columns $name $parity] {
        if {$width > 0.28} {
            rect m2 [expr {$column - 0.14}] $y_from [expr {$column + 0.14}] $y_neck
            drop $column $y_neck $key $width
        } else {
            drop $column $y_from $key
        }
    }
}

# Gate ring to a track through a Metal2 stub in the gap on one side (-1 left, 1 right)
proc gate {name side key} {
    global units unit_gap
    lassign $units($name) kind x y
    lassign [unit_size $kind] fingers pitch finger half
    set ring [expr {$x + $side * ($half - 0.16)}]
    set stub [expr {$x + $side * ($half + $unit_gap / 2.0)}]
    rect m1 $ring [expr {$y - 0.2}] [expr {$stub + $side * 0.2}] [expr {$y + 0.2}]
    via via1 $stub $y 0.28 0.28
    drop $stub $y $key
}

# Substrate or well tie strip: contact band, diffusion around it, Metal1 with a via band beside it
proc tie {kind x1 x2 y side} {
    set diffusion [expr {$kind eq "psc" ? "psd" : "nsd"}]
    rect $kind $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - $side * 0.15}] [expr {$x2 + 0.05}] [expr {$y + $side * 0.6}]
}

# Via1 from a tie's via band to the stripes of its own net that cross it
proc tie_columns {name parity y side} {
    foreach column [columns $name $parity] {
        via via1 $column [expr {$y + $side * 0.45}] 0.28 0.3 0
    }
}

# Resistor bars side by side: snake from the first bar to the last, ends on the "end" side
proc resistor {kind x_first step y end} {
    global res split
    lassign $res($kind) w l
    set segments $split($kind)
    if {$segments > 1 && $segments % 2} {
        error "$kind needs one segment or an even number of them"
    }
    set length [expr {double($l) / $segments}]
    set cell [magic::gencell_makecell sg13g2::rsil w $w l $length guard 0 bar 0 vias 0 doports 0]
    load core
    set head [expr {$length / 2.0 + 0.2}]
    set sign [expr {$end eq "top" ? 1 : -1}]
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$x_first + $i * $step}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        if {$i > 0} {
            # links alternate between the far and the near end
            set s [expr {$i % 2 ? -$sign : $sign}]
            set x0 [expr {$x - $step}]
            set y1 [expr {$y + $s * ($head - 0.1)}]
            set y2 [expr {$y + $s * ($head + 2.4)}]
            rect m1 [expr {$x0 - $w / 2.0 + 0.02}] $y1 [expr {$x + $w / 2.0 - 0.02}] $y2
        }
    }
    # terminal pads on Metal2 at both ends, with Via1 to the head
    set terminals {}
    set last [expr {$x_first + ($segments - 1) * $step}]
    foreach x [list $x_first $last] s [list $sign [expr {$segments == 1 ? -$sign : $sign}]] {
        set y1 [expr {$y + $s * ($head - 0.1)}]
        set y2 [expr {$y + $s * ($head + 1.2)}]
        foreach layer {m1 m2} {
            rect $layer [expr {$x - $w / 2.0 + 0.02}] $y1 [expr {$x + $w / 2.0 - 0.02}] $y2
        }
        via via1 $x [expr {($y1 + $y2) / 2.0}] [expr {max($w - 0.4, 0.26)}] 0.6
        lappend terminals [list $x [expr {($y1 + $y2) / 2.0}]]
    }
    return $terminals
}

# Metal4 strap between two tracks, with Via3 on each
proc riser {x key1 key2 w} {
    global tracks
    set y1 [track_y $key1]
    set y2 [track_y $key2]
    set w1 [lindex $tracks($key1) 1]
    set w2 [lindex $tracks($key2) 1]
    set top [expr {max($y1 + $w1 / 2.0, $y2 + $w2 / 2.0)}]
    set bottom [expr {min($y1 - $w1 / 2.0, $y2 - $w2 / 2.0)}]
    rect m4 [expr {$x - $w / 2.0}] $bottom [expr {$x + $w / 2.0}] $top
    via via3 $x $y1 [expr {$w - 0.1}] [expr {$w1 - 0.1}] 0
    via via3 $x $y2 [expr {$w - 0.1}] [expr {$w2 - 0.1}] 0
}

# Track stacks: a channel fills downwards from y, each entry {key x1 x2 width}
proc channel {y entries} {
    global track_space
    foreach entry $entries {
        lassign $entry key x1 x2 w
        set y [expr {$y - $w / 2.0}]
        track $key $x1 $x2 $y $w
        set y [expr {$y - $w / 2.0 - $track_space}]
    }
    return [expr {$y + $track_space}]
}

# x of the units of a row, centred on the axis
proc row_x {kind count} {
    global half unit_gap
    set step [expr {2 * $half($kind) + $unit_gap}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {($i - ($count - 1) / 2.0) * $step}]
    }
    return $result
}

cellname create core
load core
units microns
drc off

# Floorplan figures
foreach kind {gm quad inj fol src sink} {
    lassign [unit_size $kind] fingers($kind) pitch($kind) finger($kind) half($kind) hh($kind)
}

set quad_x [row_x quad 4]
set quad_edge [expr {[lindex $quad_x end] + $half(quad)}]
set inj_x [expr {$quad_edge + 3.2 + $half(inj)}]
set gm_x [row_x gm 8]
set gm_edge [expr {[lindex $gm_x end] + $half(gm)}]
set sink_x [expr {$gm_edge + $unit_gap + $half(sink)}]
set src_x [row_x src 4]
set src_edge [expr {[lindex $src_x end] + $half(src)}]
set src_inner [expr {[lindex $src_x 2] + $half(src)}]

lassign $res(rl) rl_w rl_l
lassign $res(rf) rf_w rf_l
set rl_step [expr {$rl_w + 1.16}]
set rl_inner [expr {1.0 + $rl_w / 2.0 + 0.18}]
set rl_outer [expr {$rl_inner + ($split(rl) - 1) * $rl_step}]
set rl_length [expr {double($rl_l) / $split(rl)}]
set rf_step [expr {$rf_w + 1.16}]
set rf_inner [expr {1.0 + $rf_w / 2.0 + 0.18}]
set rf_outer [expr {$rf_inner + ($split(rf) - 1) * $rf_step}]
set rf_length [expr {double($rf_l) / $split(rf)}]
set fol_x [expr {$rf_outer + $rf_w / 2.0 + 2.2 + $half(fol)}]

# Supply rails outside the widest rows and their gate stubs
set rail_x [expr {max($sink_x + $half(sink), $fol_x + $half(fol)) + $unit_gap / 2.0 + 1.6}]
set vss_out [expr {$rail_x + $strap(rail)}]
set vdd_in [expr {$vss_out + 0.5}]
set vdd_out [expr {$vdd_in + $strap(rail)}]

# Metal4 columns: outputs and LO gates beside the quad, d1 risers, follower sources
set out_x [expr {$quad_edge + 1.45}]
set lg_x [expr {$quad_edge - 0.25}]
set d1_outer 5.2
set d1_inner 2.7
set fs_x [expr {$fol_x - $half(fol) - 1.0}]

# Loads RL1 (left) and RL2 (right)
set y_rl [expr {-($rl_length / 2.0 + 3.0)}]
lassign [resistor rl -$rl_outer $rl_step $y_rl bottom] rl1_vdd rl1_out
lassign [resistor rl $rl_outer -$rl_step $y_rl bottom] rl2_vdd rl2_out
set y [expr {$y_rl - $rl_length / 2.0 - 2.0}]

# Channel above the quad
set out_end [expr {$out_x + $strap(riser) / 2.0}]
set lg_end [expr {$quad_edge + $unit_gap / 2.0 + 0.35}]
set y [channel $y [list \
    [list top.vdd -$vdd_out $vdd_out $strap(supply)] \
    [list top.vss -$vss_out $vss_out 0.6] \
    [list top.outn -$out_end $out_end $strap(out)] \
    [list top.outp -$out_end $out_end $strap(out)] \
    [list top.lgn -$lg_end $lg_end 0.6] \
    [list top.lgp -$lg_end $lg_end 0.6]]]

# Quad: M3 M4 M6 M5 over M5 M6 M4 M3, so every device and every pair shares the centre
set tie_top [expr {$y - 1.0}]
set y_q1 [expr {$tie_top - 0.8 - $hh(quad)}]
set y_mid [expr {$y_q1 - $hh(quad) - 0.6}]
set y_d1u [expr {$y_mid - $strap(d1) / 2.0}]
set y_d1l [expr {$y_d1u - $strap(d1) - $track_space}]
set y_q2 [expr {$y_d1l - $strap(d1) / 2.0 - 0.6 - $hh(quad)}]
set inj_end [expr {$inj_x + $half(inj)}]
track mid.d1p -$inj_end -0.3 $y_d1u $strap(d1)
track mid.d1n 0.3 $inj_end $y_d1u $strap(d1)
track mid.d1n.low -$quad_edge -0.3 $y_d1l $strap(d1)
track mid.d1p.low 0.3 $quad_edge $y_d1l $strap(d1)

array set quad_net {
    M3 {outp lgp d1p}
    M4 {outn lgn d1p}
    M5 {outn lgp d1n}
    M6 {outp lgn d1n}
}
set quad_rows [list 1 $y_q1 {M3 M4 M6 M5} top "" 2 $y_q2 {M5 M6 M4 M3} bc .low]
foreach {row y_row devices channel low} $quad_rows {
    foreach x $quad_x device $devices i {0 1 2 3} {
        place q$row$i quad $x $y_row
        connect q$row$i 0 mid.[lindex $quad_net($device) 2]$low $strap(column)
    }
}

# Injection M7 (left) and M8 (right), two units each beside the quad rows
foreach {name x d1} [list inj_l -$inj_x d1p inj_r $inj_x d1n] {
    place ${name}1 inj $x $y_q1
    place ${name}2 inj $x $y_q2
    connect ${name}1 1 mid.$d1
    connect ${name}2 1 mid.$d1
}

# Channel between the quad and M1/M2
set tie_bc [expr {$y_q2 - $hh(quad) - 0.8}]
set pb_end [expr {$inj_x + $half(inj) + $unit_gap / 2.0 + 0.3}]
set y [channel [expr {$tie_bc - 1.0}] [list \
    [list bc.lgn -$lg_end $lg_end 0.6] \
    [list bc.lgp -$lg_end $lg_end 0.6] \
    [list bc.outn -$out_end $out_end $strap(out)] \
    [list bc.outp -$out_end $out_end $strap(out)] \
    [list bc.pb_inj -$pb_end $pb_end 0.6] \
    [list bc.vdd -$vdd_out $vdd_out 2.0] \
    [list bc.vss -$vss_out $vss_out 0.6]]]
set y_c1u [expr {$y - $track_space - $strap(d1) / 2.0}]
set y_c1l [expr {$y_c1u - $strap(d1) - $track_space}]
track c.d1p -$gm_edge -0.9 $y_c1u $strap(d1)
track c.d1n -0.5 $gm_edge $y_c1u $strap(d1)
track c.d1n.low -$gm_edge 0.5 $y_c1l $strap(d1)
track c.d1p.low 0.9 $gm_edge $y_c1l $strap(d1)

foreach {row y_row devices channel low} $quad_rows {
    foreach device $devices i {0 1 2 3} {
        lassign $quad_net($device) out lg
        connect q$row$i 1 $channel.$out $strap(column)
        gate q$row$i [expr {$i < 2 ? -1 : 1}] $channel.$lg
    }
}
foreach {name side} {inj_l -1 inj_r 1} {
    connect ${name}1 0 top.vdd
    connect ${name}2 0 bc.vdd
    gate ${name}1 $side bc.pb_inj
    gate ${name}2 [expr {-$side}] bc.pb_inj
}

# Outputs and LO gates joined above and below the quad; loads brought down on Metal4
riser -$out_x top.outp bc.outp $strap(riser)
riser $out_x top.outn bc.outn $strap(riser)
riser -$lg_x top.lgp bc.lgp 0.6
riser $lg_x top.lgn bc.lgn 0.6
foreach {terminal key} [list $rl1_out top.outp $rl2_out top.outn] {
    lassign $terminal x y_terminal
    stack $x $y_terminal 2 4 [expr {$strap(load) - 0.1}] 0.5
    set y_track [track_y $key]
    rect m4 [expr {$x - $strap(load) / 2.0}] [expr {$y_terminal + 0.3}] [expr {$x + $strap(load) / 2.0}] \
        [expr {$y_track - $strap(out) / 2.0}]
    via via3 $x $y_track [expr {$strap(load) - 0.1}] [expr {$strap(out) - 0.1}] 0
}
foreach terminal [list $rl1_vdd $rl2_vdd] {
    lassign $terminal x y_terminal
    drop $x $y_terminal top.vdd $strap(load)
}

# d1 risers from the quad sources to the M1/M2 drains
riser -$d1_outer mid.d1p c.d1p 3.0
riser $d1_outer mid.d1n c.d1n 3.0
riser -$d1_inner mid.d1n.low c.d1n.low $strap(riser)
riser $d1_inner mid.d1p.low c.d1p.low $strap(riser)

# The two halves of d1n cross on Metal3 at the axis, those of d1p above them on Metal4
rect m3 -0.5 [expr {$y_c1l - $strap(d1) / 2.0}] 0.5 [expr {$y_c1u + $strap(d1) / 2.0}]
rect m4 -1.55 [expr {$y_c1l - $strap(d1) / 2.0}] 1.55 [expr {$y_c1u + $strap(d1) / 2.0}]
via via3 -1.2 $y_c1u 0.6 [expr {$strap(d1) - 0.1}] 0
via via3 1.2 $y_c1l 0.6 [expr {$strap(d1) - 0.1}] 0

# Ties around the quad and M7/M8, and their wells
set quad_tie [expr {$quad_edge + 1.75}]
foreach {y_tie side channel} [list $tie_top 1 top $tie_bc -1 bc] {
    tie psc -$quad_tie $quad_tie $y_tie $side
    foreach x [list -[expr {$quad_tie - 0.2}] [expr {$quad_tie - 0.2}]] {
        set y_via [expr {$y_tie + $side * 0.45}]
        via via1 $x $y_via 0.28 0.3 0
        drop $x $y_via $channel.vss
    }
    foreach x [list -$inj_x $inj_x] {
        tie nsc [expr {$x - $half(inj) + 0.5}] [expr {$x + $half(inj) - 0.5}] $y_tie $side
    }
}
tie_columns inj_l1 0 $tie_top 1
tie_columns inj_r1 0 $tie_top 1
tie_columns inj_l2 0 $tie_bc -1
tie_columns inj_r2 0 $tie_bc -1
foreach x [list -$inj_x $inj_x] {
    rect nwell [expr {$x - $half(inj)}] [expr {$tie_bc - 0.7}] [expr {$x + $half(inj)}] [expr {$tie_top + 0.7}]
}

# M1/M2 interdigitated A B B A A B B A about the axis, with M13 and M14 at the ends
set y_c [expr {$y_c1l - $strap(d1) / 2.0 - 0.6 - $hh(gm)}]
set gm_devices {M1 M2 M2 M1 M1 M2 M2 M1}
array set gm_net {M1 {d1p ifp} M2 {d1n ifn}}
foreach x $gm_x device $gm_devices i {0 1 2 3 4 5 6 7} {
    place g$i gm $x $y_c
    lassign $gm_net($device) d1
    set upper [expr {($i < 4) == ($d1 eq "d1p") ? "" : ".low"}]
    connect g$i 1 c.$d1$upper $strap(column)
}
place sink_l sink -$sink_x $y_c
place sink_r sink $sink_x $y_c

# Channel between M1/M2 and the followers
set tie_cd [expr {$y_c - $hh(gm) - 0.8}]
set nb_end [expr {$sink_x + $half(sink) + $unit_gap / 2.0 + 0.3}]
set if_end [expr {$sink_x + $half(sink)}]
set y [channel [expr {$tie_cd - 1.0}] [list \
    [list cd.ifp -$if_end $if_end 0.8] \
    [list cd.ifn -$if_end $if_end 0.8] \
    [list cd.nb_ls -$nb_end $nb_end 0.6] \
    [list cd.vss -$vss_out $vss_out $strap(vss)]]]
tie psc -$if_end $if_end $tie_cd -1
foreach x $gm_x device $gm_devices i {0 1 2 3 4 5 6 7} {
    connect g$i 0 cd.vss $strap(column)
    gate g$i [expr {$i < 4 ? -1 : 1}] cd.[lindex $gm_net($device) 1]
    tie_columns g$i 0 $tie_cd -1
}
foreach {name side net} {sink_l -1 ifp sink_r 1 ifn} {
    connect $name 0 cd.vss
    connect $name 1 cd.$net
    gate $name $side cd.nb_ls
    tie_columns $name 0 $tie_cd -1
}

# Feedback resistors RF1 and RF2 side by side at the axis, ends at the top
set y_rf [expr {$y - 0.6 - ($rf_length / 2.0 + 1.4)}]
lassign [resistor rf -$rf_outer $rf_step $y_rf top] rf1_fs rf1_if
lassign [resistor rf $rf_outer -$rf_step $y_rf top] rf2_fs rf2_if
foreach terminal [list $rf1_if $rf2_if] key {cd.ifp cd.ifn} {
    lassign $terminal x y_terminal
    stack $x $y_terminal 2 4 [expr {$rf_w - 0.3}] 0.5
    set y_track [track_y $key]
    rect m4 [expr {$x - $rf_w / 2.0 + 0.1}] [expr {$y_terminal - 0.3}] [expr {$x + $rf_w / 2.0 - 0.1}] \
        [expr {$y_track + 0.4}]
    via via3 $x $y_track [expr {$rf_w - 0.3}] 0.7 0
}

# Followers M9 (left) and M10 (right), each in its own n-well tied to its source
set y_f1 [expr {$y - 0.6 - $hh(fol)}]
set tie_f [expr {$y_f1 - $hh(fol) - 0.8}]
set y_fs [expr {$tie_f - 1.0 - 0.5}]
set y_fg [expr {$y_fs - 0.5 - $track_space - 0.3}]
set y_f2 [expr {$y_fg - 0.3 - 0.6 - $hh(fol)}]
set fol_end [expr {$fol_x + $half(fol)}]
set fg_end [expr {$fol_end + $unit_gap / 2.0 + 0.3}]
set fs_start [expr {$rf_outer - 0.6}]
track d.fsp -$fol_end -$fs_start $y_fs 1.0
track d.fsn $fs_start $fol_end $y_fs 1.0
track d.fgp -$fg_end -[expr {$fol_x - $half(fol)}] $y_fg 0.6
track d.fgn [expr {$fol_x - $half(fol)}] $fg_end $y_fg 0.6
foreach {name x fs fg side} [list fol_l -$fol_x fsp fgp -1 fol_r $fol_x fsn fgn 1] {
    place ${name}1 fol $x $y_f1
    place ${name}2 fol $x $y_f2
    connect ${name}1 0 cd.vss
    connect ${name}1 1 d.$fs
    connect ${name}2 1 d.$fs
    gate ${name}1 $side d.$fg
    gate ${name}2 $side d.$fg
    tie nsc [expr {$x - $half(fol) + 0.5}] [expr {$x + $half(fol) - 0.5}] $tie_f -1
    tie_columns ${name}1 1 $tie_f -1
    rect nwell [expr {$x - $half(fol)}] [expr {$y_f2 - $finger(fol) / 2.0 - 0.31}] \
        [expr {$x + $half(fol)}] [expr {$y_f1 + $finger(fol) / 2.0 + 0.31}]
}
foreach terminal [list $rf1_fs $rf2_fs] key {d.fsp d.fsn} {
    lassign $terminal x y_terminal
    stack $x $y_terminal 2 4 [expr {$rf_w - 0.3}] 0.5
    set y_track [track_y $key]
    rect m4 [expr {$x - $rf_w / 2.0 + 0.1}] [expr {$y_terminal + 0.3}] [expr {$x + $rf_w / 2.0 - 0.1}] \
        [expr {$y_track - 0.4}]
    via via3 $x $y_track [expr {$rf_w - 0.3}] 0.7 0
}

# Channel between the followers and their current sources
set y [channel [expr {$y_f2 - $hh(fol) - 0.6}] [list \
    [list de.vss -$vss_out $vss_out 1.0] \
    [list de.fsp -$src_edge $src_edge 1.0] \
    [list de.fsn -$src_inner $src_inner 1.0]]]
foreach name {fol_l2 fol_r2} {
    connect $name 0 de.vss
}

# Current sources M11/M12: A B B A over B A A B in one n-well
set y_s1 [expr {$y - 0.6 - $hh(src)}]
set tie_s [expr {$y_s1 - $hh(src) - 0.8}]
set pb_fb_end [expr {$src_edge + $unit_gap / 2.0 + 0.3}]
set y [channel [expr {$tie_s - 1.0}] [list \
    [list e.vdd -$vdd_out $vdd_out 2.0] \
    [list e.pb_fb -$pb_fb_end $pb_fb_end 0.6]]]
set y_s2 [expr {$y - 0.6 - $hh(src)}]
set y [channel [expr {$y_s2 - $hh(src) - 0.6}] [list \
    [list e.fsp -$src_inner $src_inner 1.0] \
    [list e.fsn -$src_edge $src_edge 1.0]]]
array set src_net {M11 fsp M12 fsn}
foreach {row y_row devices channel} [list 1 $y_s1 {M11 M12 M12 M11} de 2 $y_s2 {M12 M11 M11 M12} e] {
    foreach x $src_x device $devices i {0 1 2 3} {
        place s$row$i src $x $y_row
        connect s$row$i 1 $channel.$src_net($device)
        connect s$row$i 0 e.vdd
        gate s$row$i [expr {$i < 2 ? -1 : 1}] e.pb_fb
    }
}
tie nsc -[expr {$src_edge - 0.5}] [expr {$src_edge - 0.5}] $tie_s -1
foreach i {0 1 2 3} {
    tie_columns s1$i 0 $tie_s -1
}
rect nwell -$src_edge [expr {$y_s2 - $finger(src) / 2.0 - 0.31}] $src_edge [expr {$y_s1 + $finger(src) / 2.0 + 0.31}]

# Follower sources joined on Metal4
riser -$fs_x d.fsp de.fsp 1.0
riser -$fs_x de.fsp e.fsp 1.0
riser $fs_x d.fsn de.fsn 1.0
riser $fs_x de.fsn e.fsn 1.0

# Follower gate resistors RG1 and RG2 beside the current sources, gate end brought up on Metal4
if {[llength $res(rg)] == 2} {
    lassign $res(rg) rg_w rg_l
    set rg_length [expr {double($rg_l) / $split(rg)}]
    set rg_step [expr {$rg_w + 1.16}]
    set rg_x [expr {($src_edge + $rail_x) / 2.0 + 0.6 + ($split(rg) - 1) * $rg_step / 2.0}]
    # gate end level with the upper current-source row, clear of the supply tracks
    set y_rg [expr {$y_s1 - $rg_length / 2.0 - 0.75}]
    set y [expr {min($y, $y_rg - $rg_length / 2.0 - 2.8)}]
    set fg_pins {}
    foreach {sign key} {-1 d.fgp 1 d.fgn} {
        lassign [resistor rg [expr {$sign * $rg_x}] [expr {-$sign * $rg_step}] $y_rg top] gate_end port_end
        lassign $gate_end x y_terminal
        stack $x $y_terminal 2 4 [expr {max($rg_w - 0.3, 0.26)}] 0.5
        set y_track [track_y $key]
        rect m4 [expr {$x - 0.5}] [expr {$y_terminal - 0.3}] [expr {$x + 0.5}] [expr {$y_track + 0.3}]
        via via3 $x $y_track 0.9 0.5 0
        lappend fg_pins $port_end
    }
}

# Supply rails on Metal4 and Metal5 at both sides
set y_bottom [expr {$y - 1.0}]
foreach sign {-1 1} {
    foreach {x1 x2} [list $rail_x $vss_out $vdd_in $vdd_out] {
        set xa [expr {$sign * $x1}]
        set xb [expr {$sign * $x2}]
        rect m4 $xa 0 $xb $y_bottom
        rect m5 $xa 0 $xb $y_bottom
        via via4 [expr {($xa + $xb) / 2.0}] [expr {$y_bottom / 2.0}] [expr {$x2 - $x1 - 0.1}] [expr {-$y_bottom - 0.1}] 0
    }
    set x_vss [expr {$sign * ($rail_x + $vss_out) / 2.0}]
    set x_vdd [expr {$sign * ($vdd_in + $vdd_out) / 2.0}]
    foreach key {top.vss bc.vss cd.vss de.vss} {
        via via3 $x_vss [track_y $key] [expr {$strap(rail) - 0.1}] [expr {[lindex $tracks($key) 1] - 0.1}] 0
    }
    foreach key {top.vdd bc.vdd e.vdd} {
        via via3 $x_vdd [track_y $key] [expr {$strap(rail) - 0.1}] [expr {[lindex $tracks($key) 1] - 0.1}] 0
    }
}

# Ports
proc port_on {net key x} {
    global tracks
    lassign $tracks($key) y w
    pin $net m3 [expr {$x - 0.3}] [expr {$y - $w / 2.0}] [expr {$x + 0.3}] [expr {$y + $w / 2.0}]
}
port_on outp top.outp -$out_x
port_on outn top.outn $out_x
port_on lgp top.lgp -$lg_x
port_on lgn top.lgn $lg_x
port_on d1p mid.d1p -$inj_x
port_on d1n mid.d1n $inj_x
port_on pb_inj bc.pb_inj 0
port_on ifp cd.ifp -$if_end
port_on ifn cd.ifn $if_end
port_on nb_ls cd.nb_ls 0
if {[llength $res(rg)] == 2} {
    foreach net {fgp fgn} terminal $fg_pins {
        lassign $terminal x y_terminal
        pin $net m2 [expr {$x - 0.3}] [expr {$y_terminal - 0.3}] [expr {$x + 0.3}] [expr {$y_terminal + 0.3}]
    }
} else {
    port_on fgp d.fgp -$fg_end
    port_on fgn d.fgn $fg_end
}
port_on pb_fb e.pb_fb 0
pin vss m4 -$vss_out [expr {$y_bottom + 0.5}] -$rail_x [expr {$y_bottom + 1.5}]
pin vdd m4 -$vdd_out [expr {$y_bottom + 0.5}] -$vdd_in [expr {$y_bottom + 1.5}]

select top cell
puts "core bbox (um): [box values]"
gds write build/layout/core.gds
quit -noprompt
