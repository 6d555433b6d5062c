v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -440 0 0 {name=p1 lab=INP}
C {ipin.sym} -360 -460 0 0 {name=p2 lab=INN}
C {opin.sym} 1900 -140 0 0 {name=p3 lab=OUT}
C {ipin.sym} -360 -760 0 0 {name=p4 lab=PB}
C {ipin.sym} -360 340 0 0 {name=p5 lab=NB}
C {iopin.sym} -360 -800 0 1 {name=p6 lab=VDD}
C {iopin.sym} -360 400 0 1 {name=p7 lab=VSS}
N -360 -800 -180 -800 {}
N -180 -800 220 -800 {}
N 220 -800 600 -800 {}
N 600 -800 1020 -800 {}
N 1020 -800 1420 -800 {}
N 1420 -800 1620 -800 {}
N 1620 -800 1900 -800 {}
N -360 400 -180 400 {}
N -180 400 220 400 {}
N 220 400 1020 400 {}
N 1020 400 1420 400 {}
N 1420 400 1620 400 {}
N 1620 400 1900 400 {}
N -180 -730 -180 -800 {}
N -180 -700 -160 -700 {}
N -180 290 -180 400 {}
N -180 260 -160 260 {}
N -220 -700 -240 -700 {}
N -240 -700 -240 -760 {}
N -180 -670 -180 -400 {}
N -180 -400 -180 -160 {}
N -180 -160 -180 -100 {}
N -180 -100 -180 200 {}
N -180 200 -180 230 {}
N -220 260 -240 260 {}
N -240 260 -240 200 {}
N -240 200 -180 200 {}
N 600 -730 600 -800 {}
N 600 -700 620 -700 {}
N -360 -760 -240 -760 {}
N -240 -760 540 -760 {}
N 540 -760 540 -700 {}
N 540 -700 560 -700 {}
N 600 -670 600 -630 {}
N 600 -630 600 -620 {}
N 420 -570 420 -620 {}
N 420 -540 440 -540 {}
N 440 -540 440 -620 {}
N 540 -570 540 -620 {}
N 540 -540 560 -540 {}
N 560 -540 560 -620 {}
N 700 -570 700 -620 {}
N 700 -540 720 -540 {}
N 720 -540 720 -620 {}
N 820 -570 820 -620 {}
N 820 -540 840 -540 {}
N 840 -540 840 -620 {}
N 280 -620 320 -620 {}
N 320 -620 340 -620 {}
N 340 -620 420 -620 {}
N 420 -620 440 -620 {}
N 440 -620 540 -620 {}
N 540 -620 560 -620 {}
N 560 -620 600 -620 {}
N 600 -620 700 -620 {}
N 700 -620 720 -620 {}
N 720 -620 820 -620 {}
N 820 -620 840 -620 {}
N 840 -620 900 -620 {}
N 900 -620 940 -620 {}
N 940 -620 960 -620 {}
N 320 -570 320 -620 {}
N 320 -540 340 -540 {}
N 340 -540 340 -620 {}
N 320 -510 340 -510 {}
N 340 -510 340 -540 {}
N 280 -540 280 -620 {}
N 940 -570 940 -620 {}
N 940 -540 960 -540 {}
N 960 -540 960 -620 {}
N 940 -510 960 -510 {}
N 960 -510 960 -540 {}
N 900 -540 900 -620 {}
N 380 -540 380 -460 {}
N 500 -540 500 -460 {}
N 660 -540 660 -440 {}
N 780 -540 780 -440 {}
N -360 -460 380 -460 {}
N 380 -460 500 -460 {}
N -360 -440 660 -440 {}
N 660 -440 780 -440 {}
N 420 -510 420 -20 {}
N 540 -510 540 -20 {}
N 700 -510 700 -20 {}
N 820 -510 820 -20 {}
N 220 -20 360 -20 {}
N 360 -20 420 -20 {}
N 420 -20 540 -20 {}
N 700 -20 820 -20 {}
N 820 -20 860 -20 {}
N 860 -20 1020 -20 {}
N 220 -730 220 -800 {}
N 220 -700 240 -700 {}
N 1020 -730 1020 -800 {}
N 1020 -700 1040 -700 {}
N 220 -100 240 -100 {}
N 1020 -100 1040 -100 {}
N 220 290 220 400 {}
N 220 260 240 260 {}
N 1020 290 1020 400 {}
N 1020 260 1040 260 {}
N 220 -670 220 -640 {}
N 220 -640 220 -400 {}
N 220 -400 220 -130 {}
N 180 -700 160 -700 {}
N 160 -700 160 -640 {}
N 160 -640 220 -640 {}
N 220 -640 960 -640 {}
N 960 -640 960 -700 {}
N 960 -700 980 -700 {}
N 1020 -670 1020 -400 {}
N 1020 -400 1020 -130 {}
N 220 -70 220 -20 {}
N 220 -20 220 230 {}
N 1020 -70 1020 -20 {}
N 1020 -20 1020 230 {}
N -180 -160 160 -160 {}
N 160 -160 960 -160 {}
N 180 -100 160 -100 {}
N 160 -100 160 -160 {}
N 980 -100 960 -100 {}
N 960 -100 960 -160 {}
N 180 260 180 340 {}
N 980 260 980 340 {}
N 1420 -730 1420 -800 {}
N 1420 -700 1440 -700 {}
N 1420 290 1420 400 {}
N 1420 260 1440 260 {}
N 1020 -400 1180 -400 {}
N 1180 -400 1200 -400 {}
N 1200 -400 1360 -400 {}
N 1360 -400 1360 -700 {}
N 1360 -700 1380 -700 {}
N 1420 -670 1420 -140 {}
N 1420 -140 1420 230 {}
N 1380 260 1380 340 {}
N 1180 -300 1160 -300 {}
N 1180 -400 1180 -330 {}
N 1180 -270 1180 -250 {}
N 1180 -250 1180 -230 {}
N 1180 -170 1180 -140 {}
N 1180 -140 1420 -140 {}
N 1420 -140 1900 -140 {}
N 1620 -730 1620 -800 {}
N 1620 -700 1640 -700 {}
N 1620 -520 1640 -520 {}
N 1620 290 1620 400 {}
N 1620 260 1640 260 {}
N 1580 -700 1560 -700 {}
N 1560 -700 1560 -640 {}
N 1560 -640 1620 -640 {}
N 1620 -670 1620 -640 {}
N 1620 -640 1620 -600 {}
N 1620 -600 1620 -550 {}
N 1580 -520 1560 -520 {}
N 1560 -520 1560 -460 {}
N 1560 -460 1620 -460 {}
N 1620 -490 1620 -460 {}
N 1620 -460 1620 -300 {}
N 1620 -300 1620 -100 {}
N 1620 -100 1620 230 {}
N 1620 -300 1220 -300 {}
N 1580 260 1580 340 {}
N -360 340 180 340 {}
N 180 340 980 340 {}
N 980 340 1380 340 {}
N 1380 340 1580 340 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -700 0 0 {name=Mbias_feed l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=Mbias l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -700 0 0 {name=Mtail l=8u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -540 0 0 {name=Minput_b1 l=1.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -540 0 0 {name=Minput_b2 l=1.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -540 0 0 {name=Minput_a1 l=1.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -540 0 0 {name=Minput_a2 l=1.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=Mdummy_left l=1.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -540 0 0 {name=Mdummy_right l=1.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=Mmirror l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=Mload l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=Mcascode_b l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=Mcascode_a l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=Mfold_b l=8u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=Mfold_a l=8u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.76p ad=5.76p ps=33.44u pd=33.44u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=Mdriver l=1u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.2p ad=2.2p ps=14.2u pd=14.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=Msink l=8u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=17.6p ad=15.2p ps=100.4u pd=83.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 1 {name=Mnull l=2u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/cap_cmim.sym} 1180 -200 0 0 {name=Ccomp model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=Mreplica_d l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -520 0 0 {name=Mreplica_z l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=Mfeed l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -160 -700 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 260 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -700 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -700 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -100 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 260 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 260 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -700 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 260 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -700 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -520 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 260 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -180 -400 0 0 {name=l16 sig_type=std_logic lab=cascode}
C {lab_wire.sym} 600 -630 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_wire.sym} 360 -20 0 0 {name=l18 sig_type=std_logic lab=fold_b}
C {lab_wire.sym} 860 -20 0 0 {name=l19 sig_type=std_logic lab=fold_a}
C {lab_wire.sym} 220 -400 0 0 {name=l20 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 1200 -400 0 0 {name=l21 sig_type=std_logic lab=first}
C {lab_wire.sym} 1180 -250 0 0 {name=l22 sig_type=std_logic lab=comp}
C {lab_wire.sym} 1620 -600 0 0 {name=l23 sig_type=std_logic lab=rep}
C {lab_wire.sym} 1620 -100 0 0 {name=l24 sig_type=std_logic lab=zgate}
T {cascode bias} -340 -930 0 0 0.3 0.3 {}
T {Mbias_feed 8 / 8: one PB unit
Mbias 0.5 / 8: narrow diode, holds the
fold nodes at 0.12 to 0.22 V over the corners} -340 -900 0 0 0.2 0.2 {}
T {tail} 560 -930 0 0 0.3 0.3 {}
T {Mtail 32 / 8, 4 fingers: four PB units, 0.62 uA at tt} 560 -900 0 0 0.2 0.2 {}
T {input pair} 380 -420 0 0 0.3 0.3 {}
T {20 / 1.5, 2 fingers each: 30 um2 a half for 1/f noise and offset,
short for little gate current into X (1.4 pA a half at ff_hot, not 7.8 at 10 / 3)
drawn in one row as dummy A1 B1 B2 A2 dummy
in one n-well at the tail, dummies shorted to it} 380 -390 0 0 0.2 0.2 {}
T {PMOS mirror} 160 -930 0 0 0.3 0.3 {}
T {Mmirror, Mload 32 / 4, 4 fingers: one unit each,
wide and long for gain at |VDS| 0.29 V (ff_hot)} 160 -900 0 0 0.2 0.2 {}
T {folded cascode} 240 -250 0 0 0.3 0.3 {}
T {Mcascode 8 / 2: one unit, weak inversion} 240 -220 0 0 0.2 0.2 {}
T {Mfold 24 / 8, 3 fingers: three NB units,
half the tail plus the cascode current} 240 150 0 0 0.2 0.2 {}
T {output stage} 1300 -930 0 0 0.3 0.3 {}
T {Mdriver 10 / 1, 5 fingers: ten units at the
mirror's |VGS|, short for little capacitance on first} 1300 -900 0 0 0.2 0.2 {}
T {Msink 80 / 8, 10 fingers:
ten NB units, 1.56 uA at tt} 1440 150 0 0 0.2 0.2 {}
T {Miller capacitor} 1220 -250 0 0 0.3 0.3 {}
T {Ccomp 26 x 26 um, 1.02 pF:
unity gain at 1.2 to 1.8 MHz over corners and crossings} 1220 -220 0 0 0.2 0.2 {}
T {nulling resistor and its replica} 1660 -930 0 0 0.3 0.3 {}
T {Mreplica_d 1 / 1: Mdriver's density at one unit
Mreplica_z 2 / 2, Mnull 3.5 / 2: Mnull in triode at the
|VGS| of Mreplica_z, about 4.3 / gm of Mdriver, zero near
the crossover for phase lead, not below it} 1660 -440 0 0 0.2 0.2 {}
T {Mfeed 8 / 8: one NB unit} 1660 150 0 0 0.2 0.2 {}
