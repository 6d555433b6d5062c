# an earlier run's cbank.mag in this folder would be loaded and drawn over
file delete -force cbank.mag
load cbank -silent

# unit pitch: a 4.09 um Metal5 plate and 0.3 um between plates
set pitch 4.39
set cuts {}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# horizontal or vertical wire of width w between two points
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Cuts are painted last, over metal that is already there: painting a metal over a
# contact in Magic can replace the contact.
proc cut {layer x y {size 0.2}} {
    global cuts
    lappend cuts [list $layer $x $y $size]
}

# a stack from metal lo to metal hi with 0.4 um pads, which meet the minimum metal area
proc stack {lo hi x y} {
    for {set n $lo} {$n <= $hi} {incr n} {
        rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $lo} {$n < $hi} {incr n} {
        cut via$n $x $y
    }
}

# Devices are drawn without their own vias. Their contact pads get Metal1 of the
# minimum area here, so that a Via1 can sit on any of them.
proc place {cell x y {mos 1}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    if {$mos} {
        foreach side {-0.47 0.47} {
            rect metal1 [expr {$x - 0.215}] [expr {$y + $side - 0.105}] [expr {$x + 0.215}] [expr {$y + $side + 0.105}]
        }
    }
}

proc terminal {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    cut via1 $x $y
}

proc port_on {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# devices, made once and placed many times
proc device {args} {
    set name [magic::gencell_makecell {*}$args]
    load cbank
    return $name
}
set unit [device sg13g2::cap_cmim w 2.89 l 2.89 doports 0]
set base [device sg13g2::cap_cmim w 26.93 l 26.925 doports 0]
set nswitch [device sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 1]
set pgate [device sg13g2::sg13_lv_pmos w 0.5 l 0.5 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 1]
set pinverter [device sg13g2::sg13_lv_pmos w 0.5 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 1]

# unit array: columns 0 to 7, rows 0 to 3, with dummies in column -1 and rows -1 and 4;
# the base capacitor closes the right side at the same edge spacing
set bits {
    {D 4 4 4}
    {3 3 3 3}
    {4 4 4 4}
    {1 2 2 0}
    {4 2 2 1}
    {4 4 4 4}
    {3 3 3 3}
    {4 4 4 4}
}
proc bit_at {column row} {
    global bits
    if {$column < 0 || $column > 7 || $row < 0 || $row > 3} {
        return D
    }
    return [lindex $bits $column $row]
}
for {set column -1} {$column <= 7} {incr column} {
    for {set row -1} {$row <= 4} {incr row} {
        place $unit [expr {$column * $pitch}] [expr {$row * $pitch}] 0
    }
}
set base_x [expr {7 * $pitch + 2.045 + 0.8 + 14.065}]
set base_y [expr {1.5 * $pitch}]
place $base $base_x $base_y 0

# bottom plates: same-bit neighbours in a column share their Metal5, and the dummies form one ring
for {set column -1} {$column <= 7} {incr column} {
    set x [expr {$column * $pitch}]
    for {set row -1} {$row < 4} {incr row} {
        if {[bit_at $column $row] eq [bit_at $column [expr {$row + 1}]]} {
            if {[bit_at $column $row] eq "D" && $column >= 0 && $row >= 0 && $row < 3} {
                continue
            }
            rect metal5 [expr {$x - 2.045}] [expr {$row * $pitch + 2.045}] [expr {$x + 2.045}] [expr {($row + 1) * $pitch - 2.045}]
        }
    }
}
foreach row {-1 0 4} {
    set y [expr {$row * $pitch}]
    set last [expr {$row == 0 ? 0 : 7}]
    for {set column -1} {$column < $last} {incr column} {
        rect metal5 [expr {$column * $pitch + 2.045}] [expr {$y - 2.045}] [expr {($column + 1) * $pitch - 2.045}] [expr {$y + 2.045}]
    }
}

# top plates: one TopMetal1 strap a row into the base capacitor's top plate
set strap 1.64
for {set row 0} {$row <= 3} {incr row} {
    set start [expr {$row == 0 ? 1 : 0}]
    wire metal6 $strap [expr {$start * $pitch}] [expr {$row * $pitch}] [expr {$base_x - 12.5}] [expr {$row * $pitch}]
}

# dummy top plates on VSS: straps along the ring, then TopVia1 beside its corner
set left [expr {-$pitch}]
wire metal6 $strap $left $left $left [expr {4 * $pitch}]
wire metal6 $strap $left $left [expr {7 * $pitch}] $left
wire metal6 $strap $left [expr {4 * $pitch}] [expr {7 * $pitch}] [expr {4 * $pitch}]
wire metal6 $strap $left 0 0 0
set tie_x -8.78
wire metal6 $strap $left $left $tie_x $left
rect metal5 [expr {$tie_x - 0.5}] [expr {$left - 1.8}] [expr {$tie_x + 0.5}] [expr {$left + 0.5}]
cut via5 $tie_x $left 0.62
set rail_vss -18.0
cut via4 $tie_x [expr {$left - 1.4}]
wire metal4 0.3 $tie_x [expr {$left - 1.4}] $tie_x $rail_vss
stack 1 4 $tie_x $rail_vss

# plate taps: one Via4 under the lowest unit of each group, then a Metal4 track down to its bus
set bus_y {4 -7.3 3 -8.1 2 -8.9 1 -9.7 0 -10.5}
set offsets {0 0 0 {1 -1.2 2 0 0 1.2} {4 -1.2 2 0 1 1.2} 0 0 0}
array set span {}
proc reach {bit x} {
    global span
    if {![info exists span($bit)]} {
        set span($bit) [list $x $x]
    }
    lassign $span($bit) low high
    set span($bit) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
for {set column 0} {$column <= 7} {incr column} {
    for {set row 0} {$row <= 3} {incr row} {
        set bit [bit_at $column $row]
        if {$bit eq "D" || ($row > 0 && [bit_at $column [expr {$row - 1}]] eq $bit)} {
            continue
        }
        set offset [lindex $offsets $column]
        if {[llength $offset] > 1} {
            set offset [dict get $offset $bit]
        }
        set x [expr {$column * $pitch + $offset}]
        set y [expr {$row * $pitch - 1.745}]
        set bus [dict get $bus_y $bit]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        cut via4 $x $y
        wire metal4 0.3 $x $y $x $bus
        stack 3 4 $x $bus
        reach $bit $x
    }
}

# switch slices below the buses, one a bit, each with its riser between two unit columns
set row_n -16.0
set row_p -14.0
set rail_vdd -11.8
set rail_p -19.0
set slices {3 -2.195 1 6.585 0 15.365 2 24.145 4 32.925}
set first [expr {[lindex $slices 1] - 1.12}]
foreach {bit riser} $slices {
    reach $bit $riser
    set parking [expr {$riser - 1.12}]
    set pass [expr {$parking + 1.6}]
    set inverter [expr {$parking + 3.2}]
    place $nswitch $parking $row_n
    place $nswitch $pass $row_n
    place $nswitch $inverter $row_n
    place $pgate $pass $row_p
    place $pinverter $inverter $row_p

    # plate: parking switch source to pass gate drain, up to the PMOS drain and the riser,
    # which sits between two unit columns, clear of every track
    rect metal1 [expr {$parking + 0.105}] [expr {$row_n - 0.18}] [expr {$pass - 0.105}] [expr {$row_n + 0.18}]
    set up [expr {$pass - 0.48}]
    rect metal2 [expr {$up - 0.1}] [expr {$row_n - 0.145}] [expr {$up + 0.1}] [expr {$row_p + 0.145}]
    terminal $up $row_n
    terminal $up $row_p
    wire metal2 0.2 $up $row_p $up -12.0
    stack 2 4 $up -12.0
    wire metal4 0.3 $riser -12.0 $riser [dict get $bus_y $bit]
    stack 3 4 $riser [dict get $bus_y $bit]

    # P: pass gate source and PMOS source, down to the P bus on Metal3
    set p_up [expr {$pass + 0.48}]
    rect metal1 [expr {$pass + 0.105}] [expr {$row_n - 0.18}] [expr {$pass + 0.6}] [expr {$row_n + 0.18}]
    rect metal2 [expr {$p_up - 0.1}] [expr {$row_n - 0.145}] [expr {$p_up + 0.1}] [expr {$row_p + 0.145}]
    terminal $p_up $row_n
    terminal $p_up $row_p
    cut via2 $p_up $row_n
    wire metal3 0.3 $p_up $row_n $p_up $rail_p

    # trim_n: inverter drains, and on Metal3 to the parking gate and the PMOS pass gate
    set out [expr {$inverter - 0.255}]
    rect metal2 [expr {$out - 0.1}] [expr {$row_n - 0.145}] [expr {$out + 0.1}] [expr {$row_p + 0.145}]
    terminal $out $row_n
    terminal $out $row_p
    set link [expr {$row_n + 1.0}]
    rect metal2 [expr {$parking - 0.145}] [expr {$row_n + 0.37}] [expr {$parking + 0.145}] [expr {$link + 0.2}]
    cut via1 $parking [expr {$row_n + 0.47}]
    rect metal2 [expr {$pass - 0.145}] [expr {$link - 0.2}] [expr {$pass + 0.145}] [expr {$row_p - 0.37}]
    cut via1 $pass [expr {$row_p - 0.47}]
    foreach at [list $parking $pass $out] {
        rect metal3 [expr {$at - 0.2}] [expr {$link - 0.2}] [expr {$at + 0.2}] [expr {$link + 0.2}]
        cut via2 $at $link
    }
    wire metal3 0.3 $parking $link $out $link

    # TRIM: pass gate and inverter gates
    set trim_y -17.2
    foreach gate [list $pass $inverter] {
        rect metal2 [expr {$gate - 0.145}] $trim_y [expr {$gate + 0.145}] [expr {$row_n - 0.37}]
        cut via1 $gate [expr {$row_n - 0.47}]
    }
    set side [expr {$inverter + 0.7}]
    wire metal2 0.2 $pass $trim_y $side $trim_y
    rect metal2 [expr {$inverter - 0.145}] [expr {$row_p + 0.37}] [expr {$inverter + 0.145}] -13.0
    cut via1 $inverter [expr {$row_p + 0.47}]
    wire metal2 0.2 $inverter -13.1 $side -13.1
    wire metal2 0.2 $side -13.1 $side $trim_y
    port_on TRIM$bit metal2 [expr {$side - 0.1}] [expr {$trim_y - 0.1}] [expr {$side + 0.1}] [expr {$trim_y + 0.1}] [expr {8 - $bit}]

    # supplies: parking and inverter sources to VSS, inverter PMOS source to VDD
    set west [expr {$parking - 0.7}]
    rect metal1 [expr {$west - 0.1}] [expr {$row_n - 0.18}] [expr {$parking - 0.105}] [expr {$row_n + 0.18}]
    wire metal1 0.2 $west $row_n $west $rail_vss
    set east [expr {$inverter + 0.55}]
    rect metal1 [expr {$inverter + 0.105}] [expr {$row_n - 0.18}] [expr {$east + 0.1}] [expr {$row_n + 0.18}]
    wire metal1 0.2 $east $row_n $east $rail_vss
    rect metal1 [expr {$inverter + 0.105}] [expr {$row_p - 0.18}] [expr {$east + 0.1}] [expr {$row_p + 0.18}]
    wire metal1 0.2 $east $row_p $east $rail_vdd
}

# rails, substrate and well taps, and the n-well of the PMOS row
set west_end -9.3
set east_end 36.5
wire metal1 0.4 $west_end $rail_vss $east_end $rail_vss
rect ptapc [expr {$west_end + 0.3}] [expr {$rail_vss - 0.15}] [expr {$east_end - 0.3}] [expr {$rail_vss + 0.15}]
rect nwell [expr {$first - 1.2}] -15.2 [expr {$east_end}] -11.2
wire metal1 0.4 [expr {$first - 0.9}] $rail_vdd [expr {$east_end - 0.3}] $rail_vdd
rect ntapc [expr {$first - 0.6}] [expr {$rail_vdd - 0.15}] [expr {$east_end - 0.6}] [expr {$rail_vdd + 0.15}]

# plate buses, and the P bus into the base capacitor's bottom plate
foreach {bit y} $bus_y {
    lassign $span($bit) low high
    wire metal3 0.3 $low $y $high $y
}
set p_riser 40.0
wire metal3 0.3 [expr {$first + 1.6 + 0.48}] $rail_p $p_riser $rail_p
stack 3 4 $p_riser $rail_p
wire metal4 0.3 $p_riser $rail_p $p_riser -7.0
rect metal4 [expr {$p_riser - 0.2}] -7.2 [expr {$p_riser + 0.2}] -6.8
cut via4 $p_riser -7.0

foreach item $cuts {
    lassign $item layer x y size
    set h [expr {$size / 2.0}]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    paint $layer
}

# ports
port_on S metal6 10.0 [expr {$pitch - 0.5}] 11.0 [expr {$pitch + 0.5}] 1
port_on P metal3 38.0 [expr {$rail_p - 0.15}] 39.0 [expr {$rail_p + 0.15}] 2
port_on VRST metal5 [expr {$left - 1.0}] [expr {1.5 * $pitch - 0.2}] [expr {$left + 1.0}] [expr {1.5 * $pitch + 0.2}] 3
port_on VDD metal1 [expr {$east_end - 1.5}] [expr {$rail_vdd - 0.2}] [expr {$east_end - 0.5}] [expr {$rail_vdd + 0.2}] 9
port_on VSS metal1 [expr {$east_end - 1.5}] [expr {$rail_vss - 0.2}] [expr {$east_end - 0.5}] [expr {$rail_vss + 0.2}] 10

select clear
save cbank
gds write cbank.gds
quit -noprompt
