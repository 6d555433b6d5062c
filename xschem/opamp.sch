v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=INP}
N -400 -400 -360 -400 {lab=INP}
C {devices/ipin.sym} -400 -360 0 0 {name=p8 lab=INN}
N -400 -360 -360 -360 {lab=INN}
C {devices/opin.sym} -400 -320 0 0 {name=p10 lab=OUT}
N -400 -320 -360 -320 {lab=OUT}
C {devices/ipin.sym} -400 -280 0 0 {name=p12 lab=PB}
N -400 -280 -360 -280 {lab=PB}
C {devices/ipin.sym} -400 -240 0 0 {name=p14 lab=NB}
N -400 -240 -360 -240 {lab=NB}
C {devices/iopin.sym} -400 -200 0 0 {name=p16 lab=VDD}
N -400 -200 -360 -200 {lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p18 lab=VSS}
N -400 -160 -360 -160 {lab=VSS}
T {NB is a spare bias input, unused in this cut} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Minput_a1 l=3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 20 -370 20 -350 {lab=n1}
C {devices/lab_pin.sym} 20 -350 1 0 {name=l23 sig_type=std_logic lab=n1}
N 20 -430 20 -450 {lab=tail}
C {devices/lab_pin.sym} 20 -450 3 0 {name=l25 sig_type=std_logic lab=tail}
N -20 -400 -40 -400 {lab=INP}
C {devices/lab_pin.sym} -40 -400 2 0 {name=l27 sig_type=std_logic lab=INP}
N 20 -400 50 -400 {lab=tail}
C {devices/lab_pin.sym} 50 -400 0 0 {name=l29 sig_type=std_logic lab=tail}
T {half of a side, ABBA order A1 B1 B2 A2\n30 um2 each for 1/f noise and offset} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Minput_b1 l=3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 420 -370 420 -350 {lab=first}
C {devices/lab_pin.sym} 420 -350 1 0 {name=l33 sig_type=std_logic lab=first}
N 420 -430 420 -450 {lab=tail}
C {devices/lab_pin.sym} 420 -450 3 0 {name=l35 sig_type=std_logic lab=tail}
N 380 -400 360 -400 {lab=INN}
C {devices/lab_pin.sym} 360 -400 2 0 {name=l37 sig_type=std_logic lab=INN}
N 420 -400 450 -400 {lab=tail}
C {devices/lab_pin.sym} 450 -400 0 0 {name=l39 sig_type=std_logic lab=tail}
T {half of a side, ABBA order A1 B1 B2 A2\n30 um2 each for 1/f noise and offset} 460 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=Minput_b2 l=3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 820 -370 820 -350 {lab=first}
C {devices/lab_pin.sym} 820 -350 1 0 {name=l43 sig_type=std_logic lab=first}
N 820 -430 820 -450 {lab=tail}
C {devices/lab_pin.sym} 820 -450 3 0 {name=l45 sig_type=std_logic lab=tail}
N 780 -400 760 -400 {lab=INN}
C {devices/lab_pin.sym} 760 -400 2 0 {name=l47 sig_type=std_logic lab=INN}
N 820 -400 850 -400 {lab=tail}
C {devices/lab_pin.sym} 850 -400 0 0 {name=l49 sig_type=std_logic lab=tail}
T {half of a side, ABBA order A1 B1 B2 A2\n30 um2 each for 1/f noise and offset} 860 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=Minput_a2 l=3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 1220 -370 1220 -350 {lab=n1}
C {devices/lab_pin.sym} 1220 -350 1 0 {name=l53 sig_type=std_logic lab=n1}
N 1220 -430 1220 -450 {lab=tail}
C {devices/lab_pin.sym} 1220 -450 3 0 {name=l55 sig_type=std_logic lab=tail}
N 1180 -400 1160 -400 {lab=INP}
C {devices/lab_pin.sym} 1160 -400 2 0 {name=l57 sig_type=std_logic lab=INP}
N 1220 -400 1250 -400 {lab=tail}
C {devices/lab_pin.sym} 1250 -400 0 0 {name=l59 sig_type=std_logic lab=tail}
T {half of a side, ABBA order A1 B1 B2 A2\n30 um2 each for 1/f noise and offset} 1260 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=Mtail l=8u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
N 20 -670 20 -650 {lab=tail}
C {devices/lab_pin.sym} 20 -650 1 0 {name=l63 sig_type=std_logic lab=tail}
N 20 -730 20 -750 {lab=VDD}
C {devices/lab_pin.sym} 20 -750 3 0 {name=l65 sig_type=std_logic lab=VDD}
N -20 -700 -40 -700 {lab=PB}
C {devices/lab_pin.sym} -40 -700 2 0 {name=l67 sig_type=std_logic lab=PB}
N 20 -700 50 -700 {lab=VDD}
C {devices/lab_pin.sym} 50 -700 0 0 {name=l69 sig_type=std_logic lab=VDD}
T {four reference units, 600 nA at tt\n8 um fingers as the reference diode} 60 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mmirror l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 20 -130 20 -150 {lab=first}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l73 sig_type=std_logic lab=first}
N 20 -70 20 -50 {lab=VSS}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l75 sig_type=std_logic lab=VSS}
N -20 -100 -40 -100 {lab=first}
C {devices/lab_pin.sym} -40 -100 2 0 {name=l77 sig_type=std_logic lab=first}
N 20 -100 50 -100 {lab=VSS}
C {devices/lab_pin.sym} 50 -100 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {long load for gain and 1/f noise} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mload l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 420 -130 420 -150 {lab=n1}
C {devices/lab_pin.sym} 420 -150 3 0 {name=l83 sig_type=std_logic lab=n1}
N 420 -70 420 -50 {lab=VSS}
C {devices/lab_pin.sym} 420 -50 1 0 {name=l85 sig_type=std_logic lab=VSS}
N 380 -100 360 -100 {lab=first}
C {devices/lab_pin.sym} 360 -100 2 0 {name=l87 sig_type=std_logic lab=first}
N 420 -100 450 -100 {lab=VSS}
C {devices/lab_pin.sym} 450 -100 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {matches Mmirror} 460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=Mdriver l=2u w=8.4u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.776p ad=1.596p ps=15.52u pd=13.72u}
N 820 -130 820 -150 {lab=OUT}
C {devices/lab_pin.sym} 820 -150 3 0 {name=l93 sig_type=std_logic lab=OUT}
N 820 -70 820 -50 {lab=VSS}
C {devices/lab_pin.sym} 820 -50 1 0 {name=l95 sig_type=std_logic lab=VSS}
N 780 -100 760 -100 {lab=n1}
C {devices/lab_pin.sym} 760 -100 2 0 {name=l97 sig_type=std_logic lab=n1}
N 820 -100 850 -100 {lab=VSS}
C {devices/lab_pin.sym} 850 -100 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {14 fingers of the replica finger\nW/L 4.2 puts n1 near 0.25 V at tt} 860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=Msource l=8u w=112u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=23.68p ad=21.28p ps=133.9u pd=117.3u}
N 420 -670 420 -650 {lab=OUT}
C {devices/lab_pin.sym} 420 -650 1 0 {name=l103 sig_type=std_logic lab=OUT}
N 420 -730 420 -750 {lab=VDD}
C {devices/lab_pin.sym} 420 -750 3 0 {name=l105 sig_type=std_logic lab=VDD}
N 380 -700 360 -700 {lab=PB}
C {devices/lab_pin.sym} 360 -700 2 0 {name=l107 sig_type=std_logic lab=PB}
N 420 -700 450 -700 {lab=VDD}
C {devices/lab_pin.sym} 450 -700 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {14 reference units, 2.1 uA at tt} 460 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=Mfeed l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 820 -670 820 -650 {lab=zgate}
C {devices/lab_pin.sym} 820 -650 1 0 {name=l113 sig_type=std_logic lab=zgate}
N 820 -730 820 -750 {lab=VDD}
C {devices/lab_pin.sym} 820 -750 3 0 {name=l115 sig_type=std_logic lab=VDD}
N 780 -700 760 -700 {lab=PB}
C {devices/lab_pin.sym} 760 -700 2 0 {name=l117 sig_type=std_logic lab=PB}
N 820 -700 850 -700 {lab=VDD}
C {devices/lab_pin.sym} 850 -700 0 0 {name=l119 sig_type=std_logic lab=VDD}
T {one reference unit into the replica stack} 860 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Mreplica_z l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1220 -130 1220 -150 {lab=zgate}
C {devices/lab_pin.sym} 1220 -150 3 0 {name=l123 sig_type=std_logic lab=zgate}
N 1220 -70 1220 -50 {lab=rep}
C {devices/lab_pin.sym} 1220 -50 1 0 {name=l125 sig_type=std_logic lab=rep}
N 1180 -100 1160 -100 {lab=zgate}
C {devices/lab_pin.sym} 1160 -100 2 0 {name=l127 sig_type=std_logic lab=zgate}
N 1220 -100 1250 -100 {lab=VSS}
C {devices/lab_pin.sym} 1250 -100 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {replica of Mnull at half its width} 1260 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mreplica_d l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1220 170 1220 150 {lab=rep}
C {devices/lab_pin.sym} 1220 150 3 0 {name=l133 sig_type=std_logic lab=rep}
N 1220 230 1220 250 {lab=VSS}
C {devices/lab_pin.sym} 1220 250 1 0 {name=l135 sig_type=std_logic lab=VSS}
N 1180 200 1160 200 {lab=rep}
C {devices/lab_pin.sym} 1160 200 2 0 {name=l137 sig_type=std_logic lab=rep}
N 1220 200 1250 200 {lab=VSS}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {one finger of Mdriver at 1/14 of its current} 1260 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=Mnull l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 1620 -130 1620 -150 {lab=n1}
C {devices/lab_pin.sym} 1620 -150 3 0 {name=l143 sig_type=std_logic lab=n1}
N 1620 -70 1620 -50 {lab=comp}
C {devices/lab_pin.sym} 1620 -50 1 0 {name=l145 sig_type=std_logic lab=comp}
N 1580 -100 1560 -100 {lab=zgate}
C {devices/lab_pin.sym} 1560 -100 2 0 {name=l147 sig_type=std_logic lab=zgate}
N 1620 -100 1650 -100 {lab=VSS}
C {devices/lab_pin.sym} 1650 -100 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {triode nulling resistor, about 130 kOhm or 6/gm of Mdriver at tt\nits gate tracks Mdriver through the replica stack} 1660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -700 0 0 {name=Ccomp model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 1600 -730 1600 -750 {lab=comp}
C {devices/lab_pin.sym} 1600 -750 3 0 {name=l153 sig_type=std_logic lab=comp}
N 1600 -670 1600 -650 {lab=OUT}
C {devices/lab_pin.sym} 1600 -650 1 0 {name=l155 sig_type=std_logic lab=OUT}
T {Miller capacitor, 0.94 pF\nsets the unity-gain frequency near 1.5 MHz} 1640 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -700 0 0 {name=Cwire_out model=cparasitic C=20f spiceprefix=X}
N 1900 -730 1900 -750 {lab=OUT}
C {devices/lab_pin.sym} 1900 -750 3 0 {name=l159 sig_type=std_logic lab=OUT}
N 1900 -670 1900 -650 {lab=VSS}
C {devices/lab_pin.sym} 1900 -650 1 0 {name=l161 sig_type=std_logic lab=VSS}
T {wire estimate} 1940 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -700 0 0 {name=Cwire_inn model=cparasitic C=10f spiceprefix=X}
N 2100 -730 2100 -750 {lab=INN}
C {devices/lab_pin.sym} 2100 -750 3 0 {name=l165 sig_type=std_logic lab=INN}
N 2100 -670 2100 -650 {lab=VSS}
C {devices/lab_pin.sym} 2100 -650 1 0 {name=l167 sig_type=std_logic lab=VSS}
T {wire estimate} 2140 -740 0 0 0.2 0.2 {}
