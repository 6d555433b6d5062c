v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1040 -150 0 0 {name=p1 lab=S}
C {iopin.sym} 80 300 0 1 {name=p2 lab=BOLA}
C {iopin.sym} 80 -560 0 1 {name=p3 lab=BOLS}
C {ipin.sym} 80 200 0 0 {name=p4 lab=VGI}
C {ipin.sym} 80 -480 0 0 {name=p5 lab=VGS}
C {iopin.sym} 80 80 0 1 {name=p6 lab=CAL}
C {ipin.sym} 80 -270 0 0 {name=p8 lab=NB}
C {iopin.sym} 80 400 0 1 {name=p10 lab=VSS}
C {iopin.sym} 80 -720 0 1 {name=p11 lab=VDET}
N 80 400 880 400 {lab=VSS}
N 880 400 940 400 {lab=VSS}
N 940 400 960 400 {lab=VSS}
N 80 -560 720 -560 {lab=BOLS}
N 720 -560 760 -560 {lab=BOLS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MS l=6.32u w=12.65u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.301p ad=2.4035p ps=26.66u pd=13.41u}
N 720 -510 720 -560 {lab=BOLS}
N 720 -480 760 -480 {lab=BOLS}
N 760 -480 760 -560 {lab=BOLS}
N 80 -480 680 -480 {lab=VGS}
N 720 -450 720 -410 {lab=ms_drain}
N 720 -410 720 -370 {lab=ms_drain}
N 720 -410 780 -410 {lab=ms_drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -340 0 1 {name=MSC l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 720 -340 680 -340 {lab=BOLS}
C {lab_pin.sym} 680 -340 0 0 {name=l1 sig_type=std_logic lab=BOLS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -410 0 0 {name=MSB l=3u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
N 880 -440 880 -480 {lab=VDET}
N 880 -480 920 -480 {lab=VDET}
N 880 -410 920 -410 {lab=VDET}
N 920 -410 920 -480 {lab=VDET}
C {lab_pin.sym} 920 -480 0 1 {name=l12 sig_type=std_logic lab=VDET}
N 880 -380 880 -340 {lab=msc_gate}
N 880 -340 880 -300 {lab=msc_gate}
N 880 -340 760 -340 {lab=msc_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -270 0 0 {name=MSN l=8u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=18.68u pd=18.68u}
N 80 -270 840 -270 {lab=NB}
N 880 -240 880 -220 {lab=VSS}
N 880 -220 920 -220 {lab=VSS}
N 880 -270 920 -270 {lab=VSS}
N 920 -270 920 -220 {lab=VSS}
C {lab_pin.sym} 920 -220 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 720 -310 720 -150 {lab=S}
N 720 -150 720 -40 {lab=S}
N 720 -40 720 30 {lab=S}
N 720 -150 960 -150 {lab=S}
N 960 -150 1040 -150 {lab=S}
C {sg13g2_pr/cap_cpara.sym} 960 -120 0 0 {name=CWS model=cparasitic C=30f spiceprefix=X}
N 960 -90 960 -70 {lab=VSS}
C {lab_pin.sym} 960 -70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -10 0 1 {name=MC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 360 -40 720 -40 {lab=S}
N 360 20 360 80 {lab=CAL}
N 360 80 80 80 {lab=CAL}
N 400 -10 440 -10 {lab=VGI}
N 440 -10 440 200 {lab=VGI}
N 360 -10 320 -10 {lab=VSS}
C {lab_pin.sym} 320 -10 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 1 {name=MIC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 720 60 680 60 {lab=VSS}
C {lab_pin.sym} 680 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 720 90 720 140 {lab=mi_drain}
N 720 140 720 170 {lab=mi_drain}
N 720 140 840 140 {lab=mi_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MI l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N 80 200 440 200 {lab=VGI}
N 440 200 680 200 {lab=VGI}
N 720 200 760 200 {lab=VSS}
C {lab_pin.sym} 760 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 720 230 720 300 {lab=BOLA}
N 720 300 80 300 {lab=BOLA}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 140 0 0 {name=MIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 880 170 0 1 {name=l27 sig_type=std_logic lab=mib_source}
N 880 140 940 140 {lab=VSS}
N 940 140 940 400 {lab=VSS}
N 880 80 880 90 {lab=mic_gate}
N 880 90 880 110 {lab=mic_gate}
N 880 90 780 90 {lab=mic_gate}
N 780 90 780 60 {lab=mic_gate}
N 780 60 760 60 {lab=mic_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 50 0 0 {name=MIP l=8u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 810 50 840 50 {lab=mip_gate}
C {lab_pin.sym} 810 50 0 0 {name=l13 sig_type=std_logic lab=mip_gate}
N 880 20 920 20 {lab=VDET}
N 880 50 920 50 {lab=VDET}
N 920 50 920 20 {lab=VDET}
C {lab_pin.sym} 920 20 0 1 {name=l7 sig_type=std_logic lab=VDET}
C {lab_wire.sym} 760 -410 0 0 {name=l8 sig_type=std_logic lab=ms_drain}
C {lab_pin.sym} 840 -410 0 0 {name=l18 sig_type=std_logic lab=msf_source}
C {lab_pin.sym} 780 -410 0 1 {name=l19 sig_type=std_logic lab=ms_drain}
C {lab_wire.sym} 820 -340 0 0 {name=l9 sig_type=std_logic lab=msc_gate}
C {lab_wire.sym} 800 140 0 0 {name=l10 sig_type=std_logic lab=mi_drain}
C {lab_wire.sym} 830 90 0 0 {name=l11 sig_type=std_logic lab=mic_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 50 0 0 {name=MID l=8u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 1580 20 1620 20 {lab=VDET}
N 1580 50 1620 50 {lab=VDET}
N 1620 50 1620 20 {lab=VDET}
C {lab_pin.sym} 1620 20 0 1 {name=l14 sig_type=std_logic lab=VDET}
N 1580 80 1580 100 {lab=mip_gate}
N 1580 100 1520 100 {lab=mip_gate}
N 1520 100 1520 50 {lab=mip_gate}
N 1520 50 1540 50 {lab=mip_gate}
N 1580 100 1580 130 {lab=mip_gate}
C {lab_wire.sym} 1540 100 0 0 {name=l15 sig_type=std_logic lab=mip_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MIN l=8u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.38p ps=14.68u pd=14.68u}
N 1540 160 1500 160 {lab=NB}
C {lab_pin.sym} 1500 160 0 0 {name=l16 sig_type=std_logic lab=NB}
N 1580 190 1580 210 {lab=VSS}
N 1580 160 1620 160 {lab=VSS}
N 1620 160 1620 210 {lab=VSS}
N 1580 210 1620 210 {lab=VSS}
C {lab_pin.sym} 1620 210 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -420 0 0 {name=MSF l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 -450 0 1 {name=l20 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 1480 -420 0 0 {name=l21 sig_type=std_logic lab=ms_drain}
C {lab_pin.sym} 1520 -420 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1520 -390 1520 -330 {lab=msf_source}
C {lab_wire.sym} 1520 -360 0 1 {name=l23 sig_type=std_logic lab=msf_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MSFN l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1480 -300 0 0 {name=l24 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1520 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -270 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=MIB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 230 0 1 {name=l28 sig_type=std_logic lab=mib_source}
C {lab_pin.sym} 1080 260 0 0 {name=l29 sig_type=std_logic lab=mi_drain}
C {lab_pin.sym} 1120 260 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {follower, so that MSB's gate current lands on msf_source\nand not on MS's drain, which floats with the pair open} 1560 -470 0 0 0.2 0.2 {}
T {about 0.07 uA at tt from NB} 1560 -310 0 0 0.2 0.2 {}
T {lower half of MIB} 1160 250 0 0 0.2 0.2 {}
T {booster bias} 1480 -40 0 0 0.3 0.3 {}
T {7/8 of a reference unit from NB, about 0.2 uA at tt,\nso that MIB holds MI's drain where the PB-fed copy did} 1640 170 0 0 0.2 0.2 {}
T {matches MIP} 1640 60 0 0 0.2 0.2 {}
T {skimming, regulated cascode} 460 -620 0 0 0.3 0.3 {}
T {injection, regulated cascode} 460 330 0 0 0.3 0.3 {}
T {boosters} 980 -470 0 0 0.3 0.3 {}
T {boosters} 980 120 0 0 0.3 0.3 {}
T {calibration} 220 -80 0 0 0.3 0.3 {}
T {80 um2 for 1/f noise against the leakage row, W/L = 2 as long as\nthe 3.5 uA at 125 C and 1.08 V leave MS in saturation} 200 -530 0 0 0.2 0.2 {}
T {MS and MSC share one n-well tied to BOLS,\nso no well at VDD touches S} 440 -400 0 0 0.2 0.2 {}
T {narrow drain on S, its junction in the BOLS well\nlimits the output resistance at 125 C} 440 -330 0 0 0.2 0.2 {}
T {source and well on VDET, which carries no bolometer current,\nso VDD does not reach S through MS's drain; long and narrow,\nso that MSF's shift and its own VSG leave MS and MSC room\nat every corner} 980 -430 0 0 0.2 0.2 {}
T {about 0.2 uA at tt from NB} 980 -290 0 0 0.2 0.2 {}
T {estimated wire load of S} 990 -120 0 0 0.2 0.2 {}
T {little capacitance and leakage on S} 220 30 0 0 0.2 0.2 {}
T {narrow drain on S, L = 1 um for gain} 460 100 0 0 0.2 0.2 {}
T {200 um2 for 1/f noise} 460 230 0 0 0.2 0.2 {}
T {two minimum-length devices in series hold MI's drain between\n0.27 V at ff and 125 C and 0.49 V at ss and -40 C; their high\nthreshold keeps the channel weak, so the gates draw 0.3 pA\nfrom MI's drain with the pair open (0.6 um2 of strong\ninversion drew 20 pA)} 980 150 0 0 0.2 0.2 {}
T {copies MID on VDET, so that no bias in the cell is referred to VDD} 980 40 0 0 0.2 0.2 {}
