v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=S}
C {iopin.sym} -200 20 0 0 {name=p2 lab=X}
C {iopin.sym} -200 40 0 0 {name=p3 lab=P}
C {iopin.sym} -200 60 0 0 {name=p4 lab=OUT}
C {iopin.sym} -200 70 0 0 {name=p13 lab=VS}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VREF}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VRST}
C {ipin.sym} -200 120 0 0 {name=p7 lab=RST}
C {ipin.sym} -200 140 0 0 {name=p8 lab=RSTD}
C {ipin.sym} -200 160 0 0 {name=p9 lab=CLAMP}
C {ipin.sym} -200 180 0 0 {name=p10 lab=INTG}
C {iopin.sym} -200 200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 220 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNIRSTN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 -30 220 -50 {lab=rst_n}
C {lab_pin.sym} 220 -50 0 0 {name=l1 sig_type=std_logic lab=rst_n}
N 180 0 160 0 {lab=RST}
C {lab_pin.sym} 160 0 0 0 {name=l2 sig_type=std_logic lab=RST}
N 220 30 220 50 {lab=VSS}
C {lab_pin.sym} 220 50 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPIRSTN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 230 220 250 {lab=rst_n}
C {lab_pin.sym} 220 250 0 0 {name=l5 sig_type=std_logic lab=rst_n}
N 180 200 160 200 {lab=RST}
C {lab_pin.sym} 160 200 0 0 {name=l6 sig_type=std_logic lab=RST}
N 220 170 220 150 {lab=VDD}
C {lab_pin.sym} 220 150 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 220 200 240 200 {lab=VDD}
C {lab_pin.sym} 240 200 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNIRSTB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 370 220 350 {lab=rst_buf}
C {lab_pin.sym} 220 350 0 0 {name=l9 sig_type=std_logic lab=rst_buf}
N 180 400 160 400 {lab=rst_n}
C {lab_pin.sym} 160 400 0 0 {name=l10 sig_type=std_logic lab=rst_n}
N 220 430 220 450 {lab=VSS}
C {lab_pin.sym} 220 450 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 220 400 240 400 {lab=VSS}
C {lab_pin.sym} 240 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPIRSTB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 630 220 650 {lab=rst_buf}
C {lab_pin.sym} 220 650 0 0 {name=l13 sig_type=std_logic lab=rst_buf}
N 180 600 160 600 {lab=rst_n}
C {lab_pin.sym} 160 600 0 0 {name=l14 sig_type=std_logic lab=rst_n}
N 220 570 220 550 {lab=VDD}
C {lab_pin.sym} 220 550 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 220 600 240 600 {lab=VDD}
C {lab_pin.sym} 240 600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNIRSTDN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 220 770 220 750 {lab=rstd_n}
C {lab_pin.sym} 220 750 0 0 {name=l17 sig_type=std_logic lab=rstd_n}
N 180 800 160 800 {lab=RSTD}
C {lab_pin.sym} 160 800 0 0 {name=l18 sig_type=std_logic lab=RSTD}
N 220 830 220 850 {lab=VSS}
C {lab_pin.sym} 220 850 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 220 800 240 800 {lab=VSS}
C {lab_pin.sym} 240 800 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPIRSTDN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 1030 220 1050 {lab=rstd_n}
C {lab_pin.sym} 220 1050 0 0 {name=l21 sig_type=std_logic lab=rstd_n}
N 180 1000 160 1000 {lab=RSTD}
C {lab_pin.sym} 160 1000 0 0 {name=l22 sig_type=std_logic lab=RSTD}
N 220 970 220 950 {lab=VDD}
C {lab_pin.sym} 220 950 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 220 1000 240 1000 {lab=VDD}
C {lab_pin.sym} 240 1000 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MNIRSTDB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 640 -30 640 -50 {lab=rstd_buf}
C {lab_pin.sym} 640 -50 0 0 {name=l25 sig_type=std_logic lab=rstd_buf}
N 600 0 580 0 {lab=rstd_n}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=rstd_n}
N 640 30 640 50 {lab=VSS}
C {lab_pin.sym} 640 50 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 640 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 680 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=MPIRSTDB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 230 640 250 {lab=rstd_buf}
C {lab_pin.sym} 640 250 0 0 {name=l29 sig_type=std_logic lab=rstd_buf}
N 600 200 580 200 {lab=rstd_n}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=rstd_n}
N 640 170 640 150 {lab=VDD}
C {lab_pin.sym} 640 150 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 640 200 660 200 {lab=VDD}
C {lab_pin.sym} 660 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 680 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=MNICLAMPN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 640 370 640 350 {lab=clamp_n}
C {lab_pin.sym} 640 350 0 0 {name=l33 sig_type=std_logic lab=clamp_n}
N 600 400 580 400 {lab=CLAMP}
C {lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=CLAMP}
N 640 430 640 450 {lab=VSS}
C {lab_pin.sym} 640 450 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 640 400 660 400 {lab=VSS}
C {lab_pin.sym} 660 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=MPICLAMPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 630 640 650 {lab=clamp_n}
C {lab_pin.sym} 640 650 0 0 {name=l37 sig_type=std_logic lab=clamp_n}
N 600 600 580 600 {lab=CLAMP}
C {lab_pin.sym} 580 600 0 0 {name=l38 sig_type=std_logic lab=CLAMP}
N 640 570 640 550 {lab=VDD}
C {lab_pin.sym} 640 550 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 640 600 660 600 {lab=VDD}
C {lab_pin.sym} 660 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MNICLAMPB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 640 770 640 750 {lab=clamp_buf}
C {lab_pin.sym} 640 750 0 0 {name=l41 sig_type=std_logic lab=clamp_buf}
N 600 800 580 800 {lab=clamp_n}
C {lab_pin.sym} 580 800 0 0 {name=l42 sig_type=std_logic lab=clamp_n}
N 640 830 640 850 {lab=VSS}
C {lab_pin.sym} 640 850 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 640 800 660 800 {lab=VSS}
C {lab_pin.sym} 660 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MPICLAMPB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 640 1030 640 1050 {lab=clamp_buf}
C {lab_pin.sym} 640 1050 0 0 {name=l45 sig_type=std_logic lab=clamp_buf}
N 600 1000 580 1000 {lab=clamp_n}
C {lab_pin.sym} 580 1000 0 0 {name=l46 sig_type=std_logic lab=clamp_n}
N 640 970 640 950 {lab=VDD}
C {lab_pin.sym} 640 950 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 640 1000 660 1000 {lab=VDD}
C {lab_pin.sym} 660 1000 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 680 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNIINTGN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1060 -30 1060 -50 {lab=intg_n}
C {lab_pin.sym} 1060 -50 0 0 {name=l49 sig_type=std_logic lab=intg_n}
N 1020 0 1000 0 {lab=INTG}
C {lab_pin.sym} 1000 0 0 0 {name=l50 sig_type=std_logic lab=INTG}
N 1060 30 1060 50 {lab=VSS}
C {lab_pin.sym} 1060 50 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1060 0 1080 0 {lab=VSS}
C {lab_pin.sym} 1080 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 1100 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MPIINTGN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1060 230 1060 250 {lab=intg_n}
C {lab_pin.sym} 1060 250 0 0 {name=l53 sig_type=std_logic lab=intg_n}
N 1020 200 1000 200 {lab=INTG}
C {lab_pin.sym} 1000 200 0 0 {name=l54 sig_type=std_logic lab=INTG}
N 1060 170 1060 150 {lab=VDD}
C {lab_pin.sym} 1060 150 0 0 {name=l55 sig_type=std_logic lab=VDD}
N 1060 200 1080 200 {lab=VDD}
C {lab_pin.sym} 1080 200 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 1100 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MNIINTGB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1060 370 1060 350 {lab=intg_buf}
C {lab_pin.sym} 1060 350 0 0 {name=l57 sig_type=std_logic lab=intg_buf}
N 1020 400 1000 400 {lab=intg_n}
C {lab_pin.sym} 1000 400 0 0 {name=l58 sig_type=std_logic lab=intg_n}
N 1060 430 1060 450 {lab=VSS}
C {lab_pin.sym} 1060 450 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 1060 400 1080 400 {lab=VSS}
C {lab_pin.sym} 1080 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 1100 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MPIINTGB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1060 630 1060 650 {lab=intg_buf}
C {lab_pin.sym} 1060 650 0 0 {name=l61 sig_type=std_logic lab=intg_buf}
N 1020 600 1000 600 {lab=intg_n}
C {lab_pin.sym} 1000 600 0 0 {name=l62 sig_type=std_logic lab=intg_n}
N 1060 570 1060 550 {lab=VDD}
C {lab_pin.sym} 1060 550 0 0 {name=l63 sig_type=std_logic lab=VDD}
N 1060 600 1080 600 {lab=VDD}
C {lab_pin.sym} 1080 600 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 1100 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MNIPRST l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1060 770 1060 750 {lab=prst_buf}
C {lab_pin.sym} 1060 750 0 0 {name=l65 sig_type=std_logic lab=prst_buf}
N 1020 800 1000 800 {lab=clamp_n}
C {lab_pin.sym} 1000 800 0 0 {name=l66 sig_type=std_logic lab=clamp_n}
N 1060 830 1060 850 {lab=VSS}
C {lab_pin.sym} 1060 850 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 1060 800 1080 800 {lab=VSS}
C {lab_pin.sym} 1080 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum drive, long enough to keep leakage low} 1100 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MPIPRST l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1060 1030 1060 1050 {lab=prst_buf}
C {lab_pin.sym} 1060 1050 0 0 {name=l69 sig_type=std_logic lab=prst_buf}
N 1020 1000 1000 1000 {lab=clamp_n}
C {lab_pin.sym} 1000 1000 0 0 {name=l70 sig_type=std_logic lab=clamp_n}
N 1060 970 1060 950 {lab=VDD}
C {lab_pin.sym} 1060 950 0 0 {name=l71 sig_type=std_logic lab=VDD}
N 1060 1000 1080 1000 {lab=VDD}
C {lab_pin.sym} 1080 1000 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {minimum drive, long enough to keep leakage low} 1100 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=MRST l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1480 -30 1480 -50 {lab=S}
C {lab_pin.sym} 1480 -50 0 0 {name=l73 sig_type=std_logic lab=S}
N 1440 0 1420 0 {lab=rst_buf}
C {lab_pin.sym} 1420 0 0 0 {name=l74 sig_type=std_logic lab=rst_buf}
N 1480 30 1480 50 {lab=VS}
C {lab_pin.sym} 1480 50 0 0 {name=l75 sig_type=std_logic lab=VS}
N 1480 0 1500 0 {lab=VSS}
C {lab_pin.sym} 1500 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {1 um / 1 um gives 38 kOhm at ss_cold with S at VS, against 50 kOhm} 1520 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=MRSTD l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1480 170 1480 150 {lab=S}
C {lab_pin.sym} 1480 150 0 0 {name=l77 sig_type=std_logic lab=S}
N 1440 200 1420 200 {lab=rstd_buf}
C {lab_pin.sym} 1420 200 0 0 {name=l78 sig_type=std_logic lab=rstd_buf}
N 1480 230 1480 250 {lab=S}
C {lab_pin.sym} 1480 250 0 0 {name=l79 sig_type=std_logic lab=S}
N 1480 200 1500 200 {lab=VS}
C {lab_pin.sym} 1500 200 0 1 {name=l80 sig_type=std_logic lab=VS}
T {half of MRST, a PMOS in a well at VS, so its holes cancel the electrons that MRST leaves on S; off through integration} 1520 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 0 {name=MCLX l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1480 370 1480 350 {lab=X}
C {lab_pin.sym} 1480 350 0 0 {name=l81 sig_type=std_logic lab=X}
N 1440 400 1420 400 {lab=clamp_buf}
C {lab_pin.sym} 1420 400 0 0 {name=l82 sig_type=std_logic lab=clamp_buf}
N 1480 430 1480 450 {lab=clamp_mid}
C {lab_pin.sym} 1480 450 0 0 {name=l83 sig_type=std_logic lab=clamp_mid}
N 1480 400 1500 400 {lab=VSS}
C {lab_pin.sym} 1500 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {X side, narrow for charge and leakage at X} 1520 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=MCLO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1480 570 1480 550 {lab=clamp_mid}
C {lab_pin.sym} 1480 550 0 0 {name=l85 sig_type=std_logic lab=clamp_mid}
N 1440 600 1420 600 {lab=clamp_buf}
C {lab_pin.sym} 1420 600 0 0 {name=l86 sig_type=std_logic lab=clamp_buf}
N 1480 630 1480 650 {lab=OUT}
C {lab_pin.sym} 1480 650 0 0 {name=l87 sig_type=std_logic lab=OUT}
N 1480 600 1500 600 {lab=VSS}
C {lab_pin.sym} 1500 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {OUT side, wider to keep the clamp loop pole high} 1520 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 800 0 0 {name=MCLM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1480 770 1480 750 {lab=clamp_mid}
C {lab_pin.sym} 1480 750 0 0 {name=l89 sig_type=std_logic lab=clamp_mid}
N 1440 800 1420 800 {lab=clamp_n}
C {lab_pin.sym} 1420 800 0 0 {name=l90 sig_type=std_logic lab=clamp_n}
N 1480 830 1480 850 {lab=VREF}
C {lab_pin.sym} 1480 850 0 0 {name=l91 sig_type=std_logic lab=VREF}
N 1480 800 1500 800 {lab=VSS}
C {lab_pin.sym} 1500 800 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {ties the middle node to VREF while the clamp is open} 1520 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=MPRST l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1480 970 1480 950 {lab=P}
C {lab_pin.sym} 1480 950 0 0 {name=l93 sig_type=std_logic lab=P}
N 1440 1000 1420 1000 {lab=prst_buf}
C {lab_pin.sym} 1420 1000 0 0 {name=l94 sig_type=std_logic lab=prst_buf}
N 1480 1030 1480 1050 {lab=VRST}
C {lab_pin.sym} 1480 1050 0 0 {name=l95 sig_type=std_logic lab=VRST}
N 1480 1000 1500 1000 {lab=VSS}
C {lab_pin.sym} 1500 1000 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {P settles in well under a microsecond} 1520 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=MINTN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 1900 -30 1900 -50 {lab=P}
C {lab_pin.sym} 1900 -50 0 0 {name=l97 sig_type=std_logic lab=P}
N 1860 0 1840 0 {lab=intg_buf}
C {lab_pin.sym} 1840 0 0 0 {name=l98 sig_type=std_logic lab=intg_buf}
N 1900 30 1900 50 {lab=OUT}
C {lab_pin.sym} 1900 50 0 0 {name=l99 sig_type=std_logic lab=OUT}
N 1900 0 1920 0 {lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {low end of the OUT swing} 1940 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 200 0 0 {name=MINTP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 1900 230 1900 250 {lab=P}
C {lab_pin.sym} 1900 250 0 0 {name=l101 sig_type=std_logic lab=P}
N 1860 200 1840 200 {lab=intg_n}
C {lab_pin.sym} 1840 200 0 0 {name=l102 sig_type=std_logic lab=intg_n}
N 1900 170 1900 150 {lab=OUT}
C {lab_pin.sym} 1900 150 0 0 {name=l103 sig_type=std_logic lab=OUT}
N 1900 200 1920 200 {lab=VDD}
C {lab_pin.sym} 1920 200 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {upper end of the OUT swing at fast corners} 1940 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 400 0 0 {name=CWX model=cparasitic C=10f spiceprefix=X}
N 1880 370 1880 350 {lab=X}
C {lab_pin.sym} 1880 350 0 0 {name=l105 sig_type=std_logic lab=X}
N 1880 430 1880 450 {lab=VSS}
C {lab_pin.sym} 1880 450 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {wire load} 1940 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 600 0 0 {name=CWS model=cparasitic C=10f spiceprefix=X}
N 1880 570 1880 550 {lab=S}
C {lab_pin.sym} 1880 550 0 0 {name=l107 sig_type=std_logic lab=S}
N 1880 630 1880 650 {lab=VSS}
C {lab_pin.sym} 1880 650 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {wire load} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 800 0 0 {name=CWOUT model=cparasitic C=10f spiceprefix=X}
N 1880 770 1880 750 {lab=OUT}
C {lab_pin.sym} 1880 750 0 0 {name=l109 sig_type=std_logic lab=OUT}
N 1880 830 1880 850 {lab=VSS}
C {lab_pin.sym} 1880 850 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {wire load} 1940 770 0 0 0.2 0.2 {}
