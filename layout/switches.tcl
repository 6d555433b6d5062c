load switches -silent

# NMOS row under a routing channel and PMOS row above it, every device in its own guard ring,
# the NMOS rings on VSS and the driver PMOS rings on VDD through rails along the channel
set channel 6.2
set chain 0.6
set track(intg_buf) 1.3
set track(rst_buf) 1.8
set track(empty_buf) 2.3
set track(clamp_buf) 2.8
set track(prst_buf) 3.3
set track(clamp_n) 3.8
set track(rstd_buf) 4.3
set track(empty_n) 4.8
set track(intg_n) 5.3
set lower(OUT) -5.6
set lower(P) -6.1
set lower(clamp_mid) -6.6
set lower(VS) -7.1

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# wires reach 0.15 um past their end points so that a via there has its end cap,
# and 0.1 um where they start on a contact that has its own
proc wire {layer x1 y1 x2 y2 {start 0.15}} {
    if {$x1 == $x2} {
        set s [expr {$y2 > $y1 ? -$start : $start}]
        set e [expr {$y2 > $y1 ? 0.15 : -0.15}]
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 + $s}] [expr {$x1 + 0.1}] [expr {$y2 + $e}]
    } else {
        set s [expr {$x2 > $x1 ? -$start : $start}]
        set e [expr {$x2 > $x1 ? 0.15 : -0.15}]
        rect $layer [expr {$x1 + $s}] [expr {$y1 - 0.1}] [expr {$x2 + $e}] [expr {$y1 + 0.1}]
    }
}

# a cut with its two metals, whose end caps come from the wires around it
proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 onto a contact with end caps along x on both metals, and a landing with no wire of its own
# stretched by 0.5 um up or down for the Metal2 area
proc contact {x y {stretch 0}} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1 + min(0, 0.5 * $stretch)}] [expr {$x + 0.145}] [expr {$y + 0.1 + max(0, 0.5 * $stretch)}]
    cut 1 $x $y
}

proc port_on {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Gate contacts sit at both ends of the poly, since one end alone breaks the implant rules, and only
# the one that faces the channel is used. getcell puts the abutment box (ring centre lines) at the box.
proc device {type w l x y flip} {
    if {$type eq "n"} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    } else {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 guard 1 viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    load switches
    set rx [expr {$l / 2.0 + 0.7}]
    set ry [expr {$w / 2.0 + 0.59}]
    box values [expr {$x - $rx}]um [expr {$y - $ry}]um [expr {$x - $rx}]um [expr {$y - $ry}]um
    getcell $cell
    if {$flip} {
        sideways
    }
    select clear

    # gate contacts widened for the Metal1 area
    foreach end {-1 1} {
        set gy [expr {$y + $end * ($w / 2.0 + 0.22)}]
        rect metal1 [expr {$x - 0.29}] [expr {$gy - 0.08}] [expr {$x + 0.29}] [expr {$gy + 0.08}]
    }
}

proc half_width {l} {expr {$l / 2.0 + 0.7}}
proc nmos_y {w} {expr {-($w / 2.0 + 0.59)}}
proc pmos_y {w} {expr {$::channel + $w / 2.0 + 0.59}}

# rings 0.6 um apart, joined by the rails
proc next_x {x previous l} {expr {$x + $previous + 0.6 + [half_width $l]}}

# Drivers in a row: name, NMOS w l, PMOS w l, drain to the right, and the sources that leave the
# rings. A gate pair ending in "L" feeds its neighbour ending in "R" through a series source, and
# only the "R" column joins its drains. EMPTYR and EMPTYI have L 0.5 so that a gate track can land
# between their gate and their joined drains.
set drivers {
    INTGN 0.5 0.2 1 0.2 0 {}
    INTGB 0.5 0.2 1 0.2 1 {}
    PRSTL 0.5 0.2 1 0.2 1 {}
    PRSTR 0.5 0.2 1 0.2 1 {p}
    CLAMPN 0.5 0.2 1 0.2 0 {}
    CLAMPB 0.5 4 1 0.2 1 {}
    RSTDN 0.5 0.2 1 0.2 0 {}
    RSTDB 0.5 0.2 1 0.2 1 {}
    RSTN 0.5 0.2 1 0.2 0 {}
    RSTB 0.5 0.2 1 0.2 1 {}
    EMPTYL 0.5 0.2 1 0.2 1 {}
    EMPTYR 0.5 0.5 1 0.5 1 {n}
    EMPTYI 0.5 0.5 1 0.5 1 {}
}
set x [expr {-0.6}]
set previous 0
foreach {name wn ln wp lp flip series} $drivers {
    set x [next_x $x $previous $ln]
    set previous [half_width $ln]
    set at($name) $x
    set side [expr {$flip ? 1 : -1}]
    device n $wn $ln $x [nmos_y $wn] $flip
    device p $wp $lp $x [pmos_y $wp] $flip
    set ndrain [expr {$x + $side * ($ln / 2.0 + 0.19)}]
    set pdrain [expr {$x + $side * ($lp / 2.0 + 0.19)}]
    set drain($name) $pdrain
    set ny [nmos_y $wn]
    set py [pmos_y $wp]

    # sources to their rings, or a landing for a series source
    set nsource($name) [expr {$x - $side * ($ln / 2.0 + 0.19)}]
    set psource($name) [expr {$x - $side * ($lp / 2.0 + 0.19)}]
    set nd($name) $ndrain
    if {"n" in $series} {
        contact $nsource($name) $ny -1
        cut 2 $nsource($name) $ny
    } else {
        rect metal1 $nsource($name) [expr {$ny - 0.095}] [expr {$x - $side * [half_width $ln]}] [expr {$ny + 0.095}]
    }
    if {"p" in $series} {
        contact $psource($name) $py 1
        cut 2 $psource($name) $py
    } else {
        rect metal1 $psource($name) [expr {$py - 0.095}] [expr {$x - $side * [half_width $lp]}] [expr {$py + 0.095}]
    }

    # gates joined on Metal2 across the channel
    contact $x -0.37
    contact $x [expr {$channel + 0.37}]
    wire metal2 $x -0.37 $x [expr {$channel + 0.37}]

    # drains joined on Metal3, each Metal2 landing stretched away from the gate for its area
    contact $ndrain $ny -1
    contact $pdrain $py 1
    cut 2 $ndrain $ny
    cut 2 $pdrain $py
    if {[string index $name end] eq "L"} {
        set ny_row $ny
        set py_row $py
    } elseif {$ndrain == $pdrain} {
        wire metal3 $ndrain $ny $ndrain $py
    } else {
        wire metal3 $ndrain $ny $ndrain 1.0
        wire metal3 $ndrain 1.0 $pdrain 1.0
        wire metal3 $pdrain 1.0 $pdrain $py
    }
}
set last_driver $x
set previous_driver $previous

# NOR of CLAMP's complement and EMPTY: PMOS in series, NMOS drains joined
wire metal3 $drain(PRSTL) $py_row $psource(PRSTR) $py_row
wire metal3 $nd(PRSTL) $ny_row $nd(PRSTR) $ny_row

# NAND of RST and RSTD: NMOS in series, PMOS drains joined
wire metal3 $nd(EMPTYL) $ny_row $nsource(EMPTYR) $ny_row
wire metal3 $drain(EMPTYL) $py_row $drain(EMPTYR) $py_row

# each phase's first inverter into its second, and CLAMP's complement into the NOR
proc chain {from targets} {
    global drain at chain
    foreach target $targets {
        set boundary [expr {($at($from) + $at($target)) / 2.0}]
        wire metal3 $drain($from) $chain $boundary $chain
        cut 2 $boundary $chain
        wire metal2 $boundary $chain $at($target) $chain
    }
}
chain INTGN {INTGB}
chain CLAMPN {PRSTR CLAMPB}
chain RSTDN {RSTDB}
chain RSTN {RSTB}

# switches in the NMOS row, with MINTP over MINTN and MRSTD over MRST
set switches {
    MINTN 4 0.5
    MPRST 1 0.5
    MEMPTY 1 0.5
    MCLM 0.5 0.5
    MCLO 2 0.5
    MCLX 0.5 0.25
    MRST 1 1
}
set x $last_driver
set previous $previous_driver
foreach {name w l} $switches {
    set x [next_x $x $previous $l]
    set previous [half_width $l]
    set at($name) $x
    set pad($name) [expr {$l / 2.0 + 0.19}]
    set y($name) [nmos_y $w]
    device n $w $l $x $y($name) 0
    contact $x -0.37
}
foreach {name side stretch} {MINTN -1 0 MINTN 1 0 MPRST -1 0 MPRST 1 -1 MEMPTY -1 0 MEMPTY 1 0 MCLM -1 0 MCLM 1 -1 MCLO -1 0 MCLO 1 0 MCLX -1 -1 MCLX 1 0 MRST -1 -1 MRST 1 -1} {
    contact [expr {$at($name) + $side * $pad($name)}] $y($name) $stretch
}
device p 8 0.5 $at(MINTN) [pmos_y 8] 0
device p 0.5 1 $at(MRST) [pmos_y 0.5] 0
device p 1 0.5 $at(MEMPTY) [pmos_y 1] 0
set top [expr {$channel + 0.37}]
contact $at(MINTN) $top
contact $at(MRST) $top
contact $at(MEMPTY) $top

# gate tracks on Metal4 from the drivers' drains to the switch gates
proc gate {x from to} {
    global track
    wire metal2 $x $from $x $track($to) 0.1
    cut 2 $x $track($to)
    rect metal3 [expr {$x - 0.1}] [expr {$track($to) - 0.4}] [expr {$x + 0.1}] [expr {$track($to) + 0.4}]
    cut 3 $x $track($to)
}
proc track {net from to} {
    global track
    cut 3 $from $track($net)
    wire metal4 $from $track($net) $to $track($net)
}
gate $at(MINTN) -0.37 intg_buf
gate $at(MINTN) $top intg_n
gate $at(MPRST) -0.37 prst_buf
gate $at(MEMPTY) -0.37 empty_buf
gate $at(MEMPTY) $top empty_n
gate $at(PRSTL) -0.37 empty_buf
gate $at(EMPTYL) -0.37 rstd_buf
gate $at(EMPTYR) -0.37 rst_buf
gate $at(EMPTYI) -0.37 empty_n
gate $at(MCLM) -0.37 clamp_n
gate $at(MCLO) -0.37 clamp_buf
gate $at(MCLX) -0.37 clamp_buf
gate $at(MRST) -0.37 rst_buf
gate $at(MRST) $top rstd_buf
track intg_n $drain(INTGN) $at(MINTN)
track intg_buf $drain(INTGB) $at(MINTN)
track prst_buf $drain(PRSTR) $at(MPRST)
track empty_n $drain(EMPTYR) $at(MEMPTY)
track empty_buf $drain(EMPTYI) $at(MEMPTY)
track empty_buf $drain(EMPTYI) $at(PRSTL)
track clamp_n $drain(CLAMPN) $at(MCLM)
track clamp_buf $drain(CLAMPB) $at(MCLX)
track rstd_buf $drain(RSTDB) $at(MRST)
track rst_buf $drain(RSTB) $at(MRST)

# transmission gates: each PMOS's drain and source straight down onto its NMOS's
foreach {name wp} {MINTN 8 MEMPTY 1} {
    set tgate [pmos_y $wp]
    foreach side {-1 1} {
        set tx [expr {$at($name) + $side * $pad($name)}]
        contact $tx $tgate 1
        cut 2 $tx $y($name)
        cut 2 $tx $tgate
        wire metal3 $tx $y($name) $tx $tgate
    }
}

# S kept short and on the side away from the gate tracks: MRST's drain straight up to MRSTD,
# whose source and drain join over its gate
set sx [expr {$at(MRST) + $pad(MRST)}]
set dx [expr {$at(MRST) - $pad(MRST)}]
set dummy [pmos_y 0.5]
foreach x [list $sx $dx] {
    contact $x $dummy
    wire metal2 $x $dummy $x [expr {$dummy + 0.6}]
}
wire metal2 $sx [expr {$dummy + 0.6}] $dx [expr {$dummy + 0.6}]
cut 2 $sx $y(MRST)
cut 2 $sx $dummy
wire metal3 $sx $y(MRST) $sx $dummy

# VS from MRST's source to the ring of MRSTD's own n-well
set ring [expr {$at(MRST) - [half_width 1]}]
set tie [expr {$channel + 0.4}]
cut 2 $dx $y(MRST)
wire metal3 $dx $y(MRST) $dx $chain
wire metal3 $dx $chain $ring $chain
wire metal3 $ring $chain $ring $tie
rect metal1 [expr {$ring - 0.15}] [expr {$channel - 0.08}] [expr {$ring + 0.15}] [expr {$tie + 0.15}]
rect metal2 [expr {$ring - 0.1}] [expr {$tie - 0.15}] [expr {$ring + 0.1}] [expr {$tie + 0.6}]
cut 1 $ring $tie
cut 2 $ring $tie

# drains and sources down to the lower tracks on Metal3
proc down {x y net} {
    global lower
    wire metal2 $x $y $x $lower($net) 0.1
    cut 2 $x $lower($net)
}
down [expr {$at(MINTN) - $pad(MINTN)}] $y(MINTN) P
down [expr {$at(MINTN) + $pad(MINTN)}] $y(MINTN) OUT
down [expr {$at(MPRST) - $pad(MPRST)}] $y(MPRST) P
down [expr {$at(MEMPTY) - $pad(MEMPTY)}] $y(MEMPTY) P
down [expr {$at(MEMPTY) + $pad(MEMPTY)}] $y(MEMPTY) VS
down $dx $y(MRST) VS
down [expr {$at(MCLM) - $pad(MCLM)}] $y(MCLM) clamp_mid
down [expr {$at(MCLO) - $pad(MCLO)}] $y(MCLO) clamp_mid
down [expr {$at(MCLO) + $pad(MCLO)}] $y(MCLO) OUT
down [expr {$at(MCLX) + $pad(MCLX)}] $y(MCLX) clamp_mid
wire metal3 [expr {$at(MINTN) + $pad(MINTN)}] $lower(OUT) [expr {$at(MCLO) + $pad(MCLO)}] $lower(OUT)
wire metal3 [expr {$at(MINTN) - $pad(MINTN)}] $lower(P) [expr {$at(MEMPTY) - $pad(MEMPTY)}] $lower(P)
wire metal3 [expr {$at(MEMPTY) + $pad(MEMPTY)}] $lower(VS) $dx $lower(VS)
wire metal3 [expr {$at(MCLM) - $pad(MCLM)}] $lower(clamp_mid) [expr {$at(MCLX) + $pad(MCLX)}] $lower(clamp_mid)

# supply rails along the ring lines that face the channel
set left [expr {$at(INTGN) - [half_width 0.2]}]
rect metal1 $left -0.08 [expr {$at(MRST) + [half_width 1]}] 0.08
rect metal1 $left [expr {$channel - 0.08}] [expr {$at(MEMPTY) + [half_width 0.5]}] [expr {$channel + 0.08}]

# ports
proc pad_port {name x y index} {
    port_on $name metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
}
port_on S metal3 [expr {$sx - 0.1}] 2.0 [expr {$sx + 0.1}] 2.4 1
pad_port X [expr {$at(MCLX) - $pad(MCLX)}] $y(MCLX) 2
set p [expr {$at(MINTN) - $pad(MINTN)}]
port_on P metal3 $p [expr {$lower(P) - 0.1}] [expr {$p + 0.4}] [expr {$lower(P) + 0.1}] 3
set o [expr {$at(MINTN) + $pad(MINTN)}]
port_on OUT metal3 $o [expr {$lower(OUT) - 0.1}] [expr {$o + 0.4}] [expr {$lower(OUT) + 0.1}] 4
port_on VS metal3 [expr {$ring - 0.1}] 2.0 [expr {$ring + 0.1}] 2.4 5
pad_port VREF [expr {$at(MCLM) + $pad(MCLM)}] $y(MCLM) 6
pad_port VRST [expr {$at(MPRST) + $pad(MPRST)}] $y(MPRST) 7
set index 8
foreach {name first} {RST RSTN RSTD RSTDN CLAMP CLAMPN INTG INTGN} {
    port_on $name metal2 [expr {$at($first) - 0.1}] 0.2 [expr {$at($first) + 0.1}] 0.4 $index
    incr index
}
port_on VDD metal1 $left [expr {$channel - 0.08}] [expr {$left + 0.4}] [expr {$channel + 0.08}] 12
port_on VSS metal1 $left -0.08 [expr {$left + 0.4}] 0.08 13

select clear
gds write switches.gds
quit -noprompt
