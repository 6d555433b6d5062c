load opamp -silent

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 onto a generator strip, Metal3 pad over it
proc down2 {x y} {
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
}

# via3 with Metal3 and Metal4 pads
proc down3 {x y} {
    via via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# stubs and bus requests, filled by place and drawn by the rows below
set stubs {}
set extent {}

proc request {net side x y} {
    global stubs
    lappend stubs [list $net $side $x $y]
}

# Each device brings its even diffusion columns, odd columns, gates and guard ring out on
# Metal3 bars, with a Metal4 stub from each. Metal3 runs horizontal and Metal4 vertical.
# The device's stubs start at x = start, its diffusion is centred at height y, and the
# next start is returned.
proc place {type w l nf start y even odd gate ring} {
    global extent
    set name [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 1 doports 0]
    load opamp
    set pitch [expr {$l + 0.38}]
    set half_width [expr {$nf * $pitch / 2 + 0.51}]
    set x [expr {$start + 2.0 + $half_width}]
    set half_height [expr {$w / 2.0 + 0.59}]
    set corner_x [um [expr {$x - $half_width}]]
    set corner_y [um [expr {$y - $half_height}]]
    box values $corner_x $corner_y $corner_x $corner_y
    getcell $name
    lappend extent [list [expr {$y - $half_height}] [expr {$y + $half_height}]]

    set bar [expr {$w < 2.5 ? 0.2 : 0.3}]
    if {$nf == 1} {
        # a narrow device keeps its bars clear of the gate pads above
        set even_y [expr {$w < 1 ? $y - 0.07 : $y}]
        set odd_y $even_y
    } else {
        set even_y [expr {$y + $w / 4.0}]
        set odd_y [expr {$y - $w / 4.0}]
    }
    set left [expr {$x - $half_width}]
    set right [expr {$x + $half_width}]
    set first [expr {$x - $nf * $pitch / 2}]

    # columns of a narrow device widened outwards for the Metal2 area rule
    if {$w < 1} {
        set column [expr {$x - $pitch / 2}]
        rect metal2 [expr {$column - 0.26}] [expr {$y - $w / 2.0 + 0.03}] [expr {$column + 0.1}] [expr {$y + $w / 2.0 - 0.03}]
        set column [expr {$x + $pitch / 2}]
        rect metal2 [expr {$column - 0.1}] [expr {$y - $w / 2.0 + 0.03}] [expr {$column + 0.26}] [expr {$y + $w / 2.0 - 0.03}]
    }

    # even columns, out to the left
    set reach $first
    for {set k 0} {$k <= $nf} {incr k 2} {
        set column [expr {$first + $k * $pitch}]
        down2 $column $even_y
        set reach $column
    }
    hwire metal3 [expr {$left - 0.8}] $reach $even_y $bar
    down3 [expr {$left - 0.8}] $even_y
    request $even up [expr {$left - 0.8}] $even_y

    # odd columns, out to the right
    set columns {}
    for {set k 1} {$k <= $nf} {incr k 2} { lappend columns [expr {$first + $k * $pitch}] }
    foreach column $columns { down2 $column $odd_y }
    hwire metal3 [lindex $columns 0] [expr {$right + 0.8}] $odd_y $bar
    down3 [expr {$right + 0.8}] $odd_y
    request $odd down [expr {$right + 0.8}] $odd_y

    # gate strips on top, out to the left
    set gate_y [expr {$y + $w / 2.0 + 0.22}]
    for {set k 0} {$k < $nf} {incr k} {
        down2 [expr {$first + ($k + 0.5) * $pitch}] $gate_y
    }
    hwire metal3 [expr {$left - 1.6}] [expr {$first + ($nf - 0.5) * $pitch}] $gate_y
    down3 [expr {$left - 1.6}] $gate_y
    request $gate up [expr {$left - 1.6}] $gate_y

    # guard ring, tapped on its right side below the diffusion, out to the right
    set ring_y [expr {$y - $w / 2.0 - 0.5}]
    rect metal1 [expr {$right - 0.08}] [expr {$ring_y - 0.2}] [expr {$right + 0.4}] [expr {$ring_y + 0.2}]
    via via1 [expr {$right + 0.16}] $ring_y
    rect metal2 [expr {$right - 0.04}] [expr {$ring_y - 0.2}] [expr {$right + 0.36}] [expr {$ring_y + 0.2}]
    down2 [expr {$right + 0.16}] $ring_y
    hwire metal3 [expr {$right + 0.16}] [expr {$right + 1.6}] $ring_y
    down3 [expr {$right + 1.6}] $ring_y
    request $ring down [expr {$right + 1.6}] $ring_y
    return [expr {$right + 2.4}]
}

# spine tracks, one a net
set nets {VSS NB OUT zgate cascode fold_b fold_a first mirror comp rep tail INN INP PB VDD}
set spine 110.0
set track {}
set index 0
foreach net $nets {
    dict set track $net [expr {$spine + 0.8 * $index}]
    incr index
}
set low {}
set high {}

proc extend {net y} {
    global low high
    if {![dict exists $low $net] || $y < [dict get $low $net]} { dict set low $net $y }
    if {![dict exists $high $net] || $y > [dict get $high $net]} { dict set high $net $y }
}

# buses of one row: upward stubs to buses above the row, downward ones below it
proc buses {top bottom} {
    global stubs track
    foreach side {up down} {
        set order {}
        foreach stub $stubs {
            lassign $stub net direction x y
            if {$direction eq $side && [lsearch $order $net] < 0} { lappend order $net }
        }
        set level 0
        foreach net $order {
            incr level
            if {$side eq "up"} {
                set bus_y [expr {$top + 0.2 + 0.8 * $level}]
            } else {
                set bus_y [expr {$bottom - 0.2 - 0.8 * $level}]
            }
            set west 1e9
            foreach stub $stubs {
                lassign $stub stub_net direction x y
                if {$stub_net ne $net || $direction ne $side} continue
                vwire metal4 $x $y $bus_y
                down3 $x $bus_y
                if {$x < $west} { set west $x }
            }
            set east [dict get $track $net]
            hwire metal3 $west $east $bus_y
            down3 $east $bus_y
            extend $net $bus_y
        }
    }
    set stubs {}
}

proc row_bounds {} {
    global extent
    set top -1e9
    set bottom 1e9
    foreach pair $extent {
        lassign $pair lower upper
        if {$lower < $bottom} { set bottom $lower }
        if {$upper > $top} { set top $upper }
    }
    set extent {}
    return [list $top $bottom]
}

# output sink and replica feed
set x 4.0
set x [place sg13_lv_nmos 8 8 10 $x 0 VSS OUT NB VSS]
set x [place sg13_lv_nmos 8 8 1 $x 0 VSS zgate NB VSS]
lassign [row_bounds] top bottom
buses $top $bottom

# folded cascode sinks and cascodes
set y 20.0
set x 4.0
set x [place sg13_lv_nmos 8 8 3 $x $y VSS fold_b NB VSS]
set x [place sg13_lv_nmos 8 2 1 $x $y fold_b mirror cascode VSS]
set x [place sg13_lv_nmos 8 2 1 $x $y fold_a first cascode VSS]
set x [place sg13_lv_nmos 8 8 3 $x $y VSS fold_a NB VSS]
set x [place sg13_lv_nmos 0.5 8 1 $x $y VSS cascode cascode VSS]
lassign [row_bounds] top bottom
buses $top $bottom

# input pair in A1 B1 B2 A2 order with a dummy at each end, one n-well at the tail
set y 40.0
set x 4.0
foreach {gate drain} {tail tail INP fold_a INN fold_b INN fold_b INP fold_a tail tail} {
    set x [place sg13_lv_pmos 10 1.5 2 $x $y tail $drain $gate tail]
}
lassign [row_bounds] top bottom
buses $top $bottom

# tail and bias feed, then the mirror pair side by side
set y 62.0
set x 4.0
set x [place sg13_lv_pmos 8 8 4 $x $y VDD tail PB VDD]
set x [place sg13_lv_pmos 8 8 1 $x $y VDD cascode PB VDD]
set x [place sg13_lv_pmos 8 4 4 $x $y VDD mirror mirror VDD]
set x [place sg13_lv_pmos 8 4 4 $x $y VDD first mirror VDD]
lassign [row_bounds] top bottom
buses $top $bottom

# driver, replica stack and nulling device
set y 80.0
set x 4.0
set x [place sg13_lv_pmos 2 1 5 $x $y VDD OUT first VDD]
set x [place sg13_lv_pmos 1 1 1 $x $y VDD rep rep VDD]
set x [place sg13_lv_pmos 2 2 1 $x $y rep zgate zgate VDD]
set x [place sg13_lv_pmos 3.5 2 1 $x $y first comp zgate VDD]
lassign [row_bounds] top bottom
buses $top $bottom

# Miller capacitor right of the spine, bottom plate (Metal5) on OUT, top plate (TopMetal1) on comp
set cap_side 26.0
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side doports 0]
load opamp
set cap_x [expr {$spine + 0.8 * [llength $nets] + 6.0}]
set cap_y 5.0
box values [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
getcell $cap

# OUT: Metal3 from its track to a via stack on a Metal5 tab of the bottom plate
set tab_y [expr {$cap_y + 4.0}]
set out_x [dict get $track OUT]
hwire metal3 $out_x [expr {$cap_x - 1.0}] $tab_y
down3 $out_x $tab_y
extend OUT $tab_y
down3 [expr {$cap_x - 1.0}] $tab_y
via via4 [expr {$cap_x - 1.0}] $tab_y
rect metal4 [expr {$cap_x - 1.3}] [expr {$tab_y - 0.3}] [expr {$cap_x - 0.7}] [expr {$tab_y + 0.3}]
rect metal5 [expr {$cap_x - 1.4}] [expr {$tab_y - 0.4}] [expr {$cap_x + 1.0}] [expr {$tab_y + 0.4}]

# comp: TopMetal1 off the top plate to a TopVia1 on a Metal5 island below the capacitor
set top_x [expr {$cap_x + $cap_side / 2 + 0.6}]
set island_y [expr {$cap_y - 4.0}]
rect metal6 [expr {$top_x - 1.0}] [expr {$island_y - 1.0}] [expr {$top_x + 1.0}] [expr {$cap_y + 2.0}]
rect via5 [expr {$top_x - 0.31}] [expr {$island_y - 0.31}] [expr {$top_x + 0.31}] [expr {$island_y + 0.31}]
rect metal5 [expr {$top_x - 1.0}] [expr {$island_y - 1.0}] [expr {$top_x + 1.0}] [expr {$island_y + 1.0}]
via via4 $top_x $island_y
down3 $top_x $island_y
rect metal4 [expr {$top_x - 0.3}] [expr {$island_y - 0.3}] [expr {$top_x + 0.3}] [expr {$island_y + 0.3}]
set comp_x [dict get $track comp]
hwire metal3 $comp_x $top_x $island_y
down3 $comp_x $island_y
extend comp $island_y

# spine tracks, each port labelled on its track in this cell
set ports {INP INN OUT PB NB VDD VSS}
foreach net $nets {
    set x [dict get $track $net]
    set y1 [dict get $low $net]
    set y2 [dict get $high $net]
    vwire metal4 $x [expr {$y1 - 0.4}] [expr {$y2 + 0.4}]
    set index [lsearch $ports $net]
    if {$index >= 0} {
        box values [um [expr {$x - 0.15}]] [um [expr {$y2 - 0.2}]] [um [expr {$x + 0.15}]] [um [expr {$y2 + 0.2}]]
        label $net c metal4
        port make [expr {$index + 1}]
    }
}

select clear
gds write opamp.gds
quit -noprompt
