# transistors: name, kind, finger width and length in um, fingers, drain, gate, source
# Split devices (input_p_a to _d, trim_p4_a and _b) are parallel parts of one schematic device.
set devices {
    bias_diode     nmos 2    0.5  1  bias       bias       vss
    tail           nmos 2    0.5  56 tail       bias       foot
    foot           nmos 1    0.13 14 foot       clk        vss
    trim_tail      nmos 2    0.5  24 trim_tail  bias       trim_foot
    trim_foot      nmos 1    0.13 6  trim_foot  clk        vss
    input_p_a      nmos 0.15 0.3  18 dip        inp        tail
    input_p_b      nmos 0.15 0.3  18 dip        inp        tail
    input_p_c      nmos 0.15 0.3  18 dip        inp        tail
    input_p_d      nmos 0.15 0.3  18 dip        inp        tail
    input_n_a      nmos 0.15 0.3  18 din        inn        tail
    input_n_b      nmos 0.15 0.3  18 din        inn        tail
    input_n_c      nmos 0.15 0.3  18 din        inn        tail
    input_n_d      nmos 0.15 0.3  18 din        inn        tail
    trim_p0        nmos 0.3  0.6  1  dip        gate_p0    trim_tail
    trim_n0        nmos 0.3  0.6  1  din        gate_n0    trim_tail
    trim_p1_a      nmos 0.3  0.6  1  dip        gate_p1    trim_tail
    trim_p1_b      nmos 0.3  0.6  1  dip        gate_p1    trim_tail
    trim_n1_a      nmos 0.3  0.6  1  din        gate_n1    trim_tail
    trim_n1_b      nmos 0.3  0.6  1  din        gate_n1    trim_tail
    trim_p2_a      nmos 0.3  0.6  2  dip        gate_p2    trim_tail
    trim_p2_b      nmos 0.3  0.6  2  dip        gate_p2    trim_tail
    trim_n2_a      nmos 0.3  0.6  2  din        gate_n2    trim_tail
    trim_n2_b      nmos 0.3  0.6  2  din        gate_n2    trim_tail
    trim_p3_a      nmos 0.3  0.6  4  dip        gate_p3    trim_tail
    trim_p3_b      nmos 0.3  0.6  4  dip        gate_p3    trim_tail
    trim_n3_a      nmos 0.3  0.6  4  din        gate_n3    trim_tail
    trim_n3_b      nmos 0.3  0.6  4  din        gate_n3    trim_tail
    trim_p4_a      nmos 0.3  0.6  8  dip        gate_p4    trim_tail
    trim_p4_b      nmos 0.3  0.6  8  dip        gate_p4    trim_tail
    trim_n4_a      nmos 0.3  0.6  8  din        gate_n4    trim_tail
    trim_n4_b      nmos 0.3  0.6  8  din        gate_n4    trim_tail
    pair_dummy_1   nmos 0.15 0.3  2  vss        vss        vss
    pair_dummy_2   nmos 0.15 0.3  2  vss        vss        vss
    pair_dummy_3   nmos 0.15 0.3  2  vss        vss        vss
    pair_dummy_4   nmos 0.15 0.3  2  vss        vss        vss
    trim_dummy_1   nmos 0.3  0.6  1  vss        vss        vss
    trim_dummy_2   nmos 0.3  0.6  1  vss        vss        vss
    trim_dummy_3   nmos 0.3  0.6  1  vss        vss        vss
    trim_dummy_4   nmos 0.3  0.6  1  vss        vss        vss
    release_p      nmos 2    0.26 2  outp       dip        vss
    latch_np       nmos 2    0.13 2  outp       outn       vss
    latch_nn       nmos 2    0.13 2  outn       outp       vss
    release_n      nmos 2    0.26 2  outn       din        vss
    set_np         nmos 1    0.13 1  hold_bar   outp       vss
    set_nq         nmos 0.5  0.13 1  hold_bar   hold       vss
    reset_nn       nmos 1    0.13 1  hold       outn       vss
    reset_nq       nmos 0.5  0.13 1  hold       hold_bar   vss
    dec_n          nmos 0.74 0.13 1  dec        hold_bar   vss
    precharge_p    pmos 1    0.13 2  dip        clk        vdd
    drive_p        pmos 2    0.13 4  latch_p    dip        vdd
    latch_pp       pmos 2    0.13 4  outp       outn       latch_p
    latch_pn       pmos 2    0.13 4  outn       outp       latch_n
    drive_n        pmos 2    0.13 4  latch_n    din        vdd
    precharge_n    pmos 1    0.13 2  din        clk        vdd
    set_pp         pmos 2    0.13 1  set_mid    outp       vdd
    set_pq         pmos 2    0.13 1  hold_bar   hold       set_mid
    reset_pn       pmos 2    0.13 1  reset_mid  outn       vdd
    reset_pq       pmos 2    0.13 1  hold       hold_bar   reset_mid
    dec_p          pmos 1.12 0.13 1  dec        hold_bar   vdd
    bias_decouple  pmos 5    4    2  vdd        bias       vdd
    sign_n         nmos 0.3  0.13 1  sign_bar   trim5      vss
    swap_p_low_n   nmos 1    0.13 8  shift_p    trim5      level_low
    swap_p_high_n  nmos 1    0.13 8  shift_p    sign_bar   level_high
    swap_n_high_n  nmos 1    0.13 8  shift_n    trim5      level_high
    swap_n_low_n   nmos 1    0.13 8  shift_n    sign_bar   level_low
    sign_p         pmos 0.6  0.13 1  sign_bar   trim5      vdd
    swap_p_low_p   pmos 1    0.13 8  shift_p    sign_bar   level_low
    swap_p_high_p  pmos 1    0.13 8  shift_p    trim5      level_high
    swap_n_high_p  pmos 1    0.13 8  shift_n    sign_bar   level_high
    swap_n_low_p   pmos 1    0.13 8  shift_n    trim5      level_low
}

# segment gates, the same five times
# with 1 um fingers, as many as the segment's units
foreach {bit gates} {0 1 1 2 2 4 3 8 4 16} {
    lappend devices \
        bit${bit}_n     nmos 0.3 0.13 1      bit${bit}_bar trim$bit vss \
        hold_p${bit}_n  nmos 1   0.13 $gates gate_p$bit bit${bit}_bar level_middle \
        shift_p${bit}_n nmos 1   0.13 $gates gate_p$bit trim$bit shift_p \
        hold_n${bit}_n  nmos 1   0.13 $gates gate_n$bit bit${bit}_bar level_middle \
        shift_n${bit}_n nmos 1   0.13 $gates gate_n$bit trim$bit shift_n \
        bit${bit}_p     pmos 0.6 0.13 1      bit${bit}_bar trim$bit vdd \
        hold_p${bit}_p  pmos 1   0.13 $gates gate_p$bit trim$bit level_middle \
        shift_p${bit}_p pmos 1   0.13 $gates gate_p$bit bit${bit}_bar shift_p \
        hold_n${bit}_p  pmos 1   0.13 $gates gate_n$bit trim$bit level_middle \
        shift_n${bit}_p pmos 1   0.13 $gates gate_n$bit bit${bit}_bar shift_n
}

# rppd resistors: name, length in um, bars in series, ends
set resistors {
    bias_resistor  192   12 vref         bias
    level_top      152.2 10 vref         level_high
    level_upper    41.9  2  level_high   level_middle
    level_lower    41.9  2  level_middle level_low
    level_bottom   346.8 20 level_low    vss
}

# Rows from the bottom, each from the left. The input pair is a two-row common centroid, and the trim
# segments are split into halves mirrored about it, with dummies at both ends of each matched row.
set rows {
    {bias_diode tail foot trim_foot trim_tail}
    {trim_dummy_1 trim_p4_a trim_n3_a trim_p2_a trim_n1_a trim_p0 trim_n1_b trim_p2_b trim_n3_b trim_p4_b trim_dummy_2}
    {pair_dummy_1 input_p_a input_n_a input_n_b input_p_b pair_dummy_2}
    {pair_dummy_3 input_n_c input_p_c input_p_d input_n_d pair_dummy_4}
    {trim_dummy_3 trim_n4_a trim_p3_a trim_n2_a trim_p1_a trim_n0 trim_p1_b trim_n2_b trim_p3_b trim_n4_b trim_dummy_4}
    {release_p latch_np latch_nn release_n set_np set_nq reset_nn reset_nq dec_n}
    {precharge_p drive_p latch_pp latch_pn drive_n precharge_n set_pp set_pq reset_pn reset_pq dec_p bias_decouple}
    {sign_n swap_p_low_n swap_p_high_n swap_n_high_n swap_n_low_n
     bit0_n hold_p0_n shift_p0_n hold_n0_n shift_n0_n bit1_n hold_p1_n shift_p1_n hold_n1_n shift_n1_n
     bit2_n hold_p2_n shift_p2_n hold_n2_n shift_n2_n bit3_n hold_p3_n shift_p3_n hold_n3_n shift_n3_n
     bit4_n hold_p4_n shift_p4_n hold_n4_n shift_n4_n}
    {sign_p swap_p_low_p swap_p_high_p swap_n_high_p swap_n_low_p
     bit0_p hold_p0_p shift_p0_p hold_n0_p shift_n0_p bit1_p hold_p1_p shift_p1_p hold_n1_p shift_n1_p
     bit2_p hold_p2_p shift_p2_p hold_n2_p shift_n2_p bit3_p hold_p3_p shift_p3_p hold_n3_p shift_n3_p
     bit4_p hold_p4_p shift_p4_p hold_n4_p shift_n4_p}
    {bias_resistor level_top level_upper level_lower level_bottom}
}

# MIM capacitors: name, side in um, top plate, bottom plate
set capacitors {
    decouple_high   25.8 level_high   vss
    decouple_middle 25.8 level_middle vss
    decouple_low    25.8 level_low    vss
}

set ports {inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd vss}

# drawing grid
set pitch 0.5
set slot_min 1.5
set row_gap 1.2
set tie_slot 1.0

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wire ends reach 0.05 um past a via box, which the via end-cap rules ask for.
proc wire {layer x1 y1 x2 y2} {
    set half [expr {$layer eq "m1" ? 0.08 : 0.1}]
    set reach [expr {$half + 0.05}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $reach}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $reach}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $reach}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $reach}]
    }
}

# Magic's via box leaves 5 nm of metal round the cut. That is enough above Metal1, but Metal1 needs
# 10 nm and an end cap, so each Via1 gets a Metal1 pad along its vertical stub.
proc via {type x y} {
    if {$type eq "via1"} {
        rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.15}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc device {name} {
    global devices
    foreach {device kind width length fingers drain gate source} $devices {
        if {$device eq $name} {
            return [list $device $kind $width $length $fingers $drain $gate $source]
        }
    }
    error "no device $name in the table"
}

# a Metal1 stub that starts flush at a device contact and ends in a via end cap
proc stub {x from to} {
    set reach [expr {$to > $from ? 0.13 : -0.13}]
    rect m1 [expr {$x - 0.08}] $from [expr {$x + 0.08}] [expr {$to + $reach}]
}

proc terminal {path} {
    goto $path
    return [lrange [box values] 0 1]
}

load comparator
select top cell
box values 0 0 0 0

proc resistor {name} {
    global resistors
    foreach {resistor length bars end_a end_b} $resistors {
        if {$resistor eq $name} {
            return [list $length $bars $end_a $end_b]
        }
    }
    return {}
}

# one transistor with its straps below (drain, source) and above (gate)
proc draw_transistor {name x row_base} {
    global slot_min
    lassign [device $name] name kind width length fingers drain gate source
    set y0 [expr {$row_base + 1.9}]
    box values [um [expr {$x + 0.3}]] [um $y0] [um [expr {$x + 0.3}]] [um $y0]

    # Below 0.3 um the diffusion contacts are dogbones, too close to a gate strap on Metal1, so such
    # fingers are joined on Metal2 each through its own gate contact.
    set joined [expr {$width >= 0.3}]
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l $length nf $fingers m 1 \
        viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates $joined

    # The generator names a cell by a short hash of its parameters, and a later device whose hash
    # collides is drawn into the same cell. Each device therefore gets a cell of its own name.
    cellname rename [instance list celldef $name] comparator_$name
    select cell $name
    lassign [box values] left bottom right height_top
    select clear
    set slot [expr {max($right - $left + 0.6, $slot_min)}]

    # source and drain columns down to their straps
    if {$fingers == 1} {
        lassign [terminal $name/D] first_x column_y
        set column_pitch [expr {[lindex [terminal $name/S] 0] - $first_x}]
    } else {
        lassign [terminal $name/D0] first_x column_y
        set column_pitch [expr {[lindex [terminal $name/S1] 0] - $first_x}]
    }
    set drain_y [expr {$row_base + 0.75}]
    set source_y [expr {$row_base + 1.25}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set cx [expr {$first_x + $column * $column_pitch}]
        set strap_y [expr {$column % 2 == 0 ? $drain_y : $source_y}]
        stub $cx $column_y $strap_y
        via via1 $cx $strap_y
    }
    wire m2 [expr {$x + 0.25}] $drain_y [expr {$x + $slot - 0.25}] $drain_y
    wire m2 [expr {$x + 0.25}] $source_y [expr {$x + $slot - 0.25}] $source_y

    # gates up to their strap
    set gate_label [expr {$fingers > 1 && !$joined ? "G0" : "G"}]
    lassign [terminal $name/$gate_label] gate_x gate_y
    set gate_strap [expr {$height_top + 0.45}]
    set gate_count [expr {$joined ? 1 : $fingers}]
    for {set finger 0} {$finger < $gate_count} {incr finger} {
        set gx [expr {$gate_x + $finger * $column_pitch}]
        stub $gx $gate_y $gate_strap
        via via1 $gx $gate_strap
    }
    wire m2 [expr {$x + 0.25}] $gate_strap [expr {$x + $slot - 0.25}] $gate_strap

    set pins [list [list $drain [expr {$x + 0.25}] $drain_y] \
        [list $source [expr {$x + 0.75}] $source_y] [list $gate [expr {$x + 1.25}] $gate_strap]]
    return [list $slot [expr {$gate_strap + 0.5}] $pins]
}

# one rppd resistor as bars joined head to head on Metal2
proc draw_resistor {name x row_base} {
    lassign [resistor $name] length bars end_a end_b
    set y0 [expr {$row_base + 1.9}]
    box values [um [expr {$x + 0.3}]] [um $y0] [um [expr {$x + 0.3}]] [um $y0]
    set bar [expr {round($length / $bars * 200.0) / 200.0}]
    magic::gencell sg13g2::rppd $name w 0.5 l $bar nx $bars bar 0 guard 0
    cellname rename [instance list celldef $name] comparator_$name
    select cell $name
    lassign [box values] left bottom right height_top
    select clear

    set heads {}
    for {set index 0} {$index < $bars} {incr index} {
        lappend heads [list [terminal $name/R1_$index] [terminal $name/R2_$index]]
    }
    for {set index 0} {$index < $bars - 1} {incr index} {
        set side [expr {$index % 2 == 0 ? 1 : 0}]
        lassign [lindex $heads $index $side] xa ya
        lassign [lindex $heads [expr {$index + 1}] $side] xb yb
        wire m2 $xa $ya $xb $yb
    }
    # the end heads' Metal2 alone is below the area rule
    lassign [lindex $heads 0 0] xa ya
    set end_side [expr {$bars % 2 == 0 ? 0 : 1}]
    lassign [lindex $heads end $end_side] xb yb
    wire m2 $xa $ya $xa [expr {$ya + 0.5}]
    wire m2 $xb $yb $xb [expr {$end_side == 0 ? $yb + 0.5 : $yb - 0.5}]
    set pins [list [list $end_a $xa $ya] [list $end_b $xb $yb]]
    return [list [expr {$right - $left + 0.6}] [expr {$height_top + 0.5}] $pins]
}

# The two sides of the comparator must see the same wiring, because 10 to 16 fF more on dip than on
# din gave 8.7 to 11.5 mV of offset in the first extractions. Their nets take tracks and spines in
# this mirrored order, and in every row both nets of a pair get tracks of the same length.
set symmetric {shift_p gate_p4 gate_p3 gate_p2 gate_p1 gate_p0 dip latch_p outp inp
    inn outn latch_n din gate_n0 gate_n1 gate_n2 gate_n3 gate_n4 shift_n}
# Extra track length, in um, that evens out what the mirrored wiring leaves between the sides.
set balance {dip 22.5}
set count [llength $symmetric]
for {set k 0} {$k < $count / 2} {incr k} {
    set a [lindex $symmetric $k]
    set b [lindex $symmetric end-$k]
    dict set partner $a $b
    dict set partner $b $a
}

# devices and their pins
set pins {}
set row_tracks {}
set row_base 0.0
set row_right 0.0
foreach row $rows {
    set first [lindex $row 0]
    set kind [expr {[resistor $first] ne {} ? "nmos" : [lindex [device $first] 1]}]
    set x [expr {$tie_slot}]
    set top 0.0
    set row_pins {}
    foreach name $row {
        if {[resistor $name] ne {}} {
            lassign [draw_resistor $name $x $row_base] slot device_top device_pins
        } else {
            lassign [draw_transistor $name $x $row_base] slot device_top device_pins
        }
        lappend row_pins {*}$device_pins
        set top [expr {max($top, $device_top)}]
        set x [expr {$x + $slot + 0.5}]
    }

    # substrate or well tie along the row
    set tie_y [expr {$row_base + 0.25}]
    if {$kind eq "nmos"} {
        set tie_net vss
        box values [um 0.1] [um [expr {$tie_y - 0.1}]] [um [expr {$x - 0.6}]] [um [expr {$tie_y + 0.1}]]
        sg13g2::subconn_draw
    } else {
        set tie_net vdd
        rect nsd 0.03 [expr {$tie_y - 0.17}] [expr {$x - 0.43}] [expr {$tie_y + 0.17}]
        rect nsc 0.1 [expr {$tie_y - 0.1}] [expr {$x - 0.5}] [expr {$tie_y + 0.1}]
        rect m1 0.05 [expr {$tie_y - 0.1}] [expr {$x - 0.45}] [expr {$tie_y + 0.1}]
        rect nwell -0.3 [expr {$row_base - 0.3}] [expr {$x - 0.1}] [expr {$top - 0.3}]
    }
    via via1 0.5 $tie_y
    wire m2 0.5 $tie_y 0.5 [expr {$tie_y + 0.6}]
    lappend row_pins [list $tie_net 0.5 [expr {$tie_y + 0.6}]]

    # one track for each net of the row, the two sides' nets in mirrored order first
    set row_nets [lsort -unique [lmap pin $row_pins {lindex $pin 0}]]
    set row_nets [concat [lmap net $symmetric {expr {$net in $row_nets ? $net : [continue]}}] \
        [lmap net $row_nets {expr {$net in $symmetric ? [continue] : $net}}]]
    # two empty tracks on each side of the mirrored nets keep the others' coupling away from them
    set mirrored [llength [lmap net $row_nets {expr {$net in $symmetric ? $net : [continue]}}]]
    set gap [expr {$mirrored > 0 ? 2 * $pitch : 0.0}]
    set track_count [llength $row_nets]
    set top [expr {max($top, $row_base + 0.25 + $track_count * $pitch + 2 * $gap)}]
    set tracks {}
    set track_y [expr {$row_base + 0.25 + $gap}]
    foreach net $row_nets {
        dict set tracks $net $track_y
        set track_y [expr {$track_y + $pitch}]
        if {[incr mirrored -1] == 0} {
            set track_y [expr {$track_y + $gap}]
        }
    }
    lappend row_tracks $tracks
    foreach pin $row_pins {
        lassign $pin net px py
        set ty [dict get $tracks $net]

        # a riser shorter than 0.72 um is below the Metal3 area rule
        set reach [expr {$ty >= $py ? max($ty, $py + 0.5) : min($ty, $py - 0.5)}]
        wire m3 $px $py $px $reach
        via via2 $px $py
        via via3 $px $ty
        lappend pins [list $net $px $ty]
    }
    set row_right [expr {max($row_right, $x)}]
    set row_base [expr {$top + $row_gap}]
}

# MIM capacitors in a column right of the spines, each at the height of its connections
set capacitor_pitch 30.0
set capacitor_ys {}
set index 0
foreach {name side top_net bottom_net} $capacitors {
    dict set capacitor_ys $top_net [expr {$index * $capacitor_pitch + 13.5}]
    incr index
}

# One spine for each net. A signal's spine runs over the rows at the free place nearest the middle
# of its pins, which keeps the first-stage and latch nodes short. The capacitor levels and vss run
# right of the rows, the levels with room for a TopVia1 each and vss last, next to the capacitors'
# bottom plates, so that those plates reach it on Metal5.
set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
set right_nets [concat [lsearch -all -inline -regexp $nets {^level_}] vss]
set spines {}
set taken {}
# the comparator's own nets and the trim gates are two mirrored groups, each over its own pins
set core {dip latch_p outp inp inn outn latch_n din}
set groups [list [lmap net $symmetric {expr {$net in $nets && $net ni $core ? $net : [continue]}}] \
    [lmap net $symmetric {expr {$net in $nets && $net in $core ? $net : [continue]}}]]
foreach net $nets {
    if {$net ni $right_nets && $net ni $symmetric} {
        lappend groups [list $net]
    }
}
foreach group $groups {
    set xs [lmap pin $pins {expr {[lindex $pin 0] in $group ? [lindex $pin 1] : [continue]}}]
    set middle [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 / $pitch)}]
    set width [llength $group]
    set middle [expr {$middle - $width / 2}]
    for {set offset 0} {1} {incr offset} {
        set slot [expr {$middle + ($offset % 2 == 0 ? $offset / 2 : -($offset + 1) / 2)}]
        set slots {}
        for {set k 0} {$k < $width} {incr k} {
            lappend slots [expr {$slot + $k}]
        }
        if {$slot > 0 && ($slot + $width) * $pitch < $row_right
                && [llength [lmap k $slots {expr {$k in $taken ? $k : [continue]}}]] == 0} {
            break
        }
    }
    foreach net $group k $slots {
        lappend taken $k
        dict set spines $net [expr {$k * $pitch}]
    }
}
set spine_x [expr {$row_right + 0.5}]
foreach net $right_nets {
    if {[dict exists $capacitor_ys $net]} {
        set spine_x [expr {$spine_x + 1.5}]
    }
    dict set spines $net $spine_x
    set spine_x [expr {$spine_x + $pitch}]
    if {[dict exists $capacitor_ys $net]} {
        set spine_x [expr {$spine_x + 1.5}]
    }
}

foreach net $nets {
    set spine_x [dict get $spines $net]
    set ys [lsort -real -unique [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 2] : [continue]}}]]
    set spine_ys $ys
    if {[dict exists $capacitor_ys $net]} {
        lappend spine_ys [dict get $capacitor_ys $net]
    }
    if {$net eq "vss"} {
        lappend spine_ys {*}[lmap y [dict values $capacitor_ys] {expr {$y - 8.0}}]
    }
    set spine_ys [lsort -real $spine_ys]
    foreach y $ys {
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net && [lindex $pin 2] == $y ? [lindex $pin 1] : [continue]}}]
        lappend xs $spine_x
        if {[dict exists $partner $net]} {
            set other [dict get $partner $net]
            foreach tracks $row_tracks {
                if {[dict exists $tracks $net] && [dict get $tracks $net] == $y && [dict exists $tracks $other]} {
                    set other_y [dict get $tracks $other]
                    lappend xs [dict get $spines $other] {*}[lmap pin $pins {expr {[lindex $pin 0] eq $other && [lindex $pin 2] == $other_y ? [lindex $pin 1] : [continue]}}]
                }
            }
        }
        # a lone pin under its own spine still needs a track long enough for the Metal4 area rule
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs [expr {$low + 0.8}]]
        if {[dict exists $balance $net] && $y == [lindex $ys 0]} {
            set high [expr {$high + [dict get $balance $net]}]
        }
        wire m4 $low $y $high $y
        if {[llength $spine_ys] > 1} {
            via via4 $spine_x $y
        }
    }
    set label_layer m4
    if {[llength $spine_ys] > 1} {
        wire m5 $spine_x [lindex $spine_ys 0] $spine_x [lindex $spine_ys end]
        set label_layer m5
    }
    if {$net in $ports} {
        set label_y [lindex $ys 0]
        box values [um [expr {$spine_x - 0.1}]] [um [expr {$label_y - 0.1}]] [um [expr {$spine_x + 0.1}]] [um [expr {$label_y + 0.1}]]
        label $net c $label_layer
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}
set spine_x [expr {[tcl::mathfunc::max {*}[dict values $spines]] + $pitch}]

# top plates on TopMetal1 to their level spines, bottom plates on Metal5 to the vss spine
set capacitor_x [expr {$spine_x + 3.0}]
set index 0
foreach {name side top_net bottom_net} $capacitors {
    set bottom [expr {$index * $capacitor_pitch}]
    box values [um $capacitor_x] [um $bottom] [um $capacitor_x] [um $bottom]
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    cellname rename [instance list celldef $name] comparator_$name
    select cell $name
    lassign [box values] left low right high
    select clear
    set y [expr {($low + $high) / 2.0}]
    set level_x [dict get $spines $top_net]
    rect m6 [expr {$level_x - 1.0}] [expr {$y - 1.0}] [expr {$left + 2.0}] [expr {$y + 1.0}]
    rect via5 [expr {$level_x - 0.31}] [expr {$y - 0.31}] [expr {$level_x + 0.31}] [expr {$y + 0.31}]
    wire m5 [dict get $spines vss] [expr {$y - 8.0}] [expr {$left + 0.5}] [expr {$y - 8.0}]
    incr index
}

select top cell
writeall force
gds write comparator.gds
quit -noprompt
