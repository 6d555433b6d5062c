v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=S}
C {iopin.sym} -200 20 0 0 {name=p2 lab=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CC model=cap_cmim w=29.385e-6 l=29.385e-6 m=1 spiceprefix=X}
N 200 -30 200 -50 {lab=X}
C {lab_pin.sym} 200 -50 0 0 {name=l1 sig_type=std_logic lab=X}
N 200 30 200 50 {lab=S}
C {lab_pin.sym} 200 50 0 0 {name=l2 sig_type=std_logic lab=S}
T {top plate on X, so the Metal5 substrate parasitic sits on S and not on the op-amp input} 260 -30 0 0 0.2 0.2 {}
