# sizes: name, kind, finger width and length in um, fingers, drain, gate, source
# Names with a letter suffix are parallel parts of one schematic device. A change of fingers is an
# edit here and of the x coordinates where that group is placed.
set sizes {
    clock_in_n     nmos 1.5  0.13 1  clock_bar  clk        vss
    clock_out_n    nmos 1    0.13 6  clock      clock_bar  vss
    clock_in_p     pmos 1    0.13 3  clock_bar  clk        vdd
    clock_out_p    pmos 1    0.13 12 clock      clock_bar  vdd
    foot           nmos 1    0.13 21 foot       clock      vss
    trim_foot      nmos 1    0.13 9  trim_foot  clock      vss
    trim_foot_keeper nmos 1  0.5  4  trim_foot  bias       vss
    foot_keeper_a  nmos 2    0.5  2  foot       bias       vss
    foot_keeper_b  nmos 2    0.5  2  foot       bias       vss
    tail_a         nmos 2    0.5  42 tail       bias       foot
    tail_b         nmos 2    0.5  42 tail       bias       foot
    bias_diode     nmos 2    0.5  1  bias       bias       vss
    tail_dummy     nmos 2    0.5  1  vss        vss        vss
    input_p_a      nmos 1     0.3 4  dip        inp        tail
    input_p_b      nmos 1     0.3 4  dip        inp        tail
    input_p_c      nmos 1     0.3 4  dip        inp        tail
    input_p_d      nmos 1     0.3 4  dip        inp        tail
    input_n_a      nmos 1     0.3 4  din        inn        tail
    input_n_b      nmos 1     0.3 4  din        inn        tail
    input_n_c      nmos 1     0.3 4  din        inn        tail
    input_n_d      nmos 1     0.3 4  din        inn        tail
    pair_dummy     nmos 1     0.3 2  vss        vss        vss
    tile_tail      nmos 2.4  0.5  2  tile_tail  bias       trim_foot
    tile_unit      nmos 0.3  0.6  2  dip        gate       tile_tail
    release_p      nmos 2    0.26 2  outp       dip        vss
    release_n      nmos 2    0.26 2  outn       din        vss
    latch_np       nmos 2    0.13 2  outp       outn       vss
    latch_nn       nmos 2    0.13 2  outn       outp       vss
    set_np         nmos 1    0.13 2  hold_bar   outp       vss
    set_nq         nmos 0.5  0.13 1  hold_bar   hold       vss
    reset_nn       nmos 1    0.13 2  hold       outn       vss
    reset_nq       nmos 0.5  0.13 1  hold       hold_bar   vss
    dec_n          nmos 1.5  0.13 1  dec        hold_bar   vss
    precharge_p    pmos 1    0.13 2  dip        clock      vdd
    precharge_n    pmos 1    0.13 2  din        clock      vdd
    drive_p        pmos 2    0.13 4  latch_p    dip        vdd
    drive_n        pmos 2    0.13 4  latch_n    din        vdd
    latch_pp       pmos 2    0.13 4  outp       outn       latch_p
    latch_pn       pmos 2    0.13 4  outn       outp       latch_n
    set_pp         pmos 2    0.13 2  set_mid    outp       vdd
    set_pq         pmos 2    0.13 2  hold_bar   hold       set_mid
    reset_pn       pmos 2    0.13 2  reset_mid  outn       vdd
    reset_pq       pmos 2    0.13 2  hold       hold_bar   reset_mid
    dec_p          pmos 1.12 0.13 2  dec        hold_bar   vdd
    sign_n         nmos 0.3  0.13 1  sign_bar   trim5      vss
    sign_p         pmos 0.6  0.13 1  sign_bar   trim5      vdd
}

# sign swap: each device of 32 fingers drawn as two halves of 16, one in each swap row pair
foreach half {a b} {
    lappend sizes \
        swap_p_low_n_$half  nmos 1 0.13 16 shift_p trim5    level_low \
        swap_p_high_n_$half nmos 1 0.13 16 shift_p sign_bar level_high \
        swap_n_high_n_$half nmos 1 0.13 16 shift_n trim5    level_high \
        swap_n_low_n_$half  nmos 1 0.13 16 shift_n sign_bar level_low \
        swap_p_low_p_$half  pmos 1 0.13 16 shift_p sign_bar level_low \
        swap_p_high_p_$half pmos 1 0.13 16 shift_p trim5    level_high \
        swap_n_high_p_$half pmos 1 0.13 16 shift_n sign_bar level_high \
        swap_n_low_p_$half  pmos 1 0.13 16 shift_n trim5    level_low
}

# segment switches: fingers of 1 um, as many as the segment's units
foreach {bit fingers} {0 1 1 2 2 4 3 8 4 16} {
    lappend sizes \
        bit${bit}_n     nmos 0.3 0.13 1        bit${bit}_bar trim$bit      vss \
        bit${bit}_p     pmos 0.6 0.13 1        bit${bit}_bar trim$bit      vdd \
        hold_p${bit}_n  nmos 1   0.13 $fingers gate_p$bit    bit${bit}_bar level_middle \
        shift_p${bit}_n nmos 1   0.13 $fingers gate_p$bit    trim$bit      shift_p \
        shift_n${bit}_n nmos 1   0.13 $fingers gate_n$bit    trim$bit      shift_n \
        hold_n${bit}_n  nmos 1   0.13 $fingers gate_n$bit    bit${bit}_bar level_middle \
        hold_p${bit}_p  pmos 1   0.13 $fingers gate_p$bit    trim$bit      level_middle \
        shift_p${bit}_p pmos 1   0.13 $fingers gate_p$bit    bit${bit}_bar shift_p \
        shift_n${bit}_p pmos 1   0.13 $fingers gate_n$bit    bit${bit}_bar shift_n \
        hold_n${bit}_p  pmos 1   0.13 $fingers gate_n$bit    trim$bit      level_middle
}

# rppd resistors: name, length in um, bars in series
set resistors {
    bias_resistor  192   20
    level_top      152.8 4
    level_upper    41.17 1
    level_lower    41.17 1
    level_bottom   347.6 9
}

# MIM capacitors: name, side in um
set capacitors {
    bias_decouple   18.3
    decouple_high   20
    decouple_middle 20
    decouple_low    20
}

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

# horizontal strap, vertical strap, and the via between them where they cross
proc hstrap {layer x1 x2 y} {
    wire $layer $x1 $y $x2 $y
}

proc vstrap {layer x y1 y2} {
    wire $layer $x $y1 $x $y2
}

# Metal2 to Metal4 at one point, with a Metal3 pad long enough for its area rule
proc stack {x y} {
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    via via2 $x $y
    via via3 $x $y
}

# Dummies share one size, so their numbered instances are looked up without the number.
proc size {name} {
    global sizes
    regsub {_[0-9]+$} $name "" base
    foreach {device kind width length fingers drain gate source} $sizes {
        if {$device eq $name || $device eq $base} {
            return [list $kind $width $length $fingers $drain $gate $source]
        }
    }
    error "no device $name in the sizes"
}

# cell width of a device, as the kit's generator draws it
proc span {name} {
    lassign [size $name] kind width length fingers
    set pitch [expr {$width < 0.3 ? 0.74 : $length + 0.38}]
    return [expr {($kind eq "pmos" ? 0.92 : 0.3) + $fingers * $pitch}]
}

proc terminal {path} {
    goto $path
    return [lrange [box values] 0 1]
}

# a Metal1 stub that starts flush at a device contact and ends in a via end cap
proc stub {x from to} {
    set reach [expr {$to > $from ? 0.13 : -0.13}]
    rect m1 [expr {$x - 0.08}] $from [expr {$x + 0.08}] [expr {$to + $reach}]
}

# One transistor from the kit's generator, with its lower-left corner at x and body. The drain and
# source columns drop on Metal1 to the Metal2 straps at drain_y and source_y, or to the row's tie
# at row_tie where that strap is "tie". The gates rise to a Metal2 strap at gate_y. Each strap spans the
# device and is recorded, as left, right and y, under the device's name and terminal.
proc device {name x body drain_y source_y gate_y} {
    global straps
    lassign [size $name] kind width length fingers
    box values [um $x] [um $body] [um $x] [um $body]

    # Below 0.3 um the diffusion contacts are dogbones, too close to a gate strap on Metal1, so such
    # fingers are joined on Metal2 each through its own gate contact.
    set joined [expr {$width >= 0.3}]
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l $length nf $fingers m 1 \
        viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates $joined

    # The generator names a cell by a short hash of its parameters, and a later device whose hash
    # collides is drawn into the same cell. Each device therefore gets a cell of its own name.
    cellname rename [instance list celldef $name] comparator_$name
    select cell $name
    lassign [box values] left bottom right top
    select clear

    if {$fingers == 1} {
        lassign [terminal $name/D] first column_y
        set pitch [expr {[lindex [terminal $name/S] 0] - $first}]
    } else {
        lassign [terminal $name/D0] first column_y
        set pitch [expr {[lindex [terminal $name/S1] 0] - $first}]
    }
    set last [expr {$first + $fingers * $pitch}]
    set low [expr {min($first, $last - 0.5)}]
    foreach terminal {D S} y [list $drain_y $source_y] parity {0 1} {
        for {set column $parity} {$column <= $fingers} {incr column 2} {
            set cx [expr {$first + $column * $pitch}]
            if {$y eq "tie"} {
                stub $cx $column_y $::row_tie
            } else {
                stub $cx $column_y $y
                via via1 $cx $y
            }
        }
        if {$y ne "tie"} {
            hstrap m2 $low $last $y
            dict set straps $name $terminal [list $low $last $y]
        }
    }

    set label [expr {$fingers > 1 && !$joined ? "G0" : "G"}]
    lassign [terminal $name/$label] gate_x gate_y0
    set count [expr {$joined ? 1 : $fingers}]
    for {set finger 0} {$finger < $count} {incr finger} {
        set gx [expr {$gate_x + $finger * $pitch}]
        stub $gx $gate_y0 $gate_y
        via via1 $gx $gate_y
    }
    hstrap m2 $low $last $gate_y
    dict set straps $name G [list $low $last $gate_y]
    return [expr {$right - $left}]
}

# A dummy finger group: every column drops to the tie and the gates join the outer column on Metal1.
proc dummy {name x body side} {
    lassign [size $name] kind width length fingers
    box values [um $x] [um $body] [um $x] [um $body]
    set joined [expr {$width >= 0.3}]
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l $length nf $fingers m 1 \
        viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates $joined
    cellname rename [instance list celldef $name] comparator_$name
    select cell $name
    lassign [box values] left bottom right top
    select clear
    if {$fingers == 1} {
        lassign [terminal $name/D] first column_y
        set pitch [expr {[lindex [terminal $name/S] 0] - $first}]
    } else {
        lassign [terminal $name/D0] first column_y
        set pitch [expr {[lindex [terminal $name/S1] 0] - $first}]
    }
    for {set column 0} {$column <= $fingers} {incr column} {
        stub [expr {$first + $column * $pitch}] $column_y $::row_tie
    }
    # The gates' Metal1 comes down just outside the outer column, clear of its contacts.
    set outer [expr {$side eq "left" ? $first - 0.4 : $first + $fingers * $pitch + 0.4}]
    set label [expr {$fingers > 1 && !$joined ? "G0" : "G"}]
    lassign [terminal $name/$label] gate_x gate_y0
    set count [expr {$joined ? 1 : $fingers}]
    set over [expr {$top + 0.35}]
    for {set finger 0} {$finger < $count} {incr finger} {
        set gx [expr {$gate_x + $finger * $pitch}]
        rect m1 [expr {$gx - 0.08}] $gate_y0 [expr {$gx + 0.08}] [expr {$over + 0.08}]
    }
    rect m1 [expr {min($outer, $gate_x) - 0.08}] [expr {$over - 0.08}] [expr {max($outer, $gate_x + ($count - 1) * $pitch) + 0.08}] [expr {$over + 0.08}]
    rect m1 [expr {$outer - 0.08}] [expr {$::row_tie - 0.1}] [expr {$outer + 0.08}] [expr {$over + 0.08}]
}

proc strap_of {name terminal} {
    global straps
    return [dict get $straps $name $terminal]
}

# Drop a device's strap to Metal3 at x, first carrying the strap on to x if x lies beyond it.
proc tap {name terminal x} {
    lassign [strap_of $name $terminal] low high y
    if {$x < $low || $x > $high} {
        hstrap m2 [expr {min($x, $low)}] [expr {max($x, $high)}] $y
    }
    via via2 $x $y
    return $y
}

# Join two devices' straps of one terminal along their common y.
proc bridge {first second terminal {other ""}} {
    if {$other eq ""} {
        set other $terminal
    }
    lassign [strap_of $first $terminal] low1 high1 y
    lassign [strap_of $second $other] low2 high2
    hstrap m2 [expr {min($low1, $low2)}] [expr {max($high1, $high2)}] $y
}

# substrate tie along a row, or a well tie with its NWell
proc ptie {x1 x2 y} {
    box values [um $x1] [um [expr {$y - 0.1}]] [um $x2] [um [expr {$y + 0.1}]]
    sg13g2::subconn_draw
}

proc ntie {x1 x2 y} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.17}] [expr {$x2 + 0.07}] [expr {$y + 0.17}]
    rect nsc $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.1}] [expr {$x2 + 0.05}] [expr {$y + 0.1}]
}

# a tie's Metal1 up to a Metal3 rail at x
proc tie_to {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
    via via1 $x $y
    via via2 $x $y
}

# One rppd resistor as bars joined head to head on Metal2, at the generator's bar spacing unless
# given; returns its two end heads.
proc resistor {name x y {spacing 0.48}} {
    global resistors
    set found 0
    foreach {resistor length bars} $resistors {
        if {$resistor eq $name} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "no resistor $name"
    }
    box values [um $x] [um $y] [um $x] [um $y]
    set bar [expr {round(double($length) / $bars * 200.0) / 200.0}]
    magic::gencell sg13g2::rppd $name w 0.5 l $bar nx $bars bar 0 guard 0 res_spacing $spacing
    cellname rename [instance list celldef $name] comparator_$name
    set heads {}
    # a single bar's heads are labelled without an index
    for {set index 0} {$index < $bars} {incr index} {
        set suffix [expr {$bars == 1 ? "" : "_$index"}]
        lappend heads [list [terminal $name/R1$suffix] [terminal $name/R2$suffix]]
    }
    for {set index 0} {$index < $bars - 1} {incr index} {
        set side [expr {$index % 2 == 0 ? 1 : 0}]
        lassign [lindex $heads $index $side] xa ya
        lassign [lindex $heads [expr {$index + 1}] $side] xb yb
        hstrap m2 $xa $xb $ya
    }
    lassign [lindex $heads 0 0] xa ya
    set end_side [expr {$bars % 2 == 0 ? 0 : 1}]
    lassign [lindex $heads end $end_side] xb yb
    return [list [list $xa $ya] [list $xb $yb]]
}

proc capacitor {name x y} {
    global capacitors
    set side [dict get $capacitors $name]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    cellname rename [instance list celldef $name] comparator_$name
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}

proc pin {net layer x y} {
    global ports
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make [expr {[lsearch -exact $ports $net] + 1}]
}

# One segment's transmission gates, hold and shift for each side, with the NMOS row's base at y
# and the PMOS row above it. Each slot is a PMOS cell and its gap, the NMOS centred under it.
# The drains take strap a, the sources strap b; the shift gates the lower gate strap and the hold
# gates the upper one, so that trim and bit_bar each bridge a row and cross in the middle gap.
# The risers of the group are returned by net; gate_n and middle_right can be moved where another
# group's riser passes.
proc switch_group {bit x y slot band_p band_n {gate_n ""} {middle_right ""}} {
    set row_tie [expr {$y + 0.25}]
    set n_body [expr {$y + 1.9}]
    set p_body [expr {$y + 6.8}]
    lassign [list [expr {$y + 0.75}] [expr {$y + 1.25}] [expr {$y + 3.9}] [expr {$y + 4.4}]] na nb ng1 ng2
    lassign [list [expr {$y + 5.65}] [expr {$y + 6.15}] [expr {$y + 8.93}] [expr {$y + 9.43}]] pa pb pg1 pg2

    set ::row_tie [expr {$y + 0.25}]
    device hold_p${bit}_n  [expr {$x + 0.31}] $n_body $na $nb $ng2
    device shift_p${bit}_n [expr {$x + $slot + 0.31}] $n_body $na $nb $ng1
    device shift_n${bit}_n [expr {$x + 2 * $slot + 0.31}] $n_body $na $nb $ng1
    device hold_n${bit}_n  [expr {$x + 3 * $slot + 0.31}] $n_body $na $nb $ng2
    set ::row_tie [expr {$y + 5.15}]
    device hold_p${bit}_p  $x $p_body $pa $pb $pg2
    device shift_p${bit}_p [expr {$x + $slot}] $p_body $pa $pb $pg1
    device shift_n${bit}_p [expr {$x + 2 * $slot}] $p_body $pa $pb $pg1
    device hold_n${bit}_p  [expr {$x + 3 * $slot}] $p_body $pa $pb $pg2
    bridge hold_p${bit}_n shift_p${bit}_n D
    bridge shift_n${bit}_n hold_n${bit}_n D
    bridge shift_p${bit}_n shift_n${bit}_n G
    bridge hold_p${bit}_n hold_n${bit}_n G
    bridge hold_p${bit}_p shift_p${bit}_p D
    bridge shift_n${bit}_p hold_n${bit}_p D
    bridge shift_p${bit}_p shift_n${bit}_p G
    bridge hold_p${bit}_p hold_n${bit}_p G

    set gate_p [expr {$x + $slot - 0.3}]
    if {$gate_n eq ""} {
        set gate_n [expr {$x + 3 * $slot - 0.3}]
    }
    set trim [expr {$x + 2 * $slot - 0.55}]
    set bit_bar [expr {$x + 2 * $slot - 0.05}]
    set middle_left [expr {$x + 0.7}]
    if {$middle_right eq ""} {
        set middle_right [expr {$x + 3 * $slot + 0.7}]
    }
    set shift_p [expr {$x + $slot + 0.7}]
    set shift_n [expr {$x + 2 * $slot + 0.7}]
    tap hold_p${bit}_n D $gate_p
    tap hold_p${bit}_p D $gate_p
    vstrap m3 $gate_p [expr {min($band_p, $na)}] $pa
    via via3 $gate_p $band_p
    tap hold_n${bit}_n D $gate_n
    tap hold_n${bit}_p D $gate_n
    vstrap m3 $gate_n [expr {min($band_n, $na)}] $pa
    via via3 $gate_n $band_n
    tap shift_p${bit}_n G $trim
    tap hold_p${bit}_p G $trim
    vstrap m3 $trim $ng1 $pg2
    tap hold_p${bit}_n G $bit_bar
    tap shift_p${bit}_p G $bit_bar
    vstrap m3 $bit_bar $ng2 $pg1
    tap hold_p${bit}_n S $middle_left
    tap hold_p${bit}_p S $middle_left
    vstrap m3 $middle_left $nb $pb
    tap hold_n${bit}_n S $middle_right
    tap hold_n${bit}_p S $middle_right
    vstrap m3 $middle_right $nb $pb
    tap shift_p${bit}_n S $shift_p
    tap shift_p${bit}_p S $shift_p
    vstrap m3 $shift_p $nb $pb
    tap shift_n${bit}_n S $shift_n
    tap shift_n${bit}_p S $shift_n
    vstrap m3 $shift_n $nb $pb
    return [dict create gate_p $gate_p gate_n $gate_n trim $trim bit_bar $bit_bar middle_left $middle_left \
        middle_right $middle_right shift_p $shift_p shift_n $shift_n]
}

# An inverter of the switch column, NMOS under PMOS at x as in switch_group. Its output rises at
# x + 0.5 and its input at x + 1.0.
proc inverter {prefix x y} {
    set ::row_tie [expr {$y + 0.25}]
    device ${prefix}_n [expr {$x + 0.31}] [expr {$y + 1.9}] [expr {$y + 0.75}] tie [expr {$y + 3.9}]
    set ::row_tie [expr {$y + 5.15}]
    device ${prefix}_p $x [expr {$y + 6.8}] [expr {$y + 5.65}] tie [expr {$y + 8.93}]
    tap ${prefix}_n D [expr {$x + 0.5}]
    tap ${prefix}_p D [expr {$x + 0.5}]
    vstrap m3 [expr {$x + 0.5}] [expr {$y + 0.75}] [expr {$y + 5.65}]
    tap ${prefix}_n G [expr {$x + 1.0}]
    tap ${prefix}_p G [expr {$x + 1.0}]
    vstrap m3 [expr {$x + 1.0}] [expr {$y + 3.9}] [expr {$y + 8.93}]
}

# ties of a pair of switch rows from x1 to x2, each to its rail on the left
proc switch_ties {x1 x2 y} {
    ptie $x1 $x2 [expr {$y + 0.25}]
    tie_to 32.9 [expr {$y + 0.25}]
    ntie [expr {$x1 + 0.5}] $x2 [expr {$y + 5.15}]
    tie_to 33.4 [expr {$y + 5.15}]
    rect nwell $x1 [expr {$y + 4.6}] [expr {$x2 + 0.5}] [expr {$y + 9.1}]
}

# a Metal4 track with a Via3 onto the Metal3 at each x
proc track {y args} {
    hstrap m4 [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] $y
    foreach x $args {
        via via3 $x $y
    }
}

# One cell of the trim, two tiles wide, or one tile at the end of a side. The tail fingers lie
# upside down in a row of their own, with their gates on the bias strap below, and share their
# source. Above them a unit cell in each pair row shares its drain. Each tile's tail node is one
# Metal3 riser at its unit column, from the tail drain through both unit sources, so every tile
# carries the same short node. The units' gates are not joined in the cell, so that the first
# cell can hold two segments; each finger rises to the gate strap given for it in each row.
proc tile_cell {x fingers lower_gates upper_gates} {
    global tile_count
    incr tile_count
    set name tile$tile_count
    lassign [size tile_tail] kind width length
    set tail_x [expr {$fingers == 2 ? $x + 0.1 : $x}]
    box values [um $tail_x] [um 16.2] [um $tail_x] [um 16.2]
    magic::gencell sg13g2::sg13_lv_nmos ${name}_tail w $width l $length nf $fingers m 1 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1
    cellname rename [instance list celldef ${name}_tail] comparator_${name}_tail
    set tail_pitch [expr {$length + 0.38}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set cx [expr {$tail_x + 0.15 + $column * $tail_pitch}]
        set y [expr {$column % 2 == 0 ? 19.45 : 20.9}]
        stub $cx 17.77 $y
        via via1 $cx $y
    }
    set gx [expr {$tail_x + 0.59}]
    stub $gx 16.35 15.9
    via via1 $gx 15.9

    lassign [size tile_unit] kind width length
    set unit_pitch [expr {$length + 0.38}]
    foreach body {24.6 29.7} source {22.35 27.45} drain {24.35 29.45} gates [list $lower_gates $upper_gates] row {lower upper} {
        box values [um $x] [um $body] [um $x] [um $body]
        magic::gencell sg13g2::sg13_lv_nmos ${name}_$row w $width l $length nf $fingers m 1 \
            viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 0
        cellname rename [instance list celldef ${name}_$row] comparator_${name}_$row
        for {set column 0} {$column <= $fingers} {incr column} {
            set cx [expr {$x + 0.15 + $column * $unit_pitch}]
            set y [expr {$column % 2 == 0 ? $source : $drain}]
            stub $cx [expr {$body + 0.33}] $y
            via via1 $cx $y
        }
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set gx [expr {$x + 0.64 + $finger * $unit_pitch}]
            set gy [lindex $gates $finger]
            stub $gx [expr {$body + 0.7}] $gy
            via via1 $gx $gy
        }
    }

    # tail node risers, with Metal2 pads long enough for the area rule and reaching inwards
    foreach column [expr {$fingers == 2 ? {0 2} : {0}}] {
        set cx [expr {$x + 0.15 + $column * $unit_pitch}]
        set inward [expr {$column == 0 ? 0.6 : -0.6}]
        foreach y {19.45 22.35 27.45} {
            rect m2 [expr {$cx - $inward / 3.0}] [expr {$y - 0.1}] [expr {$cx + $inward}] [expr {$y + 0.1}]
            via via2 $cx $y
        }
        vstrap m3 $cx 19.45 27.45
    }
}

# One segment's gates in one pair row: a Metal2 strap over its fingers' gates at y, dropping on
# Metal3 at the riser's x to the segment's Metal4 track at track_y.
proc segment_gates {y riser track_y args} {
    hstrap m2 [tcl::mathfunc::min $riser {*}$args] [tcl::mathfunc::max $riser {*}$args] $y
    via via2 $riser $y
    vstrap m3 $riser $track_y $y
}

set ports {inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd vss}
set straps {}

load comparator
select top cell
box values 0 0 0 0
units microns

# foot row
# The feet, the clock buffer and its well share one row under the tails. Sources go straight to
# the row's ties, drains to one strap, and the clock pin's gates sit a strap higher than the
# buffer's second stage so that clock_bar can cross them.
set row_tie -0.55
set drain -0.05
set body 0.6
set gate 2.75
set gate_high 3.25
device trim_foot_keeper -16.5 $body $drain tie $gate
device trim_foot  -10.99 $body $drain tie $gate
device foot        -5.5  $body $drain tie $gate
device clock_out_n  6.51 $body $drain tie $gate
device clock_in_n  10.3  $body $drain tie $gate_high
device clock_in_p  12.0  $body $drain tie $gate_high
device clock_out_p 15.05 $body $drain tie $gate
ptie -33.0 11.15 $row_tie
ntie 12.3 21.7 $row_tie
rect nwell 11.6 -1.0 22.5 2.6

# clock buffer
bridge clock_in_n clock_in_p D
bridge clock_in_n clock_in_p G
tap clock_out_n G 11.4
tap clock_out_p G 11.4
tap clock_in_n D 11.4
vstrap m3 11.4 $drain $gate
pin clk m2 12.9 $gate_high

# clock, from the buffer to both feet and up the right side to the precharge devices
bridge trim_foot foot G
tap foot G 6.0
tap clock_out_n D 6.0
vstrap m3 6.0 $drain $gate
hstrap m2 6.0 32.2 1.0
via via2 6.0 1.0
tap clock_out_p D 17.0
vstrap m3 17.0 $drain 1.0
via via2 17.0 1.0
via via2 32.2 1.0

# tail rows
# Each row holds half of the input tail, with one finger of dummy at each end. The bias diode is one
# more tail finger at the left of the lower row; its drain takes the source strap, which is free
# there. The drain strap runs just under the devices and the source strap by the tie, about 1.7 um
# apart, because foot coupled strongly to tail across straps at the closer spacing.
set row_tie 3.75
set drain 5.95
set source 4.25
set body 6.2
set gate 9.6
dummy tail_dummy_1 -22.19 $body left
device bias_diode  -20.41 $body $source tie $gate
device tail_a      -18.63 $body $drain $source $gate
dummy tail_dummy_2  19.23 $body right
device foot_keeper_a 21.6  $body $source tie $gate
ptie -33.0 28.5 $row_tie
bridge bias_diode tail_a G
bridge tail_a foot_keeper_a G
bridge tail_a foot_keeper_a S D

set row_tie 10.1
set drain 12.25
set source 10.6
set body 12.5
set gate 15.9
dummy tail_dummy_3 -20.41 $body left
device tail_b      -18.63 $body $drain $source $gate
dummy tail_dummy_4  19.23 $body right
device foot_keeper_b 21.6  $body $source tie $gate
ptie -33.0 29.4 $row_tie
bridge tail_b foot_keeper_b S D

# bias, on the left edge from both tail rows' gates and the diode up to its resistor
tap bias_diode D -33.5
tap bias_diode G -33.5
tap tail_b G -33.5
tap trim_foot_keeper G -33.5
vstrap m3 -33.5 2.75 45.3

# foot, from the foot's drain up to both tails' sources
tap foot D -2.0
tap foot D 2.0
tap tail_a S -2.0
tap tail_a S 2.0
tap tail_b S -2.0
tap tail_b S 2.0
vstrap m3 -2.0 -0.05 10.6
vstrap m3 2.0 -0.05 10.6

# trim foot, up the left side of the tail rows to the tiles' source strap
tap trim_foot D -21.97
vstrap m3 -21.97 -0.05 20.9
via via2 -21.97 20.9

# input pair and trim
# Two rows mirror each other about the centre line. The pair is a two-by-two common centroid of
# quarters, inp on the left of the lower row and on the right of the upper one. The trim's unit
# cells continue each half row outwards, so that a half row carries one drain net on one strap: dip
# on the lower left and upper right, din on the others. A tile's p and n units are stacked over
# its tail finger, which lies in a row of its own under the pair rows. As in the tail rows, the
# drain strap runs just under the devices and the source strap by the tie, which keeps the drain
# stubs short and dip away from tail.
set lower_base 21.6
set upper_base 26.7
set lower_tie [expr {$lower_base + 0.25}]
set lower_drain [expr {$lower_base + 2.75}]
set lower_source [expr {$lower_base + 0.75}]
set lower_body [expr {$lower_base + 3.0}]
set lower_gate [expr {$lower_base + 4.9}]
set upper_tie [expr {$upper_base + 0.25}]
set upper_drain [expr {$upper_base + 2.75}]
set upper_source [expr {$upper_base + 0.75}]
set upper_body [expr {$upper_base + 3.0}]
set upper_gate [expr {$upper_base + 4.9}]

set row_tie $lower_tie
dummy pair_dummy_1  -9.3   $lower_body left
device input_p_a    -7.04  $lower_body $lower_drain $lower_source $lower_gate
device input_p_b    -3.42  $lower_body $lower_drain $lower_source $lower_gate
device input_n_a     0.4   $lower_body $lower_drain $lower_source $lower_gate
device input_n_b     4.02  $lower_body $lower_drain $lower_source $lower_gate
dummy pair_dummy_2   7.64  $lower_body right
ptie -33.0 32.1 $lower_tie

set row_tie $upper_tie
dummy pair_dummy_3  -9.3   $upper_body left
device input_n_c    -7.04  $upper_body $upper_drain $upper_source $upper_gate
device input_n_d    -3.42  $upper_body $upper_drain $upper_source $upper_gate
device input_p_c     0.4   $upper_body $upper_drain $upper_source $upper_gate
device input_p_d     4.02  $upper_body $upper_drain $upper_source $upper_gate
dummy pair_dummy_4   7.64  $upper_body right
ptie -33.0 32.1 $upper_tie

# trim cells
# The left side holds segment 0 and half of each other segment, the right side the other halves,
# each side's largest segment next to the pair. The first cell's second finger is segment 1's, and
# its gates take straps half a micron nearer the devices, so that they pass segment 0's. Each tile
# riser couples about 1.3 fF to the next cell's, which falls with it, but the end tiles lack that
# neighbour, and segment 0's tile at the outer end is the weakest (Design failures, section End
# tiles of the trim rows).
set tile_count 0
tile_cell -30.78 2 {26.5 26.0} {31.6 31.1}
foreach x {-28.12 -25.46 -22.80 -20.14 -17.48 -14.82 -12.16 9.9 12.56 15.22 17.88 20.54 23.20 25.86} {
    tile_cell $x 2 {26.5 26.5} {31.6 31.6}
}
tile_cell 28.52 1 {26.5} {31.6}
hstrap m2 -33.5 29.11 15.9
# The tiles' source strap crosses under the pair to the right side. Joined by a Metal4 track over
# the foot row, trim foot lay beside segment 4's n gate track and kicked those gates alone by 5 fF.
hstrap m2 -29.65 29.55 20.9

# half-row drain straps and the pair's gates and tail
hstrap m2 -29.65 [lindex [strap_of input_p_b D] 1] $lower_drain
hstrap m2 [lindex [strap_of input_n_a D] 0] 29.65 $lower_drain
hstrap m2 -29.65 [lindex [strap_of input_n_d D] 1] $upper_drain
hstrap m2 [lindex [strap_of input_p_c D] 0] 29.65 $upper_drain
bridge input_p_a input_n_b S
bridge input_n_c input_p_d S
bridge input_p_a input_p_b G
bridge input_n_a input_n_b G
bridge input_n_c input_n_d G
bridge input_p_c input_p_d G

# dip and din
# Each net rises from its lower half row straight to the second stage and brings its upper half
# row across on a short Metal4 bar. The bars cross the other net's riser at right angles.
tap input_p_b D -0.7
tap input_n_a D 0.7
tap input_n_d D -2.2
tap input_p_c D 2.2
vstrap m3 2.2 $upper_drain 31.4
track 31.4 -0.7 2.2
vstrap m3 -2.2 $upper_drain 32.9
track 32.9 -2.2 0.7

# inputs, crossing over to the upper row in the same way
tap input_p_a G -1.7
tap input_p_c G 1.2
vstrap m3 -1.7 $lower_gate 31.9
vstrap m3 1.2 [expr {$upper_gate - 0.4}] 31.9
track 31.9 -1.7 1.2
tap input_n_b G 1.7
tap input_n_d G -1.2
vstrap m3 1.7 $lower_gate 32.4
vstrap m3 -1.2 [expr {$upper_gate - 0.4}] 32.4
track 32.4 -1.2 1.7
pin inp m3 -1.7 28.5
pin inn m3 1.7 28.5

# main tail up to both rows of the pair
tap tail_a D -7.0
tap tail_a D 7.0
tap tail_b D -7.0
tap tail_b D 7.0
tap input_p_a S -7.0
tap input_n_c S -7.0
tap input_n_b S 7.0
tap input_p_d S 7.0
vstrap m3 -7.0 5.95 $upper_source
vstrap m3 7.0 5.95 $upper_source

# second stage and set-reset latch
# The release and drive devices sit next to the centre line, where dip and din arrive. The latch
# outputs rise beside them and cross over on Metal4, once for the lower gates and once at the top.
set row_tie 33.89
set drain 34.74
set body 35.04
set gate 38.04
device latch_np  -3.9  $body $drain tie $gate
device release_p -1.98 $body $drain tie $gate
device release_n  0.4  $body $drain tie $gate
device latch_nn   2.58 $body $drain tie $gate
device set_np    10.3  $body $drain tie $gate
device set_nq    12.84 $body $drain tie $gate
device reset_nn  15.3  $body $drain tie $gate
device reset_nq  17.9  $body $drain tie $gate
device dec_n     20.4  $body $drain tie $gate
ptie -33.0 21.4 $row_tie
bridge latch_np release_p D
bridge release_n latch_nn D
bridge set_np set_nq D
bridge reset_nn reset_nq D
bridge reset_nq dec_n G

set row_tie 39.35
set lower 39.85
set upper 40.75
set body 41.0
set gate 44.13
set gate_high 44.63
device latch_pp    -9.46 $body $upper $lower $gate
device drive_p     -5.9  $body $lower tie $gate
device precharge_p -2.34 $body $upper tie $gate_high
device precharge_n  0.4  $body $upper tie $gate_high
device drive_n      2.94 $body $lower tie $gate
device latch_pn     6.5  $body $upper $lower $gate
device set_pp      10.1  $body $lower tie $gate
device set_pq      12.64 $body $upper $lower $gate
device reset_pn    15.18 $body $lower tie $gate
device reset_pq    17.72 $body $upper $lower $gate
device dec_p       20.26 $body $lower tie $gate
ntie -9.3 22.6 $row_tie
rect nwell -9.8 38.8 23.1 44.0
bridge latch_pp drive_p S D
bridge drive_n latch_pn D S
bridge set_pp set_pq D S
bridge reset_pn reset_pq D S
bridge reset_pq dec_p G
bridge precharge_p precharge_n G

# dip and din, straight up from the pair to the release gates, the precharge drains and the drive gates
tap release_p G -0.7
tap precharge_p D -0.7
tap drive_p G -0.7
vstrap m3 -0.7 $lower_drain 44.13
tap release_n G 0.7
tap precharge_n D 0.7
tap drive_n G 0.7
vstrap m3 0.7 $lower_drain 44.13

# latch outputs
tap latch_np D -2.9
tap latch_pp D -2.9
vstrap m3 -2.9 34.74 45.0
tap release_n D 2.9
tap latch_pn D 2.9
vstrap m3 2.9 34.74 46.4
via via3 -2.9 38.54
hstrap m4 -2.9 3.5 38.54
via via3 3.5 38.54
tap latch_nn G 3.5
vstrap m3 3.5 38.04 38.54
via via3 2.9 39.64
hstrap m4 -3.5 2.9 39.64
via via3 -3.5 39.64
tap latch_np G -3.5
vstrap m3 -3.5 38.04 39.64
# The set gates lie nearer the centre than the reset gates, so outp's strap runs on to the left
# until both outputs carry the same wiring. At 1.5 fF apart they offset the extracted comparator
# by more than a millivolt at ss_1v08_0c.
via via3 -2.9 45.0
hstrap m4 -16.4 11.0 45.0
via via3 8.0 45.0
tap latch_pn G 8.0
vstrap m3 8.0 44.13 45.0
via via3 11.0 45.0
tap set_pp G 11.0
tap set_np G 11.0
vstrap m3 11.0 38.04 45.0
via via3 2.9 46.4
hstrap m4 -8.0 16.0 46.4
via via3 -8.0 46.4
tap latch_pp G -8.0
vstrap m3 -8.0 44.13 46.4
via via3 16.0 46.4
tap reset_pn G 16.0
tap reset_nn G 16.0
vstrap m3 16.0 38.04 46.4

# set-reset latch
tap set_nq D 13.6
tap set_pq D 13.6
vstrap m3 13.6 34.74 40.75
track 36.0 13.6 18.5
tap reset_nq G 18.5
tap reset_pq G 18.5
vstrap m3 18.5 36.0 44.13
tap reset_nq D 17.5
tap reset_pq D 17.5
vstrap m3 17.5 34.74 41.25
track 41.25 13.0 17.5
tap set_nq G 13.0
tap set_pq G 13.0
vstrap m3 13.0 38.04 44.13
tap dec_n D 21.0
tap dec_p D 21.0
vstrap m3 21.0 34.74 39.85
pin dec m3 21.0 37.0

# clock, over the top on Metal5 to the precharge gates
# On Metal4 the clock ran beside one latch output only, and its kick on that output alone was
# enough to offset the extracted comparator by more than a millivolt.
via via2 0.0 $gate_high
vstrap m3 0.0 $gate_high 48.5
via via3 0.0 48.5
rect m4 -0.3 48.2 0.3 48.8
via via4 0.0 48.5
hstrap m5 0.0 32.2 48.5
via via4 32.2 48.5
rect m4 31.9 48.2 32.5 48.8
via via3 32.2 48.5
vstrap m3 32.2 1.0 48.5

# supplies of the core
# vss runs up the left edge from every substrate tie row to a Metal4 rail under the block, and
# vdd from the two well ties to a rail over it.
tie_to -32.8 -0.55
tie_to -32.8 3.75
tie_to -32.8 10.1
tie_to -32.8 $lower_tie
tie_to -32.8 $upper_tie
tie_to -32.8 33.89
vstrap m3 -32.8 -1.5 46.0
via via3 -32.8 -1.5
hstrap m4 -32.8 32.9 -1.5
tie_to 22.5 39.35
vstrap m3 22.5 39.35 46.5
via via3 22.5 46.5
hstrap m4 22.5 33.4 46.5
via via1 21.2 -0.55
vstrap m2 21.2 -0.55 -1.15
hstrap m2 21.2 33.4 -1.15
via via2 33.4 -1.15

# switch column
# Five pairs of rows right of the core: segment 4; segments 3 and 2; segments 1 and 0 with the bit
# and sign inverters; and the two halves of the sign swap. The gate lines leave downwards to their
# Metal4 tracks over the foot row, which carry them to both trim halves.
set group4 [switch_group 4 34.0 0.0 9.68 3.25 3.75]
inverter bit4 72.72 0.0
switch_ties 32.7 74.2 0.0

set group3 [switch_group 3 34.0 9.9 5.6 2.25 2.75]
set group2 [switch_group 2 56.4 9.9 3.56 1.25 1.75]
inverter bit3 70.64 9.9
inverter bit2 72.67 9.9
switch_ties 32.7 74.2 9.9

# Segments 1 and 0 sit left in their rows, under segment 3. Their gate lines keep their old
# risers through the rows below, clear of segment 2's risers, and jog across on Metal4 under
# their own row.
set group1 [switch_group 1 41.8 19.8 2.54 19.7 20.6 50.5 49.95]
set group0 [switch_group 0 51.96 19.8 2.03 20.15 21.05]
inverter bit0 60.08 19.8
inverter bit1 62.11 19.8
inverter sign 64.14 19.8
switch_ties 32.7 65.6 19.8
vstrap m3 58.64 0.25 19.7
track 19.7 [dict get $group1 gate_p] 58.64
vstrap m3 65.1 0.75 20.6
track 20.6 [dict get $group1 gate_n] 65.1
vstrap m3 68.29 -0.75 20.15
track 20.15 [dict get $group0 gate_p] 68.29
vstrap m3 72.35 -0.25 21.05
track 21.05 [dict get $group0 gate_n] 72.35

# The sign swap is four transmission gates that put level_low and level_high on shift_p and
# shift_n in the order TRIM5 picks, each drawn as two halves in two pairs of rows. Both halves
# share one riser a net.
proc swap_half {half y} {
    set body [expr {$y + 1.9}]
    lassign [list [expr {$y + 0.75}] [expr {$y + 1.25}] [expr {$y + 3.9}] [expr {$y + 4.4}]] na nb ng1 ng2
    set ::row_tie [expr {$y + 0.25}]
    device swap_p_low_n_$half  34.31 $body $na $nb $ng1
    device swap_p_high_n_$half 43.99 $body $na $nb $ng2
    device swap_n_high_n_$half 53.67 $body $na $nb $ng1
    device swap_n_low_n_$half  63.35 $body $na $nb $ng2
    set body [expr {$y + 6.8}]
    lassign [list [expr {$y + 5.65}] [expr {$y + 6.15}] [expr {$y + 8.93}] [expr {$y + 9.43}]] pa pb pg1 pg2
    set ::row_tie [expr {$y + 5.15}]
    device swap_p_low_p_$half  34.0  $body $pa $pb $pg1
    device swap_p_high_p_$half 43.68 $body $pa $pb $pg2
    device swap_n_high_p_$half 53.36 $body $pa $pb $pg1
    device swap_n_low_p_$half  63.04 $body $pa $pb $pg2
    bridge swap_p_low_n_$half swap_p_high_n_$half D
    bridge swap_n_high_n_$half swap_n_low_n_$half D
    bridge swap_p_high_n_$half swap_n_high_n_$half S
    bridge swap_p_low_n_$half swap_n_high_n_$half G
    bridge swap_p_high_n_$half swap_n_low_n_$half G
    bridge swap_p_low_p_$half swap_p_high_p_$half D
    bridge swap_n_high_p_$half swap_n_low_p_$half D
    bridge swap_p_high_p_$half swap_n_high_p_$half S
    bridge swap_p_low_p_$half swap_n_high_p_$half G
    bridge swap_p_high_p_$half swap_n_low_p_$half G
    tap swap_p_low_n_$half D 43.38
    tap swap_p_low_p_$half D 43.38
    tap swap_n_low_n_$half D 62.74
    tap swap_n_low_p_$half D 62.74
    tap swap_p_high_n_$half S 53.06
    tap swap_p_high_p_$half S 53.06
    tap swap_p_low_n_$half S 34.7
    tap swap_p_low_p_$half S 34.7
    tap swap_n_low_n_$half S 63.74
    tap swap_n_low_p_$half S 63.74
    tap swap_p_low_n_$half G 46.18
    tap swap_p_high_p_$half G 46.18
    tap swap_p_high_n_$half G 56.86
    tap swap_p_low_p_$half G 56.86
    switch_ties 32.7 72.6 $y
}
swap_half a 29.7
swap_half b 39.6
vstrap m3 43.38 30.45 45.25
vstrap m3 62.74 30.45 45.25
vstrap m3 53.06 30.95 45.75
vstrap m3 34.7 30.95 45.75
vstrap m3 63.74 30.95 45.75
vstrap m3 46.18 33.6 49.13
vstrap m3 56.86 34.1 48.63

# switch column wiring
track 4.25 [dict get $group4 shift_p] 75.0
track 4.75 [dict get $group4 shift_n] 75.5
track 5.25 [dict get $group4 bit_bar] 73.22
track 5.75 [dict get $group4 middle_left] [dict get $group4 middle_right]
track 6.25 [dict get $group4 trim] 73.72
track 12.4 [dict get $group3 shift_p] [dict get $group2 shift_p] 75.0
track 12.9 [dict get $group3 shift_n] [dict get $group2 shift_n] 75.5
track 13.4 [dict get $group3 middle_left] [dict get $group3 middle_right] [dict get $group2 middle_left] [dict get $group2 middle_right]
track 14.4 [dict get $group3 bit_bar] 71.14
track 14.9 [dict get $group2 bit_bar] 73.17
track 15.9 [dict get $group3 trim] 71.64
track 16.4 [dict get $group2 trim] 73.67
track 21.5 34.7 [dict get $group1 middle_left] [dict get $group1 middle_right] [dict get $group0 middle_left] [dict get $group0 middle_right] 80.74
track 22.0 [dict get $group1 shift_p] [dict get $group0 shift_p] 75.0
track 22.5 [dict get $group1 shift_n] [dict get $group0 shift_n] 75.5
track 24.3 [dict get $group1 bit_bar] 62.61
track 24.8 [dict get $group0 bit_bar] 60.58
track 26.3 [dict get $group1 trim] 63.11
track 26.8 [dict get $group0 trim] 61.08
track 34.0 43.38 75.0
track 34.5 62.74 75.5
track 35.0 34.7 63.74 82.04
track 36.0 46.18 65.14
track 36.5 56.86 64.64
track 40.0 53.06 79.44
vstrap m3 75.0 4.25 34.0
vstrap m3 75.5 4.75 34.5
vstrap m3 65.14 28.73 36.0
vstrap m3 64.64 25.45 36.5
vstrap m3 34.7 1.25 21.5
pin trim4 m3 73.72 7.0
pin trim3 m3 71.64 17.0
pin trim2 m3 73.67 17.0
pin trim1 m3 63.11 27.0
pin trim0 m3 61.08 27.0
pin trim5 m3 65.14 33.0

# trim gate lines
# Each segment's gates join on Metal2 along its cells in each pair row and drop on Metal3, between
# the tile risers, to one Metal4 track over the foot row, which joins the two sides and runs on to
# the switch column. The p units lie in the lower row on the left and in the upper row on the right.
# A riser in a cell's middle lies as near one of the cell's tile risers as its partner lies to the
# other, so the p and n gates of a segment pick up the same kick from the tiles. Segment 0's risers
# therefore take the middle of the first cell, and segment 1 rises beside the end tile on each
# side, its n gates on the left and its p gates on the right, so that its two kicks match. From a
# riser beside its own end tile, segment 0's p gates took 1.3 fF of that tile against 0.1 fF on
# its n gates.
segment_gates 26.5 -16.65 3.25 -19.5 -18.52 -16.84 -15.86 -14.18 -13.2 -11.52 -10.54
segment_gates 31.6 13.39 3.25 10.54 11.52 13.2 14.18 15.86 16.84 18.52 19.5
track 3.25 -16.65 13.39 43.38
segment_gates 31.6 -16.05 3.75 -19.5 -18.52 -16.84 -15.86 -14.18 -13.2 -11.52 -10.54
segment_gates 26.5 13.99 3.75 10.54 11.52 13.2 14.18 15.86 16.84 18.52 19.5
track 3.75 -16.05 13.99 62.74
segment_gates 26.5 -24.63 2.25 -24.82 -23.84 -22.16 -21.18
segment_gates 31.6 21.37 2.25 21.18 22.16 23.84 24.82
track 2.25 -24.63 21.37 39.3
segment_gates 31.6 -24.03 2.75 -24.82 -23.84 -22.16 -21.18
segment_gates 26.5 21.97 2.75 21.18 22.16 23.84 24.82
track 2.75 -24.03 21.97 50.5
segment_gates 26.5 -27.29 1.25 -27.48 -26.5
segment_gates 31.6 26.69 1.25 26.5 27.48
track 1.25 -27.29 26.69 59.66
segment_gates 31.6 -26.69 1.75 -27.48 -26.5
segment_gates 26.5 27.29 1.75 26.5 27.48
track 1.75 -26.69 27.29 66.78
segment_gates 26.0 -31.55 0.25 -29.16
segment_gates 31.6 29.14 0.25 29.16 29.9
track 0.25 -31.55 29.14 58.64
segment_gates 31.1 -31.1 0.75 -29.16
segment_gates 26.5 29.6 0.75 29.16 29.9
track 0.75 -31.1 29.6 65.1
segment_gates 26.5 -29.95 -0.75 -30.45 -30.14
track -0.75 -29.95 68.29
segment_gates 31.6 -29.35 -0.25 -30.14
track -0.25 -29.35 72.35

# level divider
# A column of long bars right of the switch column, from vref at the top of its first bar down to
# vss; each tap rises or falls on Metal3 to its Metal4 track into the switch column.
# The divider's bars sit at the poly spacing of 0.18 um; layout/extblock.py merges their EXTBlock
# across the gaps.
set divider_spacing 0.18
set level_top [resistor level_top 76.5 2.0 $divider_spacing]
set level_upper [resistor level_upper 79.84 2.0]
set level_lower [resistor level_lower 81.14 2.0]
set level_bottom [resistor level_bottom 82.44 2.0 $divider_spacing]
lassign [lindex $level_top 1] x y
hstrap m2 $x 79.44 $y
via via2 79.44 $y
lassign [lindex $level_upper 0] x y
hstrap m2 79.44 $x $y
via via2 79.44 $y
# level_high's riser reaches down past its Metal4 track at 40.0 whatever the bar length
vstrap m3 79.44 [expr {min($y, 39.6)}] 43.9
lassign [lindex $level_upper 1] x y
hstrap m2 $x 80.74 $y
via via2 80.74 $y
lassign [lindex $level_lower 0] x y
hstrap m2 80.74 $x $y
via via2 80.74 $y
vstrap m3 80.74 [lindex $level_upper 1 1] $y
lassign [lindex $level_lower 1] x y
hstrap m2 $x 82.04 $y
via via2 82.04 $y
lassign [lindex $level_bottom 0] x y
hstrap m2 82.04 $x $y
via via2 82.04 $y
vstrap m3 82.04 [lindex $level_lower 1 1] $y
lassign [lindex $level_bottom 1] x y
hstrap m2 $x [expr {$x + 0.6}] $y
via via2 $x $y
vstrap m3 $x -1.5 $y
via via3 $x -1.5
set vss_end $x
vstrap m3 32.9 -1.5 39.85
lassign [lindex $level_top 0] vref_x vref_y
hstrap m2 [expr {$vref_x - 0.6}] $vref_x $vref_y
via via2 $vref_x $vref_y
vstrap m3 $vref_x $vref_y 50.0
pin vref m3 $vref_x 48.0

# bias resistor, in the free corner left of the second stage
set bias_resistor [resistor bias_resistor -31.7 34.7]
lassign [lindex $bias_resistor 0] x y
hstrap m2 -33.5 $x $y
via via2 -33.5 $y
lassign [lindex $bias_resistor 1] x y
hstrap m2 $x [expr {$x + 0.6}] $y
via via2 $x $y
vstrap m3 $x $y 50.0
track 50.0 $x $vref_x

# vss and vdd rails
via via3 32.9 -1.5
hstrap m4 32.9 $vss_end -1.5
vstrap m3 33.4 -1.15 46.5
via via3 33.4 46.5
pin vss m4 0.0 -1.5
pin vdd m4 25.0 46.5

# capacitors
# The level capacitors lie over the switch column and the divider, the bias capacitor over the
# bias resistor. Each top plate reaches down on TopMetal1 to a landing outside every bottom plate,
# and each bottom plate drops to a vss strap on Metal4.
proc landing {x y} {
    via via3 $x $y
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.8}] [expr {$y + 0.1}]
    via via4 [expr {$x + 0.5}] $y
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.9}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

capacitor decouple_low 55.8 -1.75
capacitor decouple_middle 55.8 20.2
capacitor decouple_high 34.0 27.9
capacitor bias_decouple -32.0 30.65

landing 82.04 8.9
rect m6 70.0 8.0 83.0 9.8
landing 80.74 28.9
rect m6 70.0 28.0 81.7 29.8
landing 79.44 43.9
rect m6 50.0 43.0 80.4 44.8

# The bias landing lies under the corner of its capacitor, inside the vss rail, so that it adds no
# width. The capacitor stays clear of the pair's drain straps and covers the end of outp's upper
# strap, which the latch outputs' balance counts on.
via via3 -33.5 29.3
rect m4 -33.65 29.2 -31.6 29.4
via via4 -31.9 29.3
rect m5 -32.5 28.7 -30.9 29.9
rect via5 -32.01 28.99 -31.39 29.61
rect m6 -32.6 28.4 -30.0 32.6

via via4 60.0 -1.5
via via4 70.0 -1.5
via via3 32.9 31.5
hstrap m4 32.9 76.0 31.5
via via4 38.0 31.5
via via4 50.0 31.5
via via4 60.0 31.5
via via4 70.0 31.5
via via3 -32.8 44.0
hstrap m4 -32.8 -20.0 44.0
via via4 -30.0 44.0
via via4 -22.0 44.0

select top cell
writeall force
gds write comparator.gds
quit -noprompt
