v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=S}
C {iopin.sym} -200 20 0 0 {name=p2 lab=BOLA}
C {iopin.sym} -200 40 0 0 {name=p3 lab=BOLS}
C {ipin.sym} -200 60 0 0 {name=p4 lab=VGI}
C {ipin.sym} -200 80 0 0 {name=p5 lab=VGS}
C {iopin.sym} -200 100 0 0 {name=p6 lab=CAL}
C {ipin.sym} -200 105 0 0 {name=p9 lab=PB}
C {ipin.sym} -200 110 0 0 {name=p10 lab=NB}
C {iopin.sym} -200 120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 140 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MI l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N 220 -30 220 -50 {lab=cascode}
C {lab_pin.sym} 220 -50 0 0 {name=l1 sig_type=std_logic lab=cascode}
N 180 0 160 0 {lab=VGI}
C {lab_pin.sym} 160 0 0 0 {name=l2 sig_type=std_logic lab=VGI}
N 220 30 220 50 {lab=BOLA}
C {lab_pin.sym} 220 50 0 0 {name=l3 sig_type=std_logic lab=BOLA}
N 220 0 240 0 {lab=VSS}
C {lab_pin.sym} 240 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {200 um2 for 1/f noise, L = 10 um for the lowest threshold} 260 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MIC l=10u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
N 220 170 220 150 {lab=S}
C {lab_pin.sym} 220 150 0 0 {name=l5 sig_type=std_logic lab=S}
N 180 200 160 200 {lab=VGI}
C {lab_pin.sym} 160 200 0 0 {name=l6 sig_type=std_logic lab=VGI}
N 220 230 220 250 {lab=cascode}
C {lab_pin.sym} 220 250 0 0 {name=l7 sig_type=std_logic lab=cascode}
N 220 200 240 200 {lab=VSS}
C {lab_pin.sym} 240 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {self-cascode at five times the W/L of MI, triples the output resistance at 125 C} 260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MS l=10u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11p ad=11p ps=62.2u pd=62.2u}
N 220 430 220 450 {lab=S}
C {lab_pin.sym} 220 450 0 0 {name=l9 sig_type=std_logic lab=S}
N 180 400 160 400 {lab=VGS}
C {lab_pin.sym} 160 400 0 0 {name=l10 sig_type=std_logic lab=VGS}
N 220 370 220 350 {lab=BOLS}
C {lab_pin.sym} 220 350 0 0 {name=l11 sig_type=std_logic lab=BOLS}
N 220 400 240 400 {lab=VDD}
C {lab_pin.sym} 240 400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {500 um2 for 1/f noise, L = 10 um for output resistance} 260 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 220 570 220 550 {lab=S}
C {lab_pin.sym} 220 550 0 0 {name=l13 sig_type=std_logic lab=S}
N 180 600 160 600 {lab=VGI}
C {lab_pin.sym} 160 600 0 0 {name=l14 sig_type=std_logic lab=VGI}
N 220 630 220 650 {lab=CAL}
C {lab_pin.sym} 220 650 0 0 {name=l15 sig_type=std_logic lab=CAL}
N 220 600 240 600 {lab=VSS}
C {lab_pin.sym} 240 600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {calibration sink, small so it adds little capacitance and leakage at S} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CWS model=cparasitic C=30f spiceprefix=X}
N 200 770 200 750 {lab=S}
C {lab_pin.sym} 200 750 0 0 {name=l17 sig_type=std_logic lab=S}
N 200 830 200 850 {lab=VSS}
C {lab_pin.sym} 200 850 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire load} 260 770 0 0 0.2 0.2 {}
