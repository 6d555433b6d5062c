v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=S}
C {iopin.sym} -200 20 0 0 {name=p2 lab=P}
C {iopin.sym} -200 40 0 0 {name=p3 lab=VRST}
C {ipin.sym} -200 60 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -200 80 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -200 100 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -200 120 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -200 140 0 0 {name=p8 lab=TRIM0}
C {iopin.sym} -200 160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 180 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CBASE model=cap_cmim w=26.93e-6 l=26.925e-6 m=1 spiceprefix=X}
N 200 -30 200 -50 {lab=S}
C {lab_pin.sym} 200 -50 0 0 {name=l1 sig_type=std_logic lab=S}
N 200 30 200 50 {lab=P}
C {lab_pin.sym} 200 50 0 0 {name=l2 sig_type=std_logic lab=P}
T {1.092 pF with perimeter, Metal5 bottom plate on P} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CT0 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
N 200 170 200 150 {lab=S}
C {lab_pin.sym} 200 150 0 0 {name=l3 sig_type=std_logic lab=S}
N 200 230 200 250 {lab=plate0}
C {lab_pin.sym} 200 250 0 0 {name=l4 sig_type=std_logic lab=plate0}
T {13 fF with perimeter} 260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 370 220 350 {lab=P}
C {lab_pin.sym} 220 350 0 0 {name=l5 sig_type=std_logic lab=P}
N 180 400 160 400 {lab=TRIM0}
C {lab_pin.sym} 160 400 0 0 {name=l6 sig_type=std_logic lab=TRIM0}
N 220 430 220 450 {lab=plate0}
C {lab_pin.sym} 220 450 0 0 {name=l7 sig_type=std_logic lab=plate0}
N 220 400 240 400 {lab=VSS}
C {lab_pin.sym} 240 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {static, long enough to conduct up to 0.55 V at ss} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPP0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 220 630 220 650 {lab=P}
C {lab_pin.sym} 220 650 0 0 {name=l9 sig_type=std_logic lab=P}
N 180 600 160 600 {lab=trim0_n}
C {lab_pin.sym} 160 600 0 0 {name=l10 sig_type=std_logic lab=trim0_n}
N 220 570 220 550 {lab=plate0}
C {lab_pin.sym} 220 550 0 0 {name=l11 sig_type=std_logic lab=plate0}
N 220 600 240 600 {lab=VDD}
C {lab_pin.sym} 240 600 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {completes the transmission gate near 0.55 V} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNR0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 770 220 750 {lab=plate0}
C {lab_pin.sym} 220 750 0 0 {name=l13 sig_type=std_logic lab=plate0}
N 180 800 160 800 {lab=trim0_n}
C {lab_pin.sym} 160 800 0 0 {name=l14 sig_type=std_logic lab=trim0_n}
N 220 830 220 850 {lab=VRST}
C {lab_pin.sym} 220 850 0 0 {name=l15 sig_type=std_logic lab=VRST}
N 220 800 240 800 {lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {VRST is 0.18 V, so an NMOS alone suffices} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNIT0 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 970 220 950 {lab=trim0_n}
C {lab_pin.sym} 220 950 0 0 {name=l17 sig_type=std_logic lab=trim0_n}
N 180 1000 160 1000 {lab=TRIM0}
C {lab_pin.sym} 160 1000 0 0 {name=l18 sig_type=std_logic lab=TRIM0}
N 220 1030 220 1050 {lab=VSS}
C {lab_pin.sym} 220 1050 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 220 1000 240 1000 {lab=VSS}
C {lab_pin.sym} 240 1000 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MPIT0 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 30 640 50 {lab=trim0_n}
C {lab_pin.sym} 640 50 0 0 {name=l21 sig_type=std_logic lab=trim0_n}
N 600 0 580 0 {lab=TRIM0}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=TRIM0}
N 640 -30 640 -50 {lab=VDD}
C {lab_pin.sym} 640 -50 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 640 0 660 0 {lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 680 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 200 0 0 {name=CT1 model=cap_cmim w=4.11e-6 l=4.11e-6 m=1 spiceprefix=X}
N 620 170 620 150 {lab=S}
C {lab_pin.sym} 620 150 0 0 {name=l25 sig_type=std_logic lab=S}
N 620 230 620 250 {lab=plate1}
C {lab_pin.sym} 620 250 0 0 {name=l26 sig_type=std_logic lab=plate1}
T {26 fF with perimeter} 680 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MNP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 370 640 350 {lab=P}
C {lab_pin.sym} 640 350 0 0 {name=l27 sig_type=std_logic lab=P}
N 600 400 580 400 {lab=TRIM1}
C {lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=TRIM1}
N 640 430 640 450 {lab=plate1}
C {lab_pin.sym} 640 450 0 0 {name=l29 sig_type=std_logic lab=plate1}
N 640 400 660 400 {lab=VSS}
C {lab_pin.sym} 660 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {static, long enough to conduct up to 0.55 V at ss} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MPP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 640 630 640 650 {lab=P}
C {lab_pin.sym} 640 650 0 0 {name=l31 sig_type=std_logic lab=P}
N 600 600 580 600 {lab=trim1_n}
C {lab_pin.sym} 580 600 0 0 {name=l32 sig_type=std_logic lab=trim1_n}
N 640 570 640 550 {lab=plate1}
C {lab_pin.sym} 640 550 0 0 {name=l33 sig_type=std_logic lab=plate1}
N 640 600 660 600 {lab=VDD}
C {lab_pin.sym} 660 600 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {completes the transmission gate near 0.55 V} 680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MNR1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 770 640 750 {lab=plate1}
C {lab_pin.sym} 640 750 0 0 {name=l35 sig_type=std_logic lab=plate1}
N 600 800 580 800 {lab=trim1_n}
C {lab_pin.sym} 580 800 0 0 {name=l36 sig_type=std_logic lab=trim1_n}
N 640 830 640 850 {lab=VRST}
C {lab_pin.sym} 640 850 0 0 {name=l37 sig_type=std_logic lab=VRST}
N 640 800 660 800 {lab=VSS}
C {lab_pin.sym} 660 800 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {VRST is 0.18 V, so an NMOS alone suffices} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1000 0 0 {name=MNIT1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 640 970 640 950 {lab=trim1_n}
C {lab_pin.sym} 640 950 0 0 {name=l39 sig_type=std_logic lab=trim1_n}
N 600 1000 580 1000 {lab=TRIM1}
C {lab_pin.sym} 580 1000 0 0 {name=l40 sig_type=std_logic lab=TRIM1}
N 640 1030 640 1050 {lab=VSS}
C {lab_pin.sym} 640 1050 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 640 1000 660 1000 {lab=VSS}
C {lab_pin.sym} 660 1000 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 680 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPIT1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1060 30 1060 50 {lab=trim1_n}
C {lab_pin.sym} 1060 50 0 0 {name=l43 sig_type=std_logic lab=trim1_n}
N 1020 0 1000 0 {lab=TRIM1}
C {lab_pin.sym} 1000 0 0 0 {name=l44 sig_type=std_logic lab=TRIM1}
N 1060 -30 1060 -50 {lab=VDD}
C {lab_pin.sym} 1060 -50 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 1060 0 1080 0 {lab=VDD}
C {lab_pin.sym} 1080 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 1100 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CT2 model=cap_cmim w=5.835e-6 l=5.835e-6 m=1 spiceprefix=X}
N 1040 170 1040 150 {lab=S}
C {lab_pin.sym} 1040 150 0 0 {name=l47 sig_type=std_logic lab=S}
N 1040 230 1040 250 {lab=plate2}
C {lab_pin.sym} 1040 250 0 0 {name=l48 sig_type=std_logic lab=plate2}
T {52 fF with perimeter} 1100 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1060 370 1060 350 {lab=P}
C {lab_pin.sym} 1060 350 0 0 {name=l49 sig_type=std_logic lab=P}
N 1020 400 1000 400 {lab=TRIM2}
C {lab_pin.sym} 1000 400 0 0 {name=l50 sig_type=std_logic lab=TRIM2}
N 1060 430 1060 450 {lab=plate2}
C {lab_pin.sym} 1060 450 0 0 {name=l51 sig_type=std_logic lab=plate2}
N 1060 400 1080 400 {lab=VSS}
C {lab_pin.sym} 1080 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {static, long enough to conduct up to 0.55 V at ss} 1100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MPP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1060 630 1060 650 {lab=P}
C {lab_pin.sym} 1060 650 0 0 {name=l53 sig_type=std_logic lab=P}
N 1020 600 1000 600 {lab=trim2_n}
C {lab_pin.sym} 1000 600 0 0 {name=l54 sig_type=std_logic lab=trim2_n}
N 1060 570 1060 550 {lab=plate2}
C {lab_pin.sym} 1060 550 0 0 {name=l55 sig_type=std_logic lab=plate2}
N 1060 600 1080 600 {lab=VDD}
C {lab_pin.sym} 1080 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {completes the transmission gate near 0.55 V} 1100 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNR2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1060 770 1060 750 {lab=plate2}
C {lab_pin.sym} 1060 750 0 0 {name=l57 sig_type=std_logic lab=plate2}
N 1020 800 1000 800 {lab=trim2_n}
C {lab_pin.sym} 1000 800 0 0 {name=l58 sig_type=std_logic lab=trim2_n}
N 1060 830 1060 850 {lab=VRST}
C {lab_pin.sym} 1060 850 0 0 {name=l59 sig_type=std_logic lab=VRST}
N 1060 800 1080 800 {lab=VSS}
C {lab_pin.sym} 1080 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {VRST is 0.18 V, so an NMOS alone suffices} 1100 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MNIT2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1060 970 1060 950 {lab=trim2_n}
C {lab_pin.sym} 1060 950 0 0 {name=l61 sig_type=std_logic lab=trim2_n}
N 1020 1000 1000 1000 {lab=TRIM2}
C {lab_pin.sym} 1000 1000 0 0 {name=l62 sig_type=std_logic lab=TRIM2}
N 1060 1030 1060 1050 {lab=VSS}
C {lab_pin.sym} 1060 1050 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 1060 1000 1080 1000 {lab=VSS}
C {lab_pin.sym} 1080 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 1100 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MPIT2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1480 30 1480 50 {lab=trim2_n}
C {lab_pin.sym} 1480 50 0 0 {name=l65 sig_type=std_logic lab=trim2_n}
N 1440 0 1420 0 {lab=TRIM2}
C {lab_pin.sym} 1420 0 0 0 {name=l66 sig_type=std_logic lab=TRIM2}
N 1480 -30 1480 -50 {lab=VDD}
C {lab_pin.sym} 1480 -50 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 1480 0 1500 0 {lab=VDD}
C {lab_pin.sym} 1500 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 1520 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 200 0 0 {name=CT3 model=cap_cmim w=8.275e-6 l=8.27e-6 m=1 spiceprefix=X}
N 1460 170 1460 150 {lab=S}
C {lab_pin.sym} 1460 150 0 0 {name=l69 sig_type=std_logic lab=S}
N 1460 230 1460 250 {lab=plate3}
C {lab_pin.sym} 1460 250 0 0 {name=l70 sig_type=std_logic lab=plate3}
T {104 fF with perimeter} 1520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 0 {name=MNP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1480 370 1480 350 {lab=P}
C {lab_pin.sym} 1480 350 0 0 {name=l71 sig_type=std_logic lab=P}
N 1440 400 1420 400 {lab=TRIM3}
C {lab_pin.sym} 1420 400 0 0 {name=l72 sig_type=std_logic lab=TRIM3}
N 1480 430 1480 450 {lab=plate3}
C {lab_pin.sym} 1480 450 0 0 {name=l73 sig_type=std_logic lab=plate3}
N 1480 400 1500 400 {lab=VSS}
C {lab_pin.sym} 1500 400 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {static, long enough to conduct up to 0.55 V at ss} 1520 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 600 0 0 {name=MPP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1480 630 1480 650 {lab=P}
C {lab_pin.sym} 1480 650 0 0 {name=l75 sig_type=std_logic lab=P}
N 1440 600 1420 600 {lab=trim3_n}
C {lab_pin.sym} 1420 600 0 0 {name=l76 sig_type=std_logic lab=trim3_n}
N 1480 570 1480 550 {lab=plate3}
C {lab_pin.sym} 1480 550 0 0 {name=l77 sig_type=std_logic lab=plate3}
N 1480 600 1500 600 {lab=VDD}
C {lab_pin.sym} 1500 600 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {completes the transmission gate near 0.55 V} 1520 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=MNR3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1480 770 1480 750 {lab=plate3}
C {lab_pin.sym} 1480 750 0 0 {name=l79 sig_type=std_logic lab=plate3}
N 1440 800 1420 800 {lab=trim3_n}
C {lab_pin.sym} 1420 800 0 0 {name=l80 sig_type=std_logic lab=trim3_n}
N 1480 830 1480 850 {lab=VRST}
C {lab_pin.sym} 1480 850 0 0 {name=l81 sig_type=std_logic lab=VRST}
N 1480 800 1500 800 {lab=VSS}
C {lab_pin.sym} 1500 800 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {VRST is 0.18 V, so an NMOS alone suffices} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=MNIT3 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1480 970 1480 950 {lab=trim3_n}
C {lab_pin.sym} 1480 950 0 0 {name=l83 sig_type=std_logic lab=trim3_n}
N 1440 1000 1420 1000 {lab=TRIM3}
C {lab_pin.sym} 1420 1000 0 0 {name=l84 sig_type=std_logic lab=TRIM3}
N 1480 1030 1480 1050 {lab=VSS}
C {lab_pin.sym} 1480 1050 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 1480 1000 1500 1000 {lab=VSS}
C {lab_pin.sym} 1500 1000 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 1520 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MPIT3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1900 30 1900 50 {lab=trim3_n}
C {lab_pin.sym} 1900 50 0 0 {name=l87 sig_type=std_logic lab=trim3_n}
N 1860 0 1840 0 {lab=TRIM3}
C {lab_pin.sym} 1840 0 0 0 {name=l88 sig_type=std_logic lab=TRIM3}
N 1900 -30 1900 -50 {lab=VDD}
C {lab_pin.sym} 1900 -50 0 0 {name=l89 sig_type=std_logic lab=VDD}
N 1900 0 1920 0 {lab=VDD}
C {lab_pin.sym} 1920 0 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 1940 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 200 0 0 {name=CT4 model=cap_cmim w=11.72e-6 l=11.725e-6 m=1 spiceprefix=X}
N 1880 170 1880 150 {lab=S}
C {lab_pin.sym} 1880 150 0 0 {name=l91 sig_type=std_logic lab=S}
N 1880 230 1880 250 {lab=plate4}
C {lab_pin.sym} 1880 250 0 0 {name=l92 sig_type=std_logic lab=plate4}
T {208 fF with perimeter} 1940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 400 0 0 {name=MNP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1900 370 1900 350 {lab=P}
C {lab_pin.sym} 1900 350 0 0 {name=l93 sig_type=std_logic lab=P}
N 1860 400 1840 400 {lab=TRIM4}
C {lab_pin.sym} 1840 400 0 0 {name=l94 sig_type=std_logic lab=TRIM4}
N 1900 430 1900 450 {lab=plate4}
C {lab_pin.sym} 1900 450 0 0 {name=l95 sig_type=std_logic lab=plate4}
N 1900 400 1920 400 {lab=VSS}
C {lab_pin.sym} 1920 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {static, long enough to conduct up to 0.55 V at ss} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=MPP4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1900 630 1900 650 {lab=P}
C {lab_pin.sym} 1900 650 0 0 {name=l97 sig_type=std_logic lab=P}
N 1860 600 1840 600 {lab=trim4_n}
C {lab_pin.sym} 1840 600 0 0 {name=l98 sig_type=std_logic lab=trim4_n}
N 1900 570 1900 550 {lab=plate4}
C {lab_pin.sym} 1900 550 0 0 {name=l99 sig_type=std_logic lab=plate4}
N 1900 600 1920 600 {lab=VDD}
C {lab_pin.sym} 1920 600 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {completes the transmission gate near 0.55 V} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 800 0 0 {name=MNR4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1900 770 1900 750 {lab=plate4}
C {lab_pin.sym} 1900 750 0 0 {name=l101 sig_type=std_logic lab=plate4}
N 1860 800 1840 800 {lab=trim4_n}
C {lab_pin.sym} 1840 800 0 0 {name=l102 sig_type=std_logic lab=trim4_n}
N 1900 830 1900 850 {lab=VRST}
C {lab_pin.sym} 1900 850 0 0 {name=l103 sig_type=std_logic lab=VRST}
N 1900 800 1920 800 {lab=VSS}
C {lab_pin.sym} 1920 800 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {VRST is 0.18 V, so an NMOS alone suffices} 1940 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MNIT4 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1900 970 1900 950 {lab=trim4_n}
C {lab_pin.sym} 1900 950 0 0 {name=l105 sig_type=std_logic lab=trim4_n}
N 1860 1000 1840 1000 {lab=TRIM4}
C {lab_pin.sym} 1840 1000 0 0 {name=l106 sig_type=std_logic lab=TRIM4}
N 1900 1030 1900 1050 {lab=VSS}
C {lab_pin.sym} 1900 1050 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 1900 1000 1920 1000 {lab=VSS}
C {lab_pin.sym} 1920 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 1940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPIT4 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 2320 30 2320 50 {lab=trim4_n}
C {lab_pin.sym} 2320 50 0 0 {name=l109 sig_type=std_logic lab=trim4_n}
N 2280 0 2260 0 {lab=TRIM4}
C {lab_pin.sym} 2260 0 0 0 {name=l110 sig_type=std_logic lab=TRIM4}
N 2320 -30 2320 -50 {lab=VDD}
C {lab_pin.sym} 2320 -50 0 0 {name=l111 sig_type=std_logic lab=VDD}
N 2320 0 2340 0 {lab=VDD}
C {lab_pin.sym} 2340 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 2360 -30 0 0 0.2 0.2 {}
