v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
N -400 -400 -360 -400 {lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p8 lab=VSS}
N -400 -360 -360 -360 {lab=VSS}
C {devices/opin.sym} -400 -320 0 0 {name=p10 lab=PB}
N -400 -320 -360 -320 {lab=PB}
C {devices/opin.sym} -400 -280 0 0 {name=p12 lab=NB}
N -400 -280 -360 -280 {lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mpb_diode l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 20 -370 20 -350 {lab=PB}
C {devices/lab_pin.sym} 20 -350 1 0 {name=l16 sig_type=std_logic lab=PB}
N 20 -430 20 -450 {lab=VDD}
C {devices/lab_pin.sym} 20 -450 3 0 {name=l18 sig_type=std_logic lab=VDD}
N -20 -400 -40 -400 {lab=PB}
C {devices/lab_pin.sym} -40 -400 2 0 {name=l20 sig_type=std_logic lab=PB}
N 20 -400 50 -400 {lab=VDD}
C {devices/lab_pin.sym} 50 -400 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {unit PMOS, the op-amp and follower copy it\n64 um2 for matching} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=Mnb_mirror l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 420 -370 420 -350 {lab=NB}
C {devices/lab_pin.sym} 420 -350 1 0 {name=l26 sig_type=std_logic lab=NB}
N 420 -430 420 -450 {lab=VDD}
C {devices/lab_pin.sym} 420 -450 3 0 {name=l28 sig_type=std_logic lab=VDD}
N 380 -400 360 -400 {lab=PB}
C {devices/lab_pin.sym} 360 -400 2 0 {name=l30 sig_type=std_logic lab=PB}
N 420 -400 450 -400 {lab=VDD}
C {devices/lab_pin.sym} 450 -400 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {matches Mpb_diode} 460 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mnb_diode l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 420 -130 420 -150 {lab=NB}
C {devices/lab_pin.sym} 420 -150 3 0 {name=l36 sig_type=std_logic lab=NB}
N 420 -70 420 -50 {lab=VSS}
C {devices/lab_pin.sym} 420 -50 1 0 {name=l38 sig_type=std_logic lab=VSS}
N 380 -100 360 -100 {lab=NB}
C {devices/lab_pin.sym} 360 -100 2 0 {name=l40 sig_type=std_logic lab=NB}
N 420 -100 450 -100 {lab=VSS}
C {devices/lab_pin.sym} 450 -100 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {weak inversion at the unit current} 460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mratio l=8u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
N 20 -130 20 -150 {lab=PB}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l46 sig_type=std_logic lab=PB}
N 20 -70 20 -50 {lab=res1}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l48 sig_type=std_logic lab=res1}
N -20 -100 -40 -100 {lab=NB}
C {devices/lab_pin.sym} -40 -100 2 0 {name=l50 sig_type=std_logic lab=NB}
N 20 -100 50 -100 {lab=VSS}
C {devices/lab_pin.sym} 50 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {eight units of Mnb_diode} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=Rcore1 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 220 0 200 {lab=res1}
C {devices/lab_pin.sym} 0 200 3 0 {name=l56 sig_type=std_logic lab=res1}
N 0 280 0 300 {lab=res2}
C {devices/lab_pin.sym} 0 300 1 0 {name=l58 sig_type=std_logic lab=res2}
T {about 470 kOhm in all, 150 nA at tt} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 250 0 0 {name=Rcore2 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 150 220 150 200 {lab=res2}
C {devices/lab_pin.sym} 150 200 3 0 {name=l62 sig_type=std_logic lab=res2}
N 150 280 150 300 {lab=res3}
C {devices/lab_pin.sym} 150 300 1 0 {name=l64 sig_type=std_logic lab=res3}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=Rcore3 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 220 300 200 {lab=res3}
C {devices/lab_pin.sym} 300 200 3 0 {name=l67 sig_type=std_logic lab=res3}
N 300 280 300 300 {lab=res4}
C {devices/lab_pin.sym} 300 300 1 0 {name=l69 sig_type=std_logic lab=res4}
C {sg13g2_pr/rppd.sym} 450 250 0 0 {name=Rcore4 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 450 220 450 200 {lab=res4}
C {devices/lab_pin.sym} 450 200 3 0 {name=l72 sig_type=std_logic lab=res4}
N 450 280 450 300 {lab=res5}
C {devices/lab_pin.sym} 450 300 1 0 {name=l74 sig_type=std_logic lab=res5}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=Rcore5 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 600 220 600 200 {lab=res5}
C {devices/lab_pin.sym} 600 200 3 0 {name=l77 sig_type=std_logic lab=res5}
N 600 280 600 300 {lab=res6}
C {devices/lab_pin.sym} 600 300 1 0 {name=l79 sig_type=std_logic lab=res6}
C {sg13g2_pr/rppd.sym} 750 250 0 0 {name=Rcore6 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 750 220 750 200 {lab=res6}
C {devices/lab_pin.sym} 750 200 3 0 {name=l82 sig_type=std_logic lab=res6}
N 750 280 750 300 {lab=VSS}
C {devices/lab_pin.sym} 750 300 1 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=Mdrop l=60u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1020 -670 1020 -650 {lab=drop}
C {devices/lab_pin.sym} 1020 -650 1 0 {name=l87 sig_type=std_logic lab=drop}
N 1020 -730 1020 -750 {lab=VDD}
C {devices/lab_pin.sym} 1020 -750 3 0 {name=l89 sig_type=std_logic lab=VDD}
N 980 -700 960 -700 {lab=drop}
C {devices/lab_pin.sym} 960 -700 2 0 {name=l91 sig_type=std_logic lab=drop}
N 1020 -700 1050 -700 {lab=VDD}
C {devices/lab_pin.sym} 1050 -700 0 0 {name=l93 sig_type=std_logic lab=VDD}
T {diode drop that starves the start-up pull-up} 1060 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=Mpullup l=60u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1020 -370 1020 -350 {lab=start}
C {devices/lab_pin.sym} 1020 -350 1 0 {name=l97 sig_type=std_logic lab=start}
N 1020 -430 1020 -450 {lab=drop}
C {devices/lab_pin.sym} 1020 -450 3 0 {name=l99 sig_type=std_logic lab=drop}
N 980 -400 960 -400 {lab=NB}
C {devices/lab_pin.sym} 960 -400 2 0 {name=l101 sig_type=std_logic lab=NB}
N 1020 -400 1050 -400 {lab=VDD}
C {devices/lab_pin.sym} 1050 -400 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {weak pull-up, about 20 nA at tt once running} 1060 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=Mpulldown l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 1020 -130 1020 -150 {lab=start}
C {devices/lab_pin.sym} 1020 -150 3 0 {name=l107 sig_type=std_logic lab=start}
N 1020 -70 1020 -50 {lab=VSS}
C {devices/lab_pin.sym} 1020 -50 1 0 {name=l109 sig_type=std_logic lab=VSS}
N 980 -100 960 -100 {lab=NB}
C {devices/lab_pin.sym} 960 -100 2 0 {name=l111 sig_type=std_logic lab=NB}
N 1020 -100 1050 -100 {lab=VSS}
C {devices/lab_pin.sym} 1050 -100 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {copy of Mnb_diode, overrides the pull-up} 1060 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=Minject l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1420 -130 1420 -150 {lab=PB}
C {devices/lab_pin.sym} 1420 -150 3 0 {name=l117 sig_type=std_logic lab=PB}
N 1420 -70 1420 -50 {lab=NB}
C {devices/lab_pin.sym} 1420 -50 1 0 {name=l119 sig_type=std_logic lab=NB}
N 1380 -100 1360 -100 {lab=start}
C {devices/lab_pin.sym} 1360 -100 2 0 {name=l121 sig_type=std_logic lab=start}
N 1420 -100 1450 -100 {lab=VSS}
C {devices/lab_pin.sym} 1450 -100 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {start-up injection, off with start at VSS} 1460 -140 0 0 0.2 0.2 {}
