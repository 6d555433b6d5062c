v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=OUT}
C {opin.sym} -200 20 0 0 {name=p2 lab=AOUT}
C {ipin.sym} -200 40 0 0 {name=p3 lab=SH}
C {ipin.sym} -200 60 0 0 {name=p4 lab=PB}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNISH l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 -30 220 -50 {lab=sh_n}
C {lab_pin.sym} 220 -50 0 0 {name=l1 sig_type=std_logic lab=sh_n}
N 180 0 160 0 {lab=SH}
C {lab_pin.sym} 160 0 0 0 {name=l2 sig_type=std_logic lab=SH}
N 220 30 220 50 {lab=VSS}
C {lab_pin.sym} 220 50 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPISH l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 230 220 250 {lab=sh_n}
C {lab_pin.sym} 220 250 0 0 {name=l5 sig_type=std_logic lab=sh_n}
N 180 200 160 200 {lab=SH}
C {lab_pin.sym} 160 200 0 0 {name=l6 sig_type=std_logic lab=SH}
N 220 170 220 150 {lab=VDD}
C {lab_pin.sym} 220 150 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 220 200 240 200 {lab=VDD}
C {lab_pin.sym} 240 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MSHN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 370 220 350 {lab=OUT}
C {lab_pin.sym} 220 350 0 0 {name=l9 sig_type=std_logic lab=OUT}
N 180 400 160 400 {lab=SH}
C {lab_pin.sym} 160 400 0 0 {name=l10 sig_type=std_logic lab=SH}
N 220 430 220 450 {lab=H}
C {lab_pin.sym} 220 450 0 0 {name=l11 sig_type=std_logic lab=H}
N 220 400 240 400 {lab=VSS}
C {lab_pin.sym} 240 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {small gate area, since the dummy gate current droops H at ff_hot} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MSHP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 630 220 650 {lab=OUT}
C {lab_pin.sym} 220 650 0 0 {name=l13 sig_type=std_logic lab=OUT}
N 180 600 160 600 {lab=sh_n}
C {lab_pin.sym} 160 600 0 0 {name=l14 sig_type=std_logic lab=sh_n}
N 220 570 220 550 {lab=H}
C {lab_pin.sym} 220 550 0 0 {name=l15 sig_type=std_logic lab=H}
N 220 600 240 600 {lab=VDD}
C {lab_pin.sym} 240 600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {helps near 0.55 V at tt and ff} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MDN l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
N 220 770 220 750 {lab=H}
C {lab_pin.sym} 220 750 0 0 {name=l17 sig_type=std_logic lab=H}
N 180 800 160 800 {lab=sh_n}
C {lab_pin.sym} 160 800 0 0 {name=l18 sig_type=std_logic lab=sh_n}
N 220 830 220 850 {lab=H}
C {lab_pin.sym} 220 850 0 0 {name=l19 sig_type=std_logic lab=H}
N 220 800 240 800 {lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {half-size dummy} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MDP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 1030 220 1050 {lab=H}
C {lab_pin.sym} 220 1050 0 0 {name=l21 sig_type=std_logic lab=H}
N 180 1000 160 1000 {lab=SH}
C {lab_pin.sym} 160 1000 0 0 {name=l22 sig_type=std_logic lab=SH}
N 220 970 220 950 {lab=H}
C {lab_pin.sym} 220 950 0 0 {name=l23 sig_type=std_logic lab=H}
N 220 1000 240 1000 {lab=VDD}
C {lab_pin.sym} 240 1000 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {half-size dummy} 260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CH model=cap_cmim w=25.765e-6 l=25.77e-6 m=1 spiceprefix=X}
N 620 -30 620 -50 {lab=H}
C {lab_pin.sym} 620 -50 0 0 {name=l25 sig_type=std_logic lab=H}
N 620 30 620 50 {lab=VSS}
C {lab_pin.sym} 620 50 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {1 pF hold capacitor, Metal5 bottom plate on VSS} 680 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 200 0 0 {name=CWH model=cparasitic C=10f spiceprefix=X}
N 620 170 620 150 {lab=H}
C {lab_pin.sym} 620 150 0 0 {name=l27 sig_type=std_logic lab=H}
N 620 230 620 250 {lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {wire load} 680 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=MF l=2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=41p ad=38p ps=228.2u pd=207.6u}
N 640 430 640 450 {lab=VSS}
C {lab_pin.sym} 640 450 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 600 400 580 400 {lab=H}
C {lab_pin.sym} 580 400 0 0 {name=l30 sig_type=std_logic lab=H}
N 640 370 640 350 {lab=AOUT}
C {lab_pin.sym} 640 350 0 0 {name=l31 sig_type=std_logic lab=AOUT}
N 640 400 660 400 {lab=AOUT}
C {lab_pin.sym} 660 400 0 1 {name=l32 sig_type=std_logic lab=AOUT}
T {weak inversion keeps VGS under 0.40 V at ss_cold, well tied to AOUT} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MB l=20u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 640 630 640 650 {lab=AOUT}
C {lab_pin.sym} 640 650 0 0 {name=l33 sig_type=std_logic lab=AOUT}
N 600 600 580 600 {lab=PB}
C {lab_pin.sym} 580 600 0 0 {name=l34 sig_type=std_logic lab=PB}
N 640 570 640 550 {lab=VDD}
C {lab_pin.sym} 640 550 0 0 {name=l35 sig_type=std_logic lab=VDD}
N 640 600 660 600 {lab=VDD}
C {lab_pin.sym} 660 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {7.5 times a 4 um by 20 um diode, 1.5 uA from 200 nA, change W to change the ratio} 680 570 0 0 0.2 0.2 {}
