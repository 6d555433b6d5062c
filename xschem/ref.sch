v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 400 0 1 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -300 0 1 {name=p3 lab=PB}
C {devices/opin.sym} 520 -260 0 0 {name=p4 lab=NB}
N -400 -500 20 -500 {lab=VDD}
N 20 -500 420 -500 {lab=VDD}
N 420 -500 720 -500 {lab=VDD}
N 720 -500 760 -500 {lab=VDD}
N -400 400 20 400 {lab=VSS}
N 20 400 420 400 {lab=VSS}
N 420 400 720 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=Mpb_diode l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 20 -450 20 -500 {lab=VDD}
N 20 -420 60 -420 {lab=VDD}
N 60 -420 60 -500 {lab=VDD}
N -20 -420 -60 -420 {lab=PB}
N -60 -420 -60 -360 {lab=PB}
N -60 -360 20 -360 {lab=PB}
N 20 -390 20 -360 {lab=PB}
N 20 -360 20 -300 {lab=PB}
N 20 -300 20 -130 {lab=PB}
N -400 -300 20 -300 {lab=PB}
N 20 -360 240 -360 {lab=PB}
N 240 -360 340 -360 {lab=PB}
N 340 -360 340 -420 {lab=PB}
N 340 -420 380 -420 {lab=PB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mratio l=8u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.56p ad=12.16p ps=83.64u pd=67.04u}
N 20 -100 60 -100 {lab=VSS}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -20 -100 -60 -100 {lab=NB}
N -60 -100 -60 -240 {lab=NB}
N -60 -240 240 -240 {lab=NB}
N 240 -240 420 -240 {lab=NB}
C {sg13g2_pr/rppd.sym} 20 -40 0 0 {name=Rcore1 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 20 0 0 {name=Rcore2 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=Rcore3 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 140 0 0 {name=Rcore4 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=Rcore5 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 260 0 0 {name=Rcore6 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 20 -70 0 0 {name=l2 sig_type=std_logic lab=res1}
C {devices/lab_wire.sym} 20 -10 0 0 {name=l3 sig_type=std_logic lab=res2}
C {devices/lab_wire.sym} 20 50 0 0 {name=l4 sig_type=std_logic lab=res3}
C {devices/lab_wire.sym} 20 110 0 0 {name=l5 sig_type=std_logic lab=res4}
C {devices/lab_wire.sym} 20 170 0 0 {name=l6 sig_type=std_logic lab=res5}
C {devices/lab_wire.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=res6}
N 20 290 20 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=Mnb_mirror l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 420 -450 420 -500 {lab=VDD}
N 420 -420 460 -420 {lab=VDD}
N 460 -420 460 -500 {lab=VDD}
N 420 -390 420 -260 {lab=NB}
N 420 -260 420 -240 {lab=NB}
N 420 -240 420 -200 {lab=NB}
N 420 -200 420 -130 {lab=NB}
N 420 -260 520 -260 {lab=NB}
N 520 -260 620 -260 {lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mnb_diode l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 380 -100 340 -100 {lab=NB}
N 340 -100 340 -200 {lab=NB}
N 340 -200 420 -200 {lab=NB}
N 420 -70 420 400 {lab=VSS}
N 420 -100 460 -100 {lab=VSS}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 0 {name=Minject l=60u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 240 -330 240 -360 {lab=PB}
N 240 -270 240 -240 {lab=NB}
N 240 -300 280 -300 {lab=VSS}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 200 -300 160 -300 {lab=start}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l10 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -420 0 0 {name=Mdrop l=60u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 720 -450 720 -500 {lab=VDD}
N 720 -420 760 -420 {lab=VDD}
N 760 -420 760 -500 {lab=VDD}
N 680 -420 660 -420 {lab=drop}
N 660 -420 660 -370 {lab=drop}
N 660 -370 720 -370 {lab=drop}
N 720 -390 720 -370 {lab=drop}
N 720 -370 720 -350 {lab=drop}
C {devices/lab_wire.sym} 690 -370 0 0 {name=l12 sig_type=std_logic lab=drop}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=Mpullup l=60u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 720 -320 760 -320 {lab=VDD}
N 760 -320 760 -420 {lab=VDD}
N 720 -290 720 -260 {lab=start}
N 720 -260 720 -230 {lab=start}
N 720 -260 820 -260 {lab=start}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l11 sig_type=std_logic lab=start}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=Mpulldown l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 720 -200 760 -200 {lab=VSS}
N 760 -200 760 -170 {lab=VSS}
N 760 -170 720 -170 {lab=VSS}
N 720 -170 720 400 {lab=VSS}
N 620 -320 680 -320 {lab=NB}
N 620 -320 620 -260 {lab=NB}
N 620 -260 620 -200 {lab=NB}
N 620 -200 680 -200 {lab=NB}
T {beta multiplier} -300 -560 0 0 0.3 0.3 {}
T {start-up} 640 -560 0 0 0.3 0.3 {}
T {unit PMOS, the op-amp and follower copy it\n64 um2 for matching} -360 -470 0 0 0.2 0.2 {}
T {matches Mpb_diode} 480 -460 0 0 0.2 0.2 {}
T {weak inversion at the unit current} 480 -140 0 0 0.2 0.2 {}
T {eight units of Mnb_diode} 80 -140 0 0 0.2 0.2 {}
T {about 470 kOhm in all, 150 nA at tt,\nsix 150 um sections of the narrowest rppd} 80 100 0 0 0.2 0.2 {}
T {diode drop that starves the start-up pull-up} 800 -460 0 0 0.2 0.2 {}
T {weak pull-up, about 20 nA at tt once running} 800 -360 0 0 0.2 0.2 {}
T {copy of Mnb_diode, overrides the pull-up} 800 -240 0 0 0.2 0.2 {}
T {start-up injection, off with start at VSS} 60 -330 0 0 0.2 0.2 {}
