v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 960 150 0 0 {name=p8 lab=S}
C {iopin.sym} 960 480 0 0 {name=p10 lab=X}
C {iopin.sym} 820 1060 0 0 {name=p13 lab=P}
C {iopin.sym} 1120 740 0 0 {name=p11 lab=OUT}
C {iopin.sym} 800 -60 0 0 {name=p7 lab=VS}
C {iopin.sym} 960 700 0 0 {name=p9 lab=VREF}
C {iopin.sym} 800 840 0 0 {name=p12 lab=VRST}
C {ipin.sym} -120 0 0 0 {name=p3 lab=RST}
C {ipin.sym} -120 300 0 0 {name=p4 lab=RSTD}
C {ipin.sym} -120 600 0 0 {name=p5 lab=CLAMP}
C {ipin.sym} -120 1200 0 0 {name=p6 lab=INTG}
C {iopin.sym} -180 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -180 -200 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -50 0 0 {name=MPIRSTN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 50 0 0 {name=MNIRSTN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=rst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -50 0 0 {name=MPIRSTB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 50 0 0 {name=MNIRSTB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -40 -100 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 250 0 0 {name=MPIRSTDN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 350 0 0 {name=MNIRSTDN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 120 300 0 0 {name=l4 sig_type=std_logic lab=rstd_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 250 0 0 {name=MPIRSTDB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 350 0 0 {name=MNIRSTDB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -40 200 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 400 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 550 0 0 {name=MPICLAMPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 650 0 0 {name=MNICLAMPN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 120 600 0 0 {name=l7 sig_type=std_logic lab=clamp_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 550 0 0 {name=MPICLAMPB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 650 0 0 {name=MNICLAMPB l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -40 500 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 700 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 1150 0 0 {name=MPIINTGN l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1250 0 0 {name=MNIINTGN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 120 1200 0 0 {name=l10 sig_type=std_logic lab=intg_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1150 0 0 {name=MPIINTGB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1250 0 0 {name=MNIINTGB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -40 1100 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 1300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 2 1 {name=MRST l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 440 0 0 0 {name=l16 sig_type=std_logic lab=rst_buf}
C {lab_pin.sym} 760 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MRSTD l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 440 300 0 0 {name=l18 sig_type=std_logic lab=rstd_buf}
C {lab_pin.sym} 760 300 0 1 {name=l19 sig_type=std_logic lab=VS}
C {lab_wire.sym} 440 600 0 0 {name=l20 sig_type=std_logic lab=clamp_buf}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 540 0 0 {name=MCLX l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 680 0 0 {name=MCLO l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 540 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 680 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 780 610 0 0 {name=l23 sig_type=std_logic lab=clamp_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 640 0 0 {name=MCLM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 800 640 0 0 {name=l24 sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 880 640 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 2 1 {name=MPRST l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 440 900 0 0 {name=l26 sig_type=std_logic lab=prst_buf}
C {lab_pin.sym} 760 900 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MINTN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_wire.sym} 440 1200 0 0 {name=l28 sig_type=std_logic lab=intg_buf}
C {lab_pin.sym} 760 1200 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1200 2 0 {name=MINTP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 960 1200 0 1 {name=l30 sig_type=std_logic lab=intg_n}
C {lab_pin.sym} 880 1200 0 0 {name=l31 sig_type=std_logic lab=VDD}
N -120 0 0 0 {lab=RST}
N 0 -50 0 0 {lab=RST}
N 0 0 0 50 {lab=RST}
N 40 -20 40 0 {lab=rst_n}
N 40 0 40 20 {lab=rst_n}
N 40 -100 40 -80 {lab=VDD}
N 40 80 40 100 {lab=VSS}
N 40 -50 60 -50 {lab=VDD}
N 60 -100 60 -50 {lab=VDD}
N 40 50 60 50 {lab=VSS}
N 60 50 60 100 {lab=VSS}
N 40 0 120 0 {lab=rst_n}
N 120 0 200 0 {lab=rst_n}
N 200 -50 200 0 {lab=rst_n}
N 200 0 200 50 {lab=rst_n}
N 240 -20 240 0 {lab=rst_buf}
N 240 0 240 20 {lab=rst_buf}
N 240 -100 240 -80 {lab=VDD}
N 240 80 240 100 {lab=VSS}
N 240 -50 260 -50 {lab=VDD}
N 260 -100 260 -50 {lab=VDD}
N 240 50 260 50 {lab=VSS}
N 260 50 260 100 {lab=VSS}
N -40 -100 40 -100 {lab=VDD}
N 40 -100 60 -100 {lab=VDD}
N 60 -100 240 -100 {lab=VDD}
N 240 -100 260 -100 {lab=VDD}
N -40 100 40 100 {lab=VSS}
N 40 100 60 100 {lab=VSS}
N 60 100 240 100 {lab=VSS}
N 240 100 260 100 {lab=VSS}
N -120 300 0 300 {lab=RSTD}
N 0 250 0 300 {lab=RSTD}
N 0 300 0 350 {lab=RSTD}
N 40 280 40 300 {lab=rstd_n}
N 40 300 40 320 {lab=rstd_n}
N 40 200 40 220 {lab=VDD}
N 40 380 40 400 {lab=VSS}
N 40 250 60 250 {lab=VDD}
N 60 200 60 250 {lab=VDD}
N 40 350 60 350 {lab=VSS}
N 60 350 60 400 {lab=VSS}
N 40 300 120 300 {lab=rstd_n}
N 120 300 200 300 {lab=rstd_n}
N 200 250 200 300 {lab=rstd_n}
N 200 300 200 350 {lab=rstd_n}
N 240 280 240 300 {lab=rstd_buf}
N 240 300 240 320 {lab=rstd_buf}
N 240 200 240 220 {lab=VDD}
N 240 380 240 400 {lab=VSS}
N 240 250 260 250 {lab=VDD}
N 260 200 260 250 {lab=VDD}
N 240 350 260 350 {lab=VSS}
N 260 350 260 400 {lab=VSS}
N -40 200 40 200 {lab=VDD}
N 40 200 60 200 {lab=VDD}
N 60 200 240 200 {lab=VDD}
N 240 200 260 200 {lab=VDD}
N -40 400 40 400 {lab=VSS}
N 40 400 60 400 {lab=VSS}
N 60 400 240 400 {lab=VSS}
N 240 400 260 400 {lab=VSS}
N -120 600 0 600 {lab=CLAMP}
N 0 550 0 600 {lab=CLAMP}
N 0 600 0 650 {lab=CLAMP}
N 40 580 40 600 {lab=clamp_n}
N 40 600 40 620 {lab=clamp_n}
N 40 500 40 520 {lab=VDD}
N 40 680 40 700 {lab=VSS}
N 40 550 60 550 {lab=VDD}
N 60 500 60 550 {lab=VDD}
N 40 650 60 650 {lab=VSS}
N 60 650 60 700 {lab=VSS}
N 40 600 120 600 {lab=clamp_n}
N 120 600 200 600 {lab=clamp_n}
N 200 550 200 600 {lab=clamp_n}
N 200 600 200 650 {lab=clamp_n}
N 240 580 240 600 {lab=clamp_buf}
N 240 600 240 620 {lab=clamp_buf}
N 240 500 240 520 {lab=VDD}
N 240 680 240 700 {lab=VSS}
N 240 550 260 550 {lab=VDD}
N 260 500 260 550 {lab=VDD}
N 240 650 260 650 {lab=VSS}
N 260 650 260 700 {lab=VSS}
N -40 500 40 500 {lab=VDD}
N 40 500 60 500 {lab=VDD}
N 60 500 240 500 {lab=VDD}
N 240 500 260 500 {lab=VDD}
N -40 700 40 700 {lab=VSS}
N 40 700 60 700 {lab=VSS}
N 60 700 240 700 {lab=VSS}
N 240 700 260 700 {lab=VSS}
N -120 1200 0 1200 {lab=INTG}
N 0 1150 0 1200 {lab=INTG}
N 0 1200 0 1250 {lab=INTG}
N 40 1180 40 1200 {lab=intg_n}
N 40 1200 40 1220 {lab=intg_n}
N 40 1100 40 1120 {lab=VDD}
N 40 1280 40 1300 {lab=VSS}
N 40 1150 60 1150 {lab=VDD}
N 60 1100 60 1150 {lab=VDD}
N 40 1250 60 1250 {lab=VSS}
N 60 1250 60 1300 {lab=VSS}
N 40 1200 120 1200 {lab=intg_n}
N 120 1200 200 1200 {lab=intg_n}
N 200 1150 200 1200 {lab=intg_n}
N 200 1200 200 1250 {lab=intg_n}
N 240 1180 240 1200 {lab=intg_buf}
N 240 1200 240 1220 {lab=intg_buf}
N 240 1100 240 1120 {lab=VDD}
N 240 1280 240 1300 {lab=VSS}
N 240 1150 260 1150 {lab=VDD}
N 260 1100 260 1150 {lab=VDD}
N 240 1250 260 1250 {lab=VSS}
N 260 1250 260 1300 {lab=VSS}
N -40 1100 40 1100 {lab=VDD}
N 40 1100 60 1100 {lab=VDD}
N 60 1100 240 1100 {lab=VDD}
N 240 1100 260 1100 {lab=VDD}
N -40 1300 40 1300 {lab=VSS}
N 40 1300 60 1300 {lab=VSS}
N 60 1300 240 1300 {lab=VSS}
N 240 1300 260 1300 {lab=VSS}
N 240 0 440 0 {lab=rst_buf}
N 440 0 680 0 {lab=rst_buf}
N 720 -60 720 -30 {lab=VS}
N 720 -60 800 -60 {lab=VS}
N 720 0 760 0 {lab=VSS}
N 240 300 440 300 {lab=rstd_buf}
N 440 300 680 300 {lab=rstd_buf}
N 720 300 760 300 {lab=VS}
N 720 30 720 150 {lab=S}
N 720 150 720 270 {lab=S}
N 720 330 720 360 {lab=S}
N 720 360 800 360 {lab=S}
N 800 150 800 360 {lab=S}
N 720 150 800 150 {lab=S}
N 800 150 960 150 {lab=S}
N 240 600 440 600 {lab=clamp_buf}
N 440 600 640 600 {lab=clamp_buf}
N 640 540 640 600 {lab=clamp_buf}
N 640 600 640 680 {lab=clamp_buf}
N 640 540 680 540 {lab=clamp_buf}
N 640 680 680 680 {lab=clamp_buf}
N 720 540 760 540 {lab=VSS}
N 720 680 760 680 {lab=VSS}
N 720 570 720 610 {lab=clamp_mid}
N 720 610 720 650 {lab=clamp_mid}
N 720 610 780 610 {lab=clamp_mid}
N 780 610 840 610 {lab=clamp_mid}
N 840 640 880 640 {lab=VSS}
N 840 670 840 700 {lab=VREF}
N 840 700 960 700 {lab=VREF}
N 720 480 720 510 {lab=X}
N 720 480 960 480 {lab=X}
N 720 710 720 740 {lab=OUT}
N 720 740 1040 740 {lab=OUT}
N 1040 740 1120 740 {lab=OUT}
N 1040 740 1040 1260 {lab=OUT}
N 240 900 440 900 {lab=prst_buf}
N 440 900 680 900 {lab=prst_buf}
N 720 840 720 870 {lab=VRST}
N 720 840 800 840 {lab=VRST}
N 720 900 760 900 {lab=VSS}
N 240 1200 440 1200 {lab=intg_buf}
N 440 1200 680 1200 {lab=intg_buf}
N 720 1200 760 1200 {lab=VSS}
N 880 1200 920 1200 {lab=VDD}
N 720 930 720 1140 {lab=P}
N 720 1140 720 1170 {lab=P}
N 720 1140 820 1140 {lab=P}
N 820 1140 920 1140 {lab=P}
N 920 1140 920 1170 {lab=P}
N 820 1060 820 1140 {lab=P}
N 720 1230 720 1260 {lab=OUT}
N 720 1260 920 1260 {lab=OUT}
N 920 1260 1040 1260 {lab=OUT}
N 920 1230 920 1260 {lab=OUT}
T {drivers} -120 -160 0 0 0.3 0.3 {}
T {reset} 660 -200 0 0 0.3 0.3 {}
T {clamp} 660 420 0 0 0.3 0.3 {}
T {integrate} 660 1020 0 0 0.3 0.3 {}
T {two inverters a phase give its complement and a buffered true drive,
NMOS 0.5 / 0.2 and PMOS 1 / 0.2: small load on the phase lines,
PMOS twice the NMOS for even edges
MNICLAMPB 0.5 / 4: a weak pull-down slows the clamp's opening edge
so that more of MCLX's channel charge leaves towards the middle node} -120 1360 0 0 0.2 0.2 {}
T {MRST 1 / 1: 37.6 kOhm at ss_cold with S at VS, against 50 kOhm} 860 -40 0 0 0.2 0.2 {}
T {MRSTD 0.5 / 1: half of MRST, so that its holes cancel the electrons
that MRST leaves on S, in its own n-well tied to VS, off through integration} 860 260 0 0 0.2 0.2 {}
T {MCLX 0.5 / 0.25: X side, a quarter of the gate area of 1 / 0.5 for less charge
on X at the opening edge, 11.7 kOhm for the clamp at ss_cold} 1040 450 0 0 0.2 0.2 {}
T {MCLO 2 / 0.5: OUT side, wider to keep the clamp loop's pole high
MCLM 0.5 / 0.5: holds the middle node at VREF while the clamp is open,
so that MCLX sees only the op-amp offset} 1040 600 0 0 0.2 0.2 {}
T {MPRST 1 / 0.5: at most 2.6 kOhm, P settles in nanoseconds} 860 860 0 0 0.2 0.2 {}
T {MINTN 4 / 0.5 and MINTP 8 / 0.5: a transmission gate,
since OUT spans 0.15 to 0.55 V} 1080 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPEMPTYA l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 30 0 1 {name=l101 sig_type=std_logic lab=empty_n}
C {lab_pin.sym} 1780 0 0 0 {name=l102 sig_type=std_logic lab=rstd_buf}
C {lab_pin.sym} 1820 -30 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MNEMPTYA l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 120 0 1 {name=l105 sig_type=std_logic lab=empty_mid}
C {lab_pin.sym} 1780 150 0 0 {name=l106 sig_type=std_logic lab=rstd_buf}
C {lab_pin.sym} 1820 180 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPEMPTYB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 30 0 1 {name=l109 sig_type=std_logic lab=empty_n}
C {lab_pin.sym} 1980 0 0 0 {name=l110 sig_type=std_logic lab=rst_buf}
C {lab_pin.sym} 2020 -30 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MNEMPTYB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 120 0 1 {name=l113 sig_type=std_logic lab=empty_n}
C {lab_pin.sym} 1980 150 0 0 {name=l114 sig_type=std_logic lab=rst_buf}
C {lab_pin.sym} 2020 180 0 1 {name=l115 sig_type=std_logic lab=empty_mid}
C {lab_pin.sym} 2020 150 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPIEMPTY l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 30 0 1 {name=l117 sig_type=std_logic lab=empty_buf}
C {lab_pin.sym} 2180 0 0 0 {name=l118 sig_type=std_logic lab=empty_n}
C {lab_pin.sym} 2220 -30 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 150 0 0 {name=MNIEMPTY l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2220 120 0 1 {name=l121 sig_type=std_logic lab=empty_buf}
C {lab_pin.sym} 2180 150 0 0 {name=l122 sig_type=std_logic lab=empty_n}
C {lab_pin.sym} 2220 180 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 150 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 450 0 0 {name=MPPRSTA l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 480 0 1 {name=l125 sig_type=std_logic lab=prst_mid}
C {lab_pin.sym} 1780 450 0 0 {name=l126 sig_type=std_logic lab=empty_buf}
C {lab_pin.sym} 1820 420 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 450 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPPRSTB l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 630 0 1 {name=l129 sig_type=std_logic lab=prst_buf}
C {lab_pin.sym} 1780 600 0 0 {name=l130 sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 1820 570 0 1 {name=l131 sig_type=std_logic lab=prst_mid}
C {lab_pin.sym} 1820 600 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MNPRSTA l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 720 0 1 {name=l133 sig_type=std_logic lab=prst_buf}
C {lab_pin.sym} 1980 750 0 0 {name=l134 sig_type=std_logic lab=empty_buf}
C {lab_pin.sym} 2020 780 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 750 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 750 0 0 {name=MNPRSTB l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2220 720 0 1 {name=l137 sig_type=std_logic lab=prst_buf}
C {lab_pin.sym} 2180 750 0 0 {name=l138 sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 2220 780 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 750 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1050 0 0 {name=MEMPTYN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 1020 0 1 {name=l141 sig_type=std_logic lab=P}
C {lab_pin.sym} 1780 1050 0 0 {name=l142 sig_type=std_logic lab=empty_buf}
C {lab_pin.sym} 1820 1080 0 1 {name=l143 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1820 1050 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1050 0 0 {name=MEMPTYP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 1080 0 1 {name=l145 sig_type=std_logic lab=P}
C {lab_pin.sym} 2080 1050 0 0 {name=l146 sig_type=std_logic lab=empty_n}
C {lab_pin.sym} 2120 1020 0 1 {name=l147 sig_type=std_logic lab=VS}
C {lab_pin.sym} 2120 1050 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {empty} 1740 -200 0 0 0.3 0.3 {}
T {EMPTY = RST and RSTD, closed from count 2 to 12 while RST holds S at VS;
PRST = CLAMP and not EMPTY reads the inverter that drives MEMPTYN,
so PRST cannot close before both halves of EMPTY have opened}  1740 -160 0 0 0.2 0.2 {}
T {NAND and inverter NMOS 0.5 and PMOS 1: small load on RST and RSTD;
L 0.5 where a gate track lands beside the joined drains} 2300 0 0 0 0.2 0.2 {}
T {NOR NMOS 0.5 / 0.2, PMOS 1 / 0.2 in series: PRST closing
a few nanoseconds later costs nothing} 2300 600 0 0 0.2 0.2 {}
T {MEMPTYN 1 / 0.5 and MEMPTYP 1 / 0.5: 22 kOhm at ss_cold 10 mV below VS
and 13 kOhm from an overrange P of 1 V, so Cint empties within a microsecond
MEMPTYP's n-well at VDD, as MINTP's: its leakage lands on P and VS, both driven} 2300 1020 0 0 0.2 0.2 {}
