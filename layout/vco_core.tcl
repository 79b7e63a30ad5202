# KAHTI oscillator core and band bank

units microns
snap internal
drc off
crashbackups stop

# Coordinates are in um. The tank's axis is x = 0, with outp at negative x and
# outn mirrored, and the tank nodes leave both cells at their top edge towards the
# coil and the divider and buffer taps. Every transistor but the bit inverters keeps
# the generator's guard ring, and all p-taps are vss, the only ground on the substrate.

# paint one box of each layer
proc rect {layers x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $layers {paint $layer}
}

# mirror a box about the axis and paint both
proc pair {layers x1 y1 x2 y2} {
    rect $layers $x1 $y1 $x2 $y2
    rect $layers [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# draw a tap ring of one type around a box
# The box is the ring's outer edge. An n ring brings its own well.
proc ring {type x1 y1 x2 y2} {
    set diff [expr {$type == "p" ? "psd" : "nsd"}]
    set cont [expr {$type == "p" ? "psc" : "nsc"}]
    set bands [list $x1 $y1 $x2 [expr {$y1 + 0.3}] $x1 [expr {$y2 - 0.3}] $x2 $y2 \
                   $x1 $y1 [expr {$x1 + 0.3}] $y2 [expr {$x2 - 0.3}] $y1 $x2 $y2]
    foreach {a b c d} $bands along {x x y y} {
        set ex [expr {$along == "x" ? 0.02 : 0.07}]
        set ey [expr {$along == "y" ? 0.02 : 0.07}]
        rect $diff $a $b $c $d
        rect m1 [expr {$a + $ex}] [expr {$b + $ey}] [expr {$c - $ex}] [expr {$d - $ey}]
        rect $cont [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
    if {$type == "n"} {
        rect nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    }
}

# label a port on metal, in schematic order
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# place a kit device with its origin at x y
proc device {name generator x y orient args} {
    set parameters [dict merge [sg13g2::${generator}_defaults] $args]
    catch {set parameters [sg13g2::${generator}_check $parameters]}
    box values 0 0 0 0
    set cell [magic::gencell_makecell sg13g2::$generator {*}$parameters]
    box position ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    return $cell
}

# mark the implants over an rppd
# Magic writes rppd without EXTBlock (111/0), so each resistor cell carries it as a
# mask hint over its poly, grown by 0.18 um as the kit's PCell draws it. The same box
# is given as a pSD hint, because Magic drops the resistor's pSD from the second GDS
# it writes in one session.
proc extblock {cell box parent} {
    load $cell
    units microns
    property MASKHINTS_EXTBLOCK $box
    property MASKHINTS_PSD $box
    load $parent
}

# strap a row of fingers with metal 3
# Even source/drain strips take the upper bar and odd strips the lower one. Each bar
# covers its strips and reaches out to the x given, where a line takes it outside.
proc straps {xc yc nf pitch even_to odd_to {height 0.73}} {
    set left [expr {$xc - $nf / 2.0 * $pitch}]
    foreach parity {0 1} to [list $even_to $odd_to] {
        set low 1e9
        set high -1e9
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set x [expr {$left + $i * $pitch}]
            set low [expr {min($low, $x - 0.1, $to)}]
            set high [expr {max($high, $x + 0.1, $to)}]
            if {$parity == 0} {
                rect via2 [expr {$x - 0.1}] [expr {$yc + 0.3}] [expr {$x + 0.1}] [expr {$yc + 0.5}]
            } else {
                rect via2 [expr {$x - 0.1}] [expr {$yc - 0.5}] [expr {$x + 0.1}] [expr {$yc - 0.3}]
            }
        }
        if {$parity == 0} {
            rect m3 $low [expr {$yc + 0.12}] $high [expr {$yc + 0.12 + $height}]
        } else {
            rect m3 $low [expr {$yc - 0.12 - $height}] $high [expr {$yc - 0.12}]
        }
    }
}

# strap one parity of a row's strips with metal 3
# Strips of the given parity (0 even, 1 odd) get via2 over their metal 2 between y1
# and y2, relative to the row, and one bar joins them and reaches out to the x given.
# Metal 1 is widened under the vias, because the generator leaves only 5 nm around a
# via1 that lies beyond the contacts of a strip with partial contact coverage.
proc bars {xc yc nf pitch parity y1 y2 to} {
    set left [expr {$xc - $nf / 2.0 * $pitch}]
    set low $to
    set high $to
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [expr {$left + $i * $pitch}]
        rect m1 [expr {$x - 0.13}] [expr {$yc + $y1}] [expr {$x + 0.13}] [expr {$yc + $y2}]
        rect via2 [expr {$x - 0.1}] [expr {$yc + $y1 + 0.06}] [expr {$x + 0.1}] [expr {$yc + $y2 - 0.06}]
        set low [expr {min($low, $x - 0.1)}]
        set high [expr {max($high, $x + 0.1)}]
    }
    rect m3 $low [expr {$yc + $y1}] $high [expr {$yc + $y2}]
}

# stack vias over one box, from metal n to metal m
# Each metal gets a margin beyond the cuts for the endcap rules (none where the
# stack lands on a strap), and top metal 1 0.35 um for its TopVia1 enclosure.
proc stack {x1 y1 x2 y2 from to {margin 0.06}} {
    set cuts {via1 via2 via3 via4 via5 via6}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level == 6 ? 0.35 : ($level == 7 ? 0.0 : $margin)}]
        rect m$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
}

# draw cap_bank
puts "layout: drawing cap_bank"
cellname create cap_bank
load cap_bank

# set the bit geometry, bit 0 at the top
# Each bit's units sit beside its switch rows, so a bottom plate reaches its
# switch drain through one tab and one metal 4 line under the column.
set unit_pitch 8.5
set finger 0.51
set row_pitch 4.04
set switch_w 2.86
set bank_cap_x 16.9
array set units_of {0 1 1 2 2 4}
array set unit_first {0 6 1 4 2 0}
array set rows_of {0 2 1 4 2 8}
array set gate_x {0 8.39 1 7.87 2 7.35}
array set drain_x {0 10.65 1 9.9 2 9.15}

# place the switches, 25 fingers a row
# The 26 strips of a row alternate s_p and s_n, so the row is its own mirror image.
foreach bit {0 1 2} {
    set first $unit_first($bit)
    set span_low [expr {-1.82 + $first * $unit_pitch}]
    set span_high [expr {$span_low + $units_of($bit) * $unit_pitch - 0.6}]
    set centre [expr {($span_low + $span_high) / 2.0}]
    set rows $rows_of($bit)
    set outer [expr {$gate_x($bit) + 0.15}]
    set line $drain_x($bit)
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$centre + ($row - ($rows - 1) / 2.0) * $row_pitch}]
        device xsw${bit}_$row sg13_lv_nmos 0 $y 0 w $switch_w l 0.13 nf 25 guard 1 conn_gates 1
        straps 0 $y 25 $finger [expr {-$line - 0.25}] [expr {$line + 0.25}]
        rect via3 [expr {-$line - 0.25}] [expr {$y + 0.12}] [expr {-$line + 0.25}] [expr {$y + 0.85}]
        rect via3 [expr {$line - 0.25}] [expr {$y - 0.85}] [expr {$line + 0.25}] [expr {$y - 0.12}]
        set bar [expr {$y + $switch_w / 2.0 + 0.12}]
        rect m2 -$outer $bar $outer [expr {$bar + 0.2}]
        if {$row == $rows - 1} {set gate_top($bit) [expr {$bar + 0.2}]}
        if {$row == 0} {set ring_low($bit) [expr {$y - $switch_w / 2.0 - 0.67}]}
        if {$row == $rows - 1} {set ring_high($bit) [expr {$y + $switch_w / 2.0 + 0.67}]}
    }

    # place the units and join each side's bottom plates
    for {set unit 0} {$unit < $units_of($bit)} {incr unit} {
        set y [expr {2.13 + ($first + $unit) * $unit_pitch}]
        set suffix [string index "abcd" $unit]
        if {$units_of($bit) == 1} {set suffix ""}
        device xcu${bit}p$suffix cap_cmim -$bank_cap_x $y 0 w 10.6 l 6.7
        device xcu${bit}n$suffix cap_cmim $bank_cap_x $y 0 w 10.6 l 6.7
    }
    pair m5 [expr {-$bank_cap_x - 5.9}] $span_low [expr {-$bank_cap_x + 5.9}] $span_high
    set tab [expr {$span_low + ($units_of($bit) == 1 ? 2.0 : 6.0)}]
    pair m5 [expr {-$bank_cap_x + 5.85}] $tab [expr {-$line + 0.25}] [expr {$tab + 3.0}]
    pair via4 [expr {-$line - 0.25}] [expr {$tab + 0.3}] [expr {-$line + 0.25}] [expr {$tab + 2.7}]
    set plate_low($bit) $span_low
}

# place the bias resistors below the column
# Rows alternate p and n, and each s line drops straight into its own row from the
# switch column. The resistors have no ring, to keep pSD clear of their EXTBlock.
set resistor_top -3.5
set resistor_pitch 1.4
set half_body 20.24
foreach bit {0 1 2} {
    foreach side {p n} {
        set index [expr {2 * $bit + ($side == "n")}]
        set y [expr {$resistor_top - 0.45 - $index * $resistor_pitch}]
        set cell [device xrb$bit$side rppd 0 $y 90 w 0.5 l 40 bar 0 guard 0]
        set resistor_y($bit$side) $y
    }
}
extblock $cell {-0.43 -20.61 0.43 20.61} cap_bank

# drop the switch drains and sources to the resistor rows
# The bit whose rows are lowest takes the innermost line, so no line crosses another
# bit's bars.
foreach bit {0 1 2} {
    set line $drain_x($bit)
    set high [expr {$gate_top($bit) - 0.5}]
    foreach side {p n} sign {-1 1} {
        set y $resistor_y($bit$side)
        set x [expr {$sign * $line}]
        rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] $high
        rect via3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        set end [expr {$sign * $half_body}]
        rect m3 [expr {min($x, $end) - 0.25}] [expr {$y - 0.2}] [expr {max($x, $end) + 0.25}] [expr {$y + 0.2}]
        rect m2 [expr {$end - 0.2}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$end - 0.1}] [expr {$y - 0.1}] [expr {$end + 0.1}] [expr {$y + 0.1}]
    }
}

# bring the inverted bits from the far resistor ends
array set bias_x {0 21.2 1 21.95 2 22.7}
array set bias_y {0 -14.2 1 -14.8 2 -15.4}
foreach bit {0 1 2} {
    foreach side {p n} sign {1 -1} {
        set y $resistor_y($bit$side)
        set end [expr {$sign * $half_body}]
        set x [expr {$sign * $bias_x($bit)}]
        rect m2 [expr {$end - 0.2}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$end - 0.1}] [expr {$y - 0.1}] [expr {$end + 0.1}] [expr {$y + 0.1}]
        rect m3 [expr {min($x, $end) - 0.25}] [expr {$y - 0.2}] [expr {max($x, $end) + 0.25}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        rect m4 [expr {$x - 0.25}] [expr {$bias_y($bit) - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
    rect m4 [expr {-$bias_x($bit) - 0.25}] [expr {$bias_y($bit) - 0.15}] [expr {$bias_x($bit) + 0.25}] [expr {$bias_y($bit) + 0.15}]
}

# place the bit inverters
# The devices have no ring of their own: a tap row above the PMOS and one below the
# NMOS leave metal 1 free for the gate between them, where the bits arrive on metal 2.
set pmos_y -18.4
set nmos_y -21.4
array set band_y {0 -20.65 1 -20.2 2 -19.75}
foreach bit {0 1 2} {
    set x [expr {($bit - 1) * 4.0}]
    device xinvp$bit sg13_lv_pmos $x $pmos_y 0 w 2 l 0.13 nf 1 guard 0 topc 0 viagate 0
    device xinvn$bit sg13_lv_nmos $x $nmos_y 0 w 1 l 0.13 nf 1 guard 0 botc 0 viagate 0
    rect m1 [expr {$x - 0.13}] [expr {$nmos_y + 0.545}] [expr {$x + 0.13}] [expr {$pmos_y - 1.045}]
    rect via1 [expr {$x - 0.1}] [expr {$band_y($bit) - 0.1}] [expr {$x + 0.1}] [expr {$band_y($bit) + 0.1}]
    rect m2 [expr {-$gate_x($bit) - 0.15}] [expr {$band_y($bit) - 0.1}] [expr {$x + 0.15}] [expr {$band_y($bit) + 0.1}]
    set drain [expr {$x - 0.255}]
    rect via2 [expr {$drain - 0.1}] [expr {$nmos_y - 0.1}] [expr {$drain + 0.1}] [expr {$nmos_y + 0.1}]
    rect via2 [expr {$drain - 0.1}] [expr {$pmos_y - 0.1}] [expr {$drain + 0.1}] [expr {$pmos_y + 0.1}]
    rect m3 [expr {$drain - 0.1}] [expr {$nmos_y - 0.15}] [expr {$drain + 0.1}] [expr {$bias_y($bit) + 0.15}]
    rect via3 [expr {$drain - 0.1}] [expr {$bias_y($bit) - 0.15}] [expr {$drain + 0.1}] [expr {$bias_y($bit) + 0.15}]
    set source [expr {$x + 0.255}]
    rect m1 [expr {$source - 0.15}] [expr {$pmos_y + 1.0}] [expr {$source + 0.15}] [expr {$pmos_y + 1.7}]
    rect m1 [expr {$source - 0.15}] [expr {$nmos_y - 1.4}] [expr {$source + 0.15}] [expr {$nmos_y - 0.5}]
}

# draw the well and substrate taps
rect nwell -5.2 [expr {$pmos_y - 1.215}] 5.2 [expr {$pmos_y + 2.4}]
rect nsd -4.9 [expr {$pmos_y + 1.6}] 4.9 [expr {$pmos_y + 1.9}]
rect nsc -4.8 [expr {$pmos_y + 1.67}] 4.8 [expr {$pmos_y + 1.83}]
rect m1 -4.9 [expr {$pmos_y + 1.6}] 4.9 [expr {$pmos_y + 1.9}]
rect psd -12.4 [expr {$nmos_y - 1.6}] 12.4 [expr {$nmos_y - 1.3}]
rect psc -12.3 [expr {$nmos_y - 1.53}] 12.3 [expr {$nmos_y - 1.37}]
rect m1 -12.4 [expr {$nmos_y - 1.6}] 12.4 [expr {$nmos_y - 1.3}]

# run the switch gates to the inverters and the bit pins
set bottom [expr {$nmos_y - 1.9}]
foreach bit {0 1 2} {
    set x $gate_x($bit)
    rect m2 [expr {-$x - 0.15}] $band_y($bit) [expr {-$x + 0.15}] $gate_top($bit)
    rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $gate_top($bit)
}

# join the switch rings to ground
set resistor_low [expr {$resistor_y(2n) - 0.45}]
rect m1 -0.4 [expr {$resistor_low - 0.8}] 0.4 [expr {$ring_low(2) + 0.16}]
rect m1 -0.4 [expr {$ring_high(2) - 0.16}] 0.4 [expr {$ring_low(1) + 0.16}]
rect m1 -0.4 [expr {$ring_high(1) - 0.16}] 0.4 [expr {$ring_low(0) + 0.16}]
rect m1 -12.2 [expr {$resistor_low - 0.8}] 12.2 [expr {$resistor_low - 0.4}]
pair m1 11.8 [expr {$nmos_y - 1.6}] 12.2 [expr {$resistor_low - 0.4}]

# lay the tank buses on the top plates
# Top metal 1, 3 um wide, joins every unit's top plate, so outp and outn need no via
# in the bank and carry the tank current on the thick metal.
set bank_top [expr {$plate_low(0) + $unit_pitch + 0.4}]
pin outp m6 [expr {-$bank_cap_x - 1.5}] -1.0 [expr {-$bank_cap_x + 1.5}] $bank_top
pin outn m6 [expr {$bank_cap_x - 1.5}] -1.0 [expr {$bank_cap_x + 1.5}] $bank_top
foreach bit {0 1 2} {
    pin b$bit m2 [expr {$gate_x($bit) - 0.15}] $bottom [expr {$gate_x($bit) + 0.15}] [expr {$bottom + 0.4}]
}
rect m2 -2.8 [expr {$pmos_y + 1.5}] -2.2 [expr {$pmos_y + 2.0}]
rect via1 -2.6 [expr {$pmos_y + 1.65}] -2.4 [expr {$pmos_y + 1.85}]
rect via2 -2.6 [expr {$pmos_y + 1.65}] -2.4 [expr {$pmos_y + 1.85}]
rect m3 -2.7 $bottom -2.3 [expr {$pmos_y + 1.9}]
pin vdd m3 -2.7 $bottom -2.3 [expr {$bottom + 0.4}]
pin vss m1 -12.4 [expr {$nmos_y - 1.6}] 12.4 [expr {$nmos_y - 1.3}]

# draw vco_core around the bank
puts "layout: drawing vco_core"
cellname create vco_core
load vco_core
box position 0 0
getcell cap_bank child 0 0 parent 0 0
identify xbank

# place the tail rows above the bank
# The tail sits between the bank and the pairs on the axis, so its drain reaches both
# NMOS sources through two short lines and its source drops down the axis to ground.
set bus_x $bank_cap_x
set tail_y 61.5
for {set row 0} {$row < 7} {incr row} {
    set y [expr {$tail_y + $row * 3.68}]
    device xmtail_$row sg13_lv_nmos 0 $y 0 w 2.5 l 0.5 nf 28 guard 1 conn_gates 1 viasrc 80 viadrn 80
    straps 0 $y 28 0.88 0 0
    stack -1.4 [expr {$y + 0.12}] 1.4 [expr {$y + 0.85}] 3 5 0
    pair via3 4.7 [expr {$y - 0.85}] 5.3 [expr {$y - 0.12}]
    stack 2.6 [expr {$y + 1.37}] 3.4 [expr {$y + 1.57}] 2 5 0
}
set tail_top [expr {$tail_y + 6 * 3.68}]

# place the cross-coupled pairs
# Fingers are 4 um long with one gate bar each, at the row's outer edge, so a side
# has 14 NMOS fingers in one row and 30 PMOS fingers in two. Contacts cover 60 % of
# each strip and vias 20 %, anchored at opposite ends, so drain and source metal
# overlap little and the drain bars lie on the far side from the gate bars. The two
# PMOS rows face each other with their drains. The rings are drawn here, 0.1 um
# further from the gate ends on the side without a gate bar, where the generator's
# own ring breaks the pSD rules around the gates.
set nmos_y [expr {$tail_top + 5.46}]
set pmos_y [expr {$nmos_y + 7.75}]
set pmos_top [expr {$pmos_y + 5.8}]
set gate_a [expr {$nmos_y + 3.5}]
set gate_b [expr {$nmos_y + 4.2}]
set pair_args {guard 0 conn_gates 1 diffcov 60}
foreach side {1 2} sign {-1 1} {
    set xc [expr {$sign * 7.2}]
    set strap [expr {$sign * $bus_x}]
    set gate_line [expr {$sign * 1.6}]

    # NMOS row, gate bar up
    set y $nmos_y
    device xmn${side} sg13_lv_nmos $xc $y 0 w 4.0 l 0.26 nf 14 topc 1 botc 0 viasrc +20 viadrn -20 {*}$pair_args
    ring p [expr {$xc - 5.14}] [expr {$y - 2.745}] [expr {$xc + 5.14}] [expr {$y + 2.645}]
    bars $xc $y 14 0.64 1 -1.86 -1.04 $strap
    bars $xc $y 14 0.64 0 0.85 1.67 $xc
    rect via3 [expr {$sign * 5.3}] [expr {$y + 0.85}] [expr {$sign * 4.7}] [expr {$y + 1.67}]
    rect m2 [expr {$sign * 3.3}] [expr {$y + 1.98}] $gate_line [expr {$y + 2.27}]
    rect via3 [expr {$strap - 0.75}] [expr {$y - 1.86}] [expr {$strap + 0.75}] [expr {$y - 1.04}]
    rect m4 [expr {$sign * 5.3}] [expr {$tail_y - 0.85}] [expr {$sign * 4.7}] [expr {$y + 1.67}]

    # lower PMOS row, gate bar down
    set y $pmos_y
    device xmp${side}_0 sg13_lv_pmos $xc $y 0 w 4.065 l 0.15 nf 16 topc 0 botc 1 viasrc -20 viadrn +20 {*}$pair_args
    ring n [expr {$xc - 4.9}] [expr {$y - 2.68}] [expr {$xc + 4.9}] [expr {$y + 2.78}]
    bars $xc $y 16 0.53 1 1.065 1.895 $strap
    bars $xc $y 16 0.53 0 -1.705 -0.875 [expr {-$sign * 1.0}]
    rect m2 [expr {$sign * 3.3}] [expr {$y - 2.305}] $gate_line [expr {$y - 2.015}]
    rect via3 [expr {$strap - 0.75}] [expr {$y + 1.065}] [expr {$strap + 0.75}] [expr {$y + 1.895}]

    # upper PMOS row, gate bar up
    set y $pmos_top
    device xmp${side}_1 sg13_lv_pmos $xc $y 0 w 4.065 l 0.15 nf 14 topc 1 botc 0 viasrc +20 viadrn -20 {*}$pair_args
    ring n [expr {$xc - 4.37}] [expr {$y - 2.78}] [expr {$xc + 4.37}] [expr {$y + 2.68}]
    bars $xc $y 14 0.53 1 -1.895 -1.065 $strap
    bars $xc $y 14 0.53 0 0.875 1.705 [expr {-$sign * 1.0}]
    rect m2 [expr {$sign * 3.9}] [expr {$y + 2.015}] $gate_line [expr {$y + 2.305}]
    rect via3 [expr {$strap - 0.75}] [expr {$y - 1.895}] [expr {$strap + 0.75}] [expr {$y - 1.065}]

    # tie the PMOS well rings to the source bars
    foreach y [list [expr {$pmos_y - 1.29}] [expr {$pmos_top + 1.29}]] half {4.75 4.22} {
        set ring [expr {$sign * (7.2 - $half)}]
        rect {m1 m2} [expr {$ring - 0.2}] [expr {$y - 0.26}] [expr {$ring + 0.2}] [expr {$y + 0.26}]
        stack [expr {$ring - 0.1}] [expr {$y - 0.1}] [expr {$ring + 0.1}] [expr {$y + 0.1}] 1 3
    }

    # run the gate line and the drain strap
    rect m2 [expr {$gate_line - 0.15}] [expr {$nmos_y + 1.98}] [expr {$gate_line + 0.15}] [expr {$pmos_top + 2.305}]
    set low [expr {$nmos_y - 1.86}]
    set high [expr {$pmos_top - 1.065}]
    rect {m4 via4} [expr {$strap - 0.75}] $low [expr {$strap + 0.75}] $high
    rect via5 [expr {$strap - 0.65}] [expr {$low + 0.15}] [expr {$strap + 0.65}] [expr {$high - 0.15}]
}

# cross the gate lines over the axis
rect m3 -1.75 [expr {$gate_a - 0.25}] -1.45 [expr {$gate_a + 0.25}]
stack -1.75 [expr {$gate_a - 0.15}] -1.45 [expr {$gate_a + 0.15}] 2 4
rect m4 -1.75 [expr {$gate_a - 0.15}] [expr {$bus_x + 0.75}] [expr {$gate_a + 0.15}]
rect m3 1.45 [expr {$gate_b - 0.25}] 1.75 [expr {$gate_b + 0.25}]
stack 1.45 [expr {$gate_b - 0.15}] 1.75 [expr {$gate_b + 0.15}] 2 4
rect m4 [expr {-$bus_x - 0.75}] [expr {$gate_b - 0.15}] 1.75 [expr {$gate_b + 0.15}]

# join the pair rings to the tail rows and the tail rows to the bank
pair m1 6.8 [expr {$tail_top + 1.76}] 7.6 [expr {$nmos_y - 2.5}]
rect m1 -0.4 [expr {$ring_high(0) - 0.16}] 0.4 [expr {$tail_y - 1.79}]

# lift the PMOS sources to the top metal 2 supply
foreach y [list [expr {$pmos_y - 1.705}] [expr {$pmos_top + 0.875}]] {
    rect via3 -0.9 $y 0.9 [expr {$y + 0.83}]
}
set vdd_low [expr {$pmos_y - 1.705}]
set vdd_high [expr {$pmos_top + 1.705}]
rect {m4 via4} -1.0 $vdd_low 1.0 $vdd_high
rect m6 -1.3 [expr {$vdd_low - 0.3}] 1.3 [expr {$vdd_high + 0.35}]
rect via5 -0.9 [expr {$vdd_low + 0.1}] 0.9 [expr {$vdd_high - 0.1}]
rect via6 -1.2 [expr {$vdd_low - 0.2}] 1.2 [expr {$vdd_high + 0.25}]

# extend the tank buses to the coil side
# The buses stay 3 um wide and no longer than the pairs and the bank need, because
# every femtofarad on them lowers the top of the band.
set core_top [expr {$pmos_top + 3.5}]
pin outp m6 [expr {-$bus_x - 1.5}] 57.0 [expr {-$bus_x + 1.5}] $core_top
pin outn m6 [expr {$bus_x - 1.5}] 57.0 [expr {$bus_x + 1.5}] $core_top

# run ground and the tail gate down the axis
rect m5 -1.5 -23.0 1.5 [expr {$tail_top + 0.85}]
stack -1.4 -23.0 1.4 -22.7 1 5
rect m5 2.5 -30.0 3.5 [expr {$tail_top + 1.57}]
rect m7 -2.0 -30.0 2.0 $core_top

# place the varactor sections beside the bank
# Coupling caps sit right outside the bank column, so their top plates join the tank
# bus through short top metal 1 straps. Varactors and their bias resistors lie further
# out, where only the AC-coupled w nodes and vtune reach.
set varactor_w 2.535
# The coupling caps' Metal5 bottom plates, over 10 um wide, lie 0.6 um from the bank's bottom
# plates (5.9 um from the bank's centre line), the space that rule M5.f asks beside a line wider
# than 10 um over a run of 10 um. Each plate reaches half the cap's width and the 0.6 um
# enclosure of MIM from the cap's centre.
set coupling_w 19.4
set coupling_x [expr {$bank_cap_x + 5.9 + 0.6 + $coupling_w / 2.0 + 0.6}]
array set section_y {1 50.0 2 32.4 3 14.8}
array set strap_y {1 53.13 2 36.13 3 19.13}
array set well_x {1 60.4 2 59.0 3 57.6}
foreach side {p n} sign {-1 1} {
    foreach k {1 2 3} {
        set y $section_y($k)
        set resistor [expr {$sign * $well_x($k)}]
        device xcc$k$side cap_cmim [expr {$sign * $coupling_x}] $y 0 w $coupling_w l 15.6
        set strap $strap_y($k)
        rect m6 [expr {min($sign * 16.0, $sign * 25.5)}] [expr {$strap - 1.5}] [expr {max($sign * 16.0, $sign * 25.5)}] [expr {$strap + 1.5}]
        set xc [expr {$sign * 49.5}]
        device xvar$k$side sg13_lv_pmos $xc $y 0 w $varactor_w l 0.5 nf 12 guard 1 conn_gates 1 viasrc 80 viadrn 80
        straps $xc $y 12 0.88 [expr {$resistor + $sign * 0.3}] [expr {$sign * 42.6}]
        rect m3 [expr {min($sign * 42.6, $xc)}] [expr {$y + 0.12}] [expr {max($sign * 42.6, $xc)}] [expr {$y + 0.85}]
        set inner [expr {$sign * 42.9}]
        rect {m4 via4} [expr {$inner - 0.3}] [expr {$y - 0.85}] [expr {$inner + 0.3}] [expr {$y + 0.85}]
        rect via3 [expr {$inner - 0.3}] [expr {$y - 0.85}] [expr {$inner + 0.3}] [expr {$y - 0.12}]
        rect via3 [expr {$inner - 0.3}] [expr {$y + 0.12}] [expr {$inner + 0.3}] [expr {$y + 0.85}]
        rect m5 [expr {min($sign * 41.0, $inner + 0.4 * $sign)}] [expr {$y - 1.2}] [expr {max($sign * 41.0, $inner + 0.4 * $sign)}] [expr {$y + 1.2}]

        # tie the well ring to the w node
        set ring [expr {$sign * 43.71}]
        rect {m1 m2} [expr {min($ring - $sign * 0.2, $ring + $sign * 0.18)}] [expr {$y + 0.2}] [expr {max($ring - $sign * 0.2, $ring + $sign * 0.18)}] [expr {$y + 0.75}]
        stack [expr {$ring - 0.1}] [expr {$y + 0.3}] [expr {$ring + 0.1}] [expr {$y + 0.5}] 1 3

        # extend the gate bar to the vtune line
        set bar [expr {$y + $varactor_w / 2.0 + 0.12}]
        rect m2 [expr {min($sign * 54.7, $sign * 55.9)}] $bar [expr {max($sign * 54.7, $sign * 55.9)}] [expr {$bar + 0.2}]

        # place the well bias resistor
        set top [expr {$y + 0.5}]
        set cell [device xrw$k$side rppd $resistor [expr {$top - 20.24}] 0 w 0.5 l 40 bar 0 guard 0]
        rect m2 [expr {$resistor - 0.2}] [expr {$top - 0.2}] [expr {$resistor + 0.2}] [expr {$top + 0.2}]
        rect via2 [expr {$resistor - 0.1}] [expr {$top - 0.1}] [expr {$resistor + 0.1}] [expr {$top + 0.1}]
        set foot($k$side) [expr {$top - 40.48}]
    }
    set vtune_x [expr {$sign * 55.75}]
    rect m2 [expr {$vtune_x - 0.15}] -28.6 [expr {$vtune_x + 0.15}] [expr {$section_y(1) + $varactor_w / 2.0 + 0.32}]
    rect via2 [expr {$vtune_x - 0.15}] -28.55 [expr {$vtune_x + 0.15}] -28.25
}

# route the divider taps down the outer edges
array set tap_x {1 61.6 2 62.5}
array set tap_y {1 -29.0 2 -29.8}
foreach side {p n} sign {-1 1} {
    foreach k {1 2} {
        set x [expr {$sign * $tap_x($k)}]
        set end [expr {$sign * $well_x($k)}]
        set y $foot($k$side)
        rect m2 [expr {$end - 0.2}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
        rect via2 [expr {$end - 0.1}] [expr {$y - 0.1}] [expr {$end + 0.1}] [expr {$y + 0.1}]
        rect m3 [expr {min($x, $end) - 0.25}] [expr {$y - 0.2}] [expr {max($x, $end) + 0.25}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
        rect m4 [expr {$x - 0.25}] [expr {$tap_y($k) - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }
    set end [expr {$sign * $well_x(3)}]
    set y $foot(3$side)
    rect m2 [expr {$end - 0.2}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
    stack [expr {$end - 1.1}] [expr {$y - 1.1}] [expr {$end + 1.1}] [expr {$y + 1.1}] 2 7
}
extblock $cell {-0.43 -20.61 0.43 20.61} vco_core
foreach k {1 2} {
    rect m4 [expr {-$tap_x($k) - 0.25}] [expr {$tap_y($k) - 0.15}] [expr {$tap_x($k) + 0.25}] [expr {$tap_y($k) + 0.15}]
}
set supply_y $foot(3p)
rect m7 -59.1 [expr {$supply_y - 1.5}] 59.1 [expr {$supply_y + 1.5}]

# run vtune across the bottom
rect m3 -55.9 -28.55 55.9 -28.25
pin vtune m3 -10.0 -28.55 -8.0 -28.25

# connect the bank supply and bits
rect m3 -2.7 [expr {$supply_y + 0.9}] -2.3 -23.3
stack -4.4 [expr {$supply_y - 1.1}] -2.2 [expr {$supply_y + 1.1}] 3 7
foreach bit {0 1 2} {
    set x $gate_x($bit)
    pin band$bit m2 [expr {$x - 0.15}] -24.3 [expr {$x + 0.15}] -23.3
}

# place the tail gate capacitor, nine units below the bank
# The 12 pF sits at the far end from the coil. Its bottom plates form one ground
# plate that the axis line joins, and the tail gate line lands on its top plates.
set plate_top -31.5
set unit 29.8
set unit_pitch [expr {$unit + 1.8}]
for {set row 0} {$row < 3} {incr row} {
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {($column - 1) * $unit_pitch}]
        set y [expr {$plate_top - ($unit + 1.2) / 2.0 - $row * $unit_pitch}]
        device xctail[expr {3 * $row + $column + 1}] cap_cmim $x $y 0 w $unit l $unit
    }
    rect m6 -45.0 [expr {$y - 1.5}] 45.0 [expr {$y + 1.5}]
}
set plate_bottom [expr {$plate_top - 3 * $unit_pitch + 0.6}]
set plate_edge [expr {1.5 * $unit_pitch - 0.3}]
rect m5 -$plate_edge $plate_bottom $plate_edge $plate_top
rect m6 -1.5 [expr {$plate_bottom + 1.0}] 1.5 [expr {$plate_top - 1.0}]
rect m5 -1.5 $plate_top 1.5 -23.0
rect via5 2.55 -30.45 3.45 -29.55
rect m6 2.0 -32.6 4.0 -29.2
rect m5 2.5 -30.5 3.5 -30.0
pin vdd m7 -2.0 [expr {$core_top - 1.0}] 2.0 $core_top
pin vss m5 -1.5 -28.0 1.5 -27.0

# place the tail filter resistor left of the capacitor
# The 150 kOhm is four straight 72 um legs in series, because the generator's
# bent rppd draws a broken head at its far end.
set filter_x -55.0
set filter_y -68.5
set line_i -59.1
set line_g -51.0
set line_h -52.1
set rail_x -49.25
set head [expr {$filter_y + 36.28}]
set foot_y [expr {$filter_y - 36.28}]
foreach leg {a b c d} x {-57.0 -55.5 -54.0 -52.5} {
    set cell [device xrtail$leg rppd $x $filter_y 0 w 0.5 l 72 bar 0 guard 0]
    foreach y [list $head $foot_y] {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
extblock $cell {-0.43 -36.61 0.43 36.61} vco_core
rect m2 -57.2 [expr {$head - 0.2}] -55.3 [expr {$head + 0.2}]
rect m2 -55.7 [expr {$foot_y - 0.2}] -53.8 [expr {$foot_y + 0.2}]
rect m2 -54.2 [expr {$head - 0.2}] -52.3 [expr {$head + 0.2}]
foreach x {-57.0 -52.5} {
    rect via2 [expr {$x - 0.1}] [expr {$foot_y - 0.1}] [expr {$x + 0.1}] [expr {$foot_y + 0.1}]
}
rect m3 [expr {$line_i - 0.2}] [expr {$foot_y - 0.2}] -56.8 [expr {$foot_y + 0.2}]
rect m3 -52.7 [expr {$foot_y - 0.2}] [expr {$line_g + 0.2}] [expr {$foot_y + 0.2}]
stack [expr {$line_g - 0.6}] -43.0 [expr {$line_g + 0.6}] -41.0 3 6
rect m6 [expr {$line_g - 0.95}] -43.0 -44.0 -41.0
rect m3 [expr {$line_g - 0.2}] -120.6 [expr {$line_g + 0.2}] -41.0

# place the tail mirror diode
set y -110.0
device xmref sg13_lv_nmos $filter_x $y 0 w 2.5 l 0.5 nf 4 guard 1 conn_gates 1 viasrc 80 viadrn 80
straps $filter_x $y 4 0.88 -52.5 [expr {$line_i - 0.2}]
rect m2 [expr {$line_i - 0.3}] [expr {$y + 1.37}] [expr {$filter_x - 1.7}] [expr {$y + 1.57}]
rect via2 [expr {$line_i - 0.2}] [expr {$y + 1.37}] [expr {$line_i + 0.2}] [expr {$y + 1.57}]
rect {m1 m2} -52.9 [expr {$y + 0.2}] -52.5 [expr {$y + 0.75}]
stack -52.8 [expr {$y + 0.3}] -52.6 [expr {$y + 0.5}] 1 3
set ground_taps [list $y]

# place the hold switches and inverter
# Each device is one finger in its own ring. Drains go left and sources right on
# metal 3, gates reach the hold line on metal 2, and rings tie to the rails on the right.
set bypass {
    xmnbyp sg13_lv_nmos -115.5 2 i_tail tail_gate hold
    xmpbyp sg13_lv_pmos -120.5 2 i_tail tail_gate holdb
    xmpinv sg13_lv_pmos -125.5 1 holdb vdd hold
}
foreach {name generator y width drain source gate} $bypass {
    device $name $generator $filter_x $y 0 w $width l 0.13 nf 1 guard 1
    set d [expr {$filter_x - 0.255}]
    set s [expr {$filter_x + 0.255}]
    rect via2 [expr {$d - 0.1}] [expr {$y - 0.1}] [expr {$d + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$line_i - 0.2}] [expr {$y - 0.1}] [expr {$d + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$s - 0.1}] [expr {$y - 0.1}] [expr {$s + 0.1}] [expr {$y + 0.1}]
    set reach [expr {$source == "tail_gate" ? $line_g + 0.2 : $rail_x}]
    rect m3 [expr {$s - 0.15}] [expr {$y - 0.1}] $reach [expr {$y + 0.1}]
    set pad [expr {$width / 2.0 + 0.22}]
    if {$gate == "hold"} {
        rect m2 [expr {$filter_x - 0.1}] [expr {$y + $pad - 0.1}] [expr {$line_h + 0.15}] [expr {$y + $pad + 0.1}]
    } else {
        rect m2 [expr {$line_i - 0.3}] [expr {$y - $pad - 0.1}] [expr {$filter_x + 0.1}] [expr {$y - $pad + 0.1}]
        rect via2 [expr {$line_i - 0.2}] [expr {$y - $pad - 0.1}] [expr {$line_i + 0.2}] [expr {$y - $pad + 0.1}]
    }
    rect m1 [expr {$filter_x + 0.7}] [expr {$y - 0.3}] $rail_x [expr {$y + 0.3}]
    if {$generator == "sg13_lv_pmos"} {
        stack [expr {$rail_x - 0.95}] [expr {$y - 1.0}] [expr {$rail_x + 0.95}] [expr {$y + 1.0}] 1 7
    } else {
        lappend ground_taps $y
    }
    set gate_y($name) [expr {$y + $pad}]

    # lengthen the spare gate pad to the metal 2 area rule
    set spare [expr {$gate == "hold" ? -1 : 1}]
    set edge [expr {$y + $spare * ($pad + 0.145)}]
    rect m2 [expr {$filter_x - 0.1}] [expr {min($edge, $edge + $spare * 0.6)}] [expr {$filter_x + 0.1}] [expr {max($edge, $edge + $spare * 0.6)}]
}

# place the hold inverter NMOS
# At 0.5 um its generated metal 2 pads would be under the area rule, so it is drawn
# without vias and contacted here: source to its ring on metal 1, drain down to a
# metal 2 pad, gate up to the PMOS gate.
set y -130.0
device xmninv sg13_lv_nmos $filter_x $y 0 w 0.5 l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 viagate 0
set d [expr {$filter_x - 0.255}]
rect m1 [expr {$filter_x + 0.105}] [expr {$y - 0.15}] [expr {$filter_x + 0.845}] [expr {$y + 0.15}]
rect via1 [expr {$d - 0.1}] [expr {$y - 0.1}] [expr {$d + 0.1}] [expr {$y + 0.1}]
rect m2 [expr {$d - 0.25}] [expr {$y - 0.45}] [expr {$d + 0.15}] [expr {$y + 0.11}]
rect via2 [expr {$d - 0.2}] [expr {$y - 0.4}] [expr {$d + 0.0}] [expr {$y - 0.2}]
rect m3 [expr {$line_i - 0.2}] [expr {$y - 0.4}] [expr {$d + 0.05}] [expr {$y - 0.2}]
rect m1 [expr {$filter_x - 0.3}] [expr {$y + 0.36}] [expr {$filter_x + 0.3}] [expr {$y + 0.58}]
rect m1 [expr {$filter_x - 0.3}] [expr {$y - 0.58}] [expr {$filter_x + 0.3}] [expr {$y - 0.36}]
rect via1 [expr {$filter_x - 0.1}] [expr {$y + 0.37}] [expr {$filter_x + 0.1}] [expr {$y + 0.57}]
rect m2 [expr {$filter_x - 0.1}] [expr {$y + 0.32}] [expr {$filter_x + 0.1}] [expr {$gate_y(xmpinv) - 1.44}]
rect m1 [expr {$filter_x + 0.7}] [expr {$y - 0.3}] $rail_x [expr {$y + 0.3}]
lappend ground_taps $y
rect m1 -52.7 [expr {-110.0 - 0.3}] $rail_x [expr {-110.0 + 0.3}]
foreach y $ground_taps {
    stack [expr {$rail_x - 0.3}] [expr {$y - 0.3}] [expr {$rail_x + 0.3}] [expr {$y + 0.3}] 1 5
    rect m5 [expr {$rail_x - 0.36}] [expr {$y - 0.5}] [expr {-$plate_edge + 3.0}] [expr {$y + 0.5}]
}
rect m5 [expr {-$plate_edge + 1.0}] -130.5 [expr {-$plate_edge + 3.0}] [expr {$plate_bottom + 1.0}]
rect m3 [expr {$line_i - 0.2}] [expr {$foot_y - 0.2}] [expr {$line_i + 0.2}] -120.4
rect m3 [expr {$line_i - 0.2}] -130.4 [expr {$line_i + 0.2}] [expr {$gate_y(xmpbyp) - 2 * 1.22 + 0.1}]
rect m2 [expr {$line_h - 0.15}] [expr {$gate_y(xmpinv) - 0.1}] [expr {$line_h + 0.15}] [expr {$gate_y(xmnbyp) + 0.1}]
rect m7 [expr {$rail_x - 1.25}] -126.5 [expr {$rail_x + 1.25}] [expr {$supply_y + 1.5}]
pin i_tail m3 [expr {$line_i - 0.2}] -108.0 [expr {$line_i + 0.2}] -107.0
pin hold m2 [expr {$line_h - 0.15}] -124.0 [expr {$line_h + 0.15}] -123.0

# place the varactor well divider right of the capacitor
set tap_line 54.0
set tap2_line 55.0
device xrd0 rppd 49.5 -70.0 0 w 0.5 l 72 bar 0 guard 0
set cell [device xrd2 rppd 51.0 -46.0 0 w 0.5 l 18 bar 0 guard 0]
device xrd1 rppd 52.5 -70.0 0 w 0.5 l 18 bar 0 guard 0
extblock $cell {-0.43 -9.61 0.43 9.61} vco_core
device xcd1 cap_cmim 56.0 -86.4 0 w 10 l 10
device xcd2 cap_cmim 56.0 -98.6 0 w 10 l 10
foreach {x y} {49.5 -33.72 51.0 -36.72 51.0 -55.28 52.5 -60.72 52.5 -79.28 49.5 -106.28} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# route vb1 on metal 3 and vb2 with metal 4 stubs over it
rect via3 [expr {$tap_line - 0.2}] [expr {$tap_y(1) - 0.15}] [expr {$tap_line + 0.2}] [expr {$tap_y(1) + 0.15}]
rect m3 [expr {$tap_line - 0.2}] -86.6 [expr {$tap_line + 0.2}] [expr {$tap_y(1) + 0.15}]
rect m3 49.25 -33.92 [expr {$tap_line + 0.2}] -33.52
rect m3 52.25 -79.48 [expr {$tap_line + 0.2}] -79.08
rect via3 [expr {$tap2_line - 0.2}] [expr {$tap_y(2) - 0.15}] [expr {$tap2_line + 0.2}] [expr {$tap_y(2) + 0.15}]
rect m3 [expr {$tap2_line - 0.2}] -98.8 [expr {$tap2_line + 0.2}] [expr {$tap_y(2) + 0.15}]
foreach {x y} {51.0 -55.28 52.5 -60.72} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 3 4
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$tap2_line + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$tap2_line - 0.2}] [expr {$y - 0.2}] [expr {$tap2_line + 0.2}] [expr {$y + 0.2}]
}

# reach the divider capacitors' top plates from the right
rect via3 [expr {$tap_line - 0.2}] -86.6 [expr {$tap_line + 0.2}] -86.2
rect m4 [expr {$tap_line - 0.2}] -86.6 63.0 -86.2
stack 62.2 -87.0 63.4 -85.8 4 6
rect m3 [expr {$tap2_line - 0.2}] -98.8 63.4 -98.4
stack 62.2 -99.2 63.4 -98.0 3 6
rect m6 59.0 -87.4 63.4 -85.4
rect m6 59.0 -99.6 63.4 -97.6
rect m5 [expr {$plate_edge - 0.1}] -92.0 51.0 -80.8
rect m5 [expr {$plate_edge - 0.1}] -104.2 51.0 -93.0

# tie the divider ends to the supply and to ground
stack 50.0 -37.7 52.0 -35.7 2 7
rect m7 50.0 -37.7 52.0 [expr {$supply_y + 1.5}]
stack 49.1 -106.68 49.9 -105.88 2 5
rect m5 [expr {$plate_edge - 0.1}] -106.7 49.9 -105.9

# write each cell's GDS
file mkdir build/layout
foreach cell {vco_core cap_bank} {
    load $cell
    gds write build/layout/$cell.gds
    puts "layout: wrote build/layout/$cell.gds"
}
quit -noprompt
