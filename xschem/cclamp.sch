v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 80 0 1 {name=p1 lab=S}
C {iopin.sym} -100 -80 0 1 {name=p2 lab=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CC model=cap_cmim w=29.385e-6 l=29.385e-6 m=1 spiceprefix=X}
N -100 -80 200 -80 {lab=X}
N 200 -80 200 -30 {lab=X}
N -100 80 200 80 {lab=S}
N 200 80 200 30 {lab=S}
T {clamp capacitor} 120 -140 0 0 0.3 0.3 {}
T {1.3 pF, equal to Cint at code 16, so that\nthe feedback factor stays near 0.5, one square\nplate for the least perimeter} 240 -60 0 0 0.2 0.2 {}
T {top plate on X, so the Metal5 substrate\nparasitic sits on S and not on the op-amp input} 240 20 0 0 0.2 0.2 {}
