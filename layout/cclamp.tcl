# an earlier run's cclamp.mag in this folder would be loaded and drawn over
file delete -force cclamp.mag
load cclamp -silent

# one square plate, for the least perimeter on S and X
set plate [magic::gencell_makecell sg13g2::cap_cmim w 29.385 l 29.385 doports 0]
load cclamp
box values 0 0 0 0
getcell $plate

# top plate to X on TopMetal1, bottom plate to S on Metal5
proc port_on {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $index
}
port_on X metal6 14 14 16.5 16.5 1
port_on S metal5 0 0 0.6 30.59 2

select clear
gds write cclamp.gds
quit -noprompt
