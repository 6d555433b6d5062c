v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=OUT}
C {opin.sym} 800 -40 0 0 {name=p2 lab=AOUT}
C {ipin.sym} -760 -260 0 0 {name=p3 lab=SH}
C {ipin.sym} -760 -420 0 0 {name=p4 lab=PB}
C {iopin.sym} -760 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -760 420 0 0 {name=p6 lab=VSS}
N -760 -260 140 -260 {lab=SH}
T {S/H switch and dummies} -440 -330 0 0 0.3 0.3 {}
T {MSHN 0.5 / 0.5: small gate, since the gate current of its dummy droops H at ff_hot
MSHP 1 / 0.5: conducts near 0.55 V at tt and ff} -440 -220 0 0 0.2 0.2 {}
N -480 -260 -480 0 {lab=SH}
N -480 0 -360 0 {lab=SH}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 0 0 0 {name=MSHN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -320 0 -270 0 {lab=VSS}
C {lab_pin.sym} -270 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 0 2 0 {name=MSHP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -60 0 -110 0 {lab=VDD}
C {lab_pin.sym} -110 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -400 -100 -60 -100 {lab=OUT}
N -320 -30 -320 -100 {lab=OUT}
N -60 -30 -60 -100 {lab=OUT}
N -320 30 -320 100 {lab=H}
N -60 30 -60 100 {lab=H}
N -320 100 580 100 {lab=H}
N 540 100 540 60 {lab=H}
C {lab_pin.sym} 540 60 1 0 {name=l3 sig_type=std_logic lab=H}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 200 0 0 {name=MDN l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
N 40 170 40 100 {lab=H}
N 40 230 40 250 {lab=H}
C {lab_pin.sym} 40 250 0 1 {name=l4 sig_type=std_logic lab=H}
C {lab_pin.sym} 0 200 0 0 {name=l5 sig_type=std_logic lab=sh_n}
N 40 200 90 200 {lab=VSS}
C {lab_pin.sym} 90 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MDP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 170 220 100 {lab=H}
N 220 230 220 250 {lab=H}
C {lab_pin.sym} 220 250 0 1 {name=l7 sig_type=std_logic lab=H}
C {lab_pin.sym} 180 200 0 0 {name=l8 sig_type=std_logic lab=SH}
N 220 200 270 200 {lab=VDD}
C {lab_pin.sym} 270 200 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {MDN 0.25 / 0.5 and MDP 0.5 / 0.5: half of MSHN and MSHP,
on the opposite phase, so that they take back the channel charge} -40 300 0 0 0.2 0.2 {}
T {SH complement} 120 -380 0 0 0.3 0.3 {}
T {MPISH 1 / 0.2 and MNISH 0.5 / 0.2: smallest drive, PMOS twice the NMOS for even edges} 120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=MPISH l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -80 0 0 {name=MNISH l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 140 -260 140 -200 {lab=SH}
N 160 -200 140 -200 {lab=SH}
N 140 -200 140 -80 {lab=SH}
N 140 -80 160 -80 {lab=SH}
N 200 -170 200 -110 {lab=sh_n}
N 200 -140 400 -140 {lab=sh_n}
N 400 -140 400 0 {lab=sh_n}
N 400 0 -20 0 {lab=sh_n}
N 400 0 400 40 {lab=sh_n}
C {lab_pin.sym} 400 40 0 1 {name=l10 sig_type=std_logic lab=sh_n}
N 200 -230 200 -250 {lab=VDD}
C {lab_pin.sym} 200 -250 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 200 -200 250 -200 {lab=VDD}
C {lab_pin.sym} 250 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
N 200 -50 200 -30 {lab=VSS}
C {lab_pin.sym} 200 -30 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 200 -80 250 -80 {lab=VSS}
C {lab_pin.sym} 250 -80 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {hold capacitor} 320 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 340 200 0 0 {name=CH model=cap_cmim w=25.765e-6 l=25.77e-6 m=1 spiceprefix=X}
N 340 170 340 100 {lab=H}
N 340 230 340 250 {lab=VSS}
C {lab_pin.sym} 340 250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 200 0 0 {name=CWH model=cparasitic C=10f spiceprefix=X}
N 460 170 460 100 {lab=H}
N 460 230 460 250 {lab=VSS}
C {lab_pin.sym} 460 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {CH 1 pF with its perimeter, Metal5 bottom plate on VSS
CWH 10 fF: about 140 um of Metal2 at 0.07 fF/um from the switch
to CH and the 20 gate fingers of MF (estimate)} 320 340 0 0 0.2 0.2 {}
T {follower} 720 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MF l=2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
N 620 130 620 250 {lab=VSS}
C {lab_pin.sym} 620 250 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 620 70 620 -40 {lab=AOUT}
N 620 100 670 100 {lab=AOUT}
N 670 100 670 -40 {lab=AOUT}
N 620 -40 800 -40 {lab=AOUT}
T {MF 200 / 2, 20 fingers: weak inversion keeps |VGS| under 0.40 V
at ss_cold, own n-well tied to AOUT} 720 180 0 0 0.2 0.2 {}
T {current source} 720 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MB l=8u w=56u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.8p ad=10.4p ps=73.6u pd=60.8u}
N 620 -130 620 -40 {lab=AOUT}
N 620 -190 620 -210 {lab=VDD}
C {lab_pin.sym} 620 -210 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 620 -160 670 -160 {lab=VDD}
C {lab_pin.sym} 670 -160 0 1 {name=l19 sig_type=std_logic lab=VDD}
N -760 -420 540 -420 {lab=PB}
N 540 -420 940 -420 {lab=PB}
N 940 -420 940 -340 {lab=PB}
N 940 -340 980 -340 {lab=PB}
N 580 -160 540 -160 {lab=pbl}
N 540 -160 540 -110 {lab=pbl}
N 540 -110 1300 -110 {lab=pbl}
N 1300 -110 1300 -290 {lab=pbl}
N 1300 -290 1220 -290 {lab=pbl}
T {MB 56 / 8, 7 fingers: seven copies of MBD, 1.5 uA at tt,
as each local mirror runs its copy at a larger drain voltage than
its diode and gains about 20 % in weak inversion} 720 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -340 0 0 {name=MBU l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 1020 -370 1020 -390 {lab=VDD}
C {lab_pin.sym} 1020 -390 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 1020 -340 1060 -340 {lab=VDD}
C {lab_pin.sym} 1060 -340 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1020 -310 1020 -270 {lab=nbl}
N 1020 -270 1020 -230 {lab=nbl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MBN l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 980 -200 950 -200 {lab=nbl}
N 950 -200 950 -270 {lab=nbl}
N 950 -270 1020 -270 {lab=nbl}
N 1020 -270 1120 -270 {lab=nbl}
N 1120 -270 1120 -200 {lab=nbl}
N 1120 -200 1180 -200 {lab=nbl}
N 1020 -170 1020 -150 {lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1020 -200 1060 -200 {lab=VSS}
C {lab_pin.sym} 1060 -200 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MBM l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 1220 -170 1220 -150 {lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1220 -200 1260 -200 {lab=VSS}
C {lab_pin.sym} 1260 -200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -340 0 0 {name=MBD l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 1220 -370 1220 -390 {lab=VDD}
C {lab_pin.sym} 1220 -390 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 1220 -340 1260 -340 {lab=VDD}
C {lab_pin.sym} 1260 -340 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1220 -310 1220 -290 {lab=pbl}
N 1220 -290 1220 -230 {lab=pbl}
N 1180 -340 1150 -340 {lab=pbl}
N 1150 -340 1150 -290 {lab=pbl}
N 1150 -290 1220 -290 {lab=pbl}
C {lab_wire.sym} 1080 -270 0 0 {name=l38 sig_type=std_logic lab=nbl}
C {lab_wire.sym} 900 -110 0 0 {name=l39 sig_type=std_logic lab=pbl}
T {local bias} 1000 -480 0 0 0.3 0.3 {}
T {MBU, MBN, MBM, MBD 8 / 8: one reference unit each, so that PB
carries only MBU's gate and the AOUT steps that MB's gate-drain
capacitance couples stay on pbl instead of moving the op-amp
and the injection boosters} 1000 -560 0 0 0.2 0.2 {}
