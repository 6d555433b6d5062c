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
N -200 0 0 0 {lab=S}
N 0 0 0 -240 {lab=S}
N -200 20 -20 20 {lab=P}
N -20 20 -20 240 {lab=P}
N -200 40 -40 40 {lab=VRST}
N -40 40 -40 260 {lab=VRST}
N -200 60 -140 60 {lab=TRIM4}
N -140 60 -140 280 {lab=TRIM4}
N -200 80 -120 80 {lab=TRIM3}
N -120 80 -120 300 {lab=TRIM3}
N -200 100 -100 100 {lab=TRIM2}
N -100 100 -100 320 {lab=TRIM2}
N -200 120 -80 120 {lab=TRIM1}
N -80 120 -80 340 {lab=TRIM1}
N -200 140 -60 140 {lab=TRIM0}
N -60 140 -60 360 {lab=TRIM0}
N -200 160 -180 160 {lab=VDD}
N -200 180 -180 180 {lab=VSS}
N 200 -30 200 -240 {lab=S}
N 200 30 200 240 {lab=P}
N 400 -200 400 -240 {lab=S}
N 400 -140 400 -110 {lab=plate4}
N 460 -200 460 -240 {lab=S}
N 460 -140 460 -110 {lab=plate4}
N 520 -200 520 -240 {lab=S}
N 520 -140 520 -110 {lab=plate4}
N 580 -200 580 -240 {lab=S}
N 580 -140 580 -110 {lab=plate4}
N 640 -200 640 -240 {lab=S}
N 640 -140 640 -110 {lab=plate4}
N 700 -200 700 -240 {lab=S}
N 700 -140 700 -110 {lab=plate4}
N 760 -200 760 -240 {lab=S}
N 760 -140 760 -110 {lab=plate4}
N 820 -200 820 -240 {lab=S}
N 820 -140 820 -110 {lab=plate4}
N 880 -200 880 -240 {lab=S}
N 880 -140 880 -110 {lab=plate4}
N 940 -200 940 -240 {lab=S}
N 940 -140 940 -110 {lab=plate4}
N 1000 -200 1000 -240 {lab=S}
N 1000 -140 1000 -110 {lab=plate4}
N 1060 -200 1060 -240 {lab=S}
N 1060 -140 1060 -110 {lab=plate4}
N 1120 -200 1120 -240 {lab=S}
N 1120 -140 1120 -110 {lab=plate4}
N 1180 -200 1180 -240 {lab=S}
N 1180 -140 1180 -110 {lab=plate4}
N 1240 -200 1240 -240 {lab=S}
N 1240 -140 1240 -110 {lab=plate4}
N 1300 -200 1300 -240 {lab=S}
N 1300 -140 1300 -110 {lab=plate4}
N 420 -110 420 -60 {lab=plate4}
N 420 -60 420 -30 {lab=plate4}
N 420 -60 520 -60 {lab=plate4}
N 520 -60 600 -60 {lab=plate4}
N 600 -60 680 -60 {lab=plate4}
N 520 -60 520 -30 {lab=plate4}
N 420 30 420 60 {lab=P}
N 420 60 420 240 {lab=P}
N 520 30 520 60 {lab=P}
N 520 60 420 60 {lab=P}
N 420 0 440 0 {lab=VSS}
N 520 0 500 0 {lab=VDD}
N 680 -60 680 -30 {lab=plate4}
N 680 30 680 60 {lab=VSS}
N 680 0 660 0 {lab=VSS}
N 860 -100 860 -120 {lab=VDD}
N 860 -70 880 -70 {lab=VDD}
N 860 100 860 120 {lab=VSS}
N 860 70 880 70 {lab=VSS}
N 860 -40 860 0 {lab=trim4_n}
N 860 0 860 40 {lab=trim4_n}
N 860 0 920 0 {lab=trim4_n}
N 920 0 920 160 {lab=trim4_n}
N 920 160 740 160 {lab=trim4_n}
N 740 160 560 0 {lab=trim4_n}
N 720 0 740 0 {lab=trim4_n}
N 740 0 740 160 {lab=trim4_n}
N 740 160 660 160 {lab=trim4_n}
N 660 160 580 160 {lab=trim4_n}
N 580 160 580 0 {lab=trim4_n}
N 580 0 560 0 {lab=trim4_n}
N 820 -70 820 0 {lab=TRIM4}
N 820 0 820 70 {lab=TRIM4}
N 800 280 800 0 {lab=TRIM4}
N 800 0 820 0 {lab=TRIM4}
N 360 280 360 0 {lab=TRIM4}
N 360 0 380 0 {lab=TRIM4}
N 1400 -200 1400 -240 {lab=S}
N 1400 -140 1400 -110 {lab=plate3}
N 1460 -200 1460 -240 {lab=S}
N 1460 -140 1460 -110 {lab=plate3}
N 1520 -200 1520 -240 {lab=S}
N 1520 -140 1520 -110 {lab=plate3}
N 1580 -200 1580 -240 {lab=S}
N 1580 -140 1580 -110 {lab=plate3}
N 1640 -200 1640 -240 {lab=S}
N 1640 -140 1640 -110 {lab=plate3}
N 1700 -200 1700 -240 {lab=S}
N 1700 -140 1700 -110 {lab=plate3}
N 1760 -200 1760 -240 {lab=S}
N 1760 -140 1760 -110 {lab=plate3}
N 1820 -200 1820 -240 {lab=S}
N 1820 -140 1820 -110 {lab=plate3}
N 1420 -110 1420 -60 {lab=plate3}
N 1420 -60 1420 -30 {lab=plate3}
N 1420 -60 1520 -60 {lab=plate3}
N 1520 -60 1600 -60 {lab=plate3}
N 1600 -60 1680 -60 {lab=plate3}
N 1520 -60 1520 -30 {lab=plate3}
N 1420 30 1420 60 {lab=P}
N 1420 60 1420 240 {lab=P}
N 1520 30 1520 60 {lab=P}
N 1520 60 1420 60 {lab=P}
N 1420 0 1440 0 {lab=VSS}
N 1520 0 1500 0 {lab=VDD}
N 1680 -60 1680 -30 {lab=plate3}
N 1680 30 1680 60 {lab=VSS}
N 1680 0 1660 0 {lab=VSS}
N 1860 -100 1860 -120 {lab=VDD}
N 1860 -70 1880 -70 {lab=VDD}
N 1860 100 1860 120 {lab=VSS}
N 1860 70 1880 70 {lab=VSS}
N 1860 -40 1860 0 {lab=trim3_n}
N 1860 0 1860 40 {lab=trim3_n}
N 1860 0 1920 0 {lab=trim3_n}
N 1920 0 1920 160 {lab=trim3_n}
N 1920 160 1740 160 {lab=trim3_n}
N 1740 160 1560 0 {lab=trim3_n}
N 1720 0 1740 0 {lab=trim3_n}
N 1740 0 1740 160 {lab=trim3_n}
N 1740 160 1660 160 {lab=trim3_n}
N 1660 160 1580 160 {lab=trim3_n}
N 1580 160 1580 0 {lab=trim3_n}
N 1580 0 1560 0 {lab=trim3_n}
N 1820 -70 1820 0 {lab=TRIM3}
N 1820 0 1820 70 {lab=TRIM3}
N 1800 300 1800 0 {lab=TRIM3}
N 1800 0 1820 0 {lab=TRIM3}
N 1360 300 1360 0 {lab=TRIM3}
N 1360 0 1380 0 {lab=TRIM3}
N 2000 -200 2000 -240 {lab=S}
N 2000 -140 2000 -110 {lab=plate2}
N 2060 -200 2060 -240 {lab=S}
N 2060 -140 2060 -110 {lab=plate2}
N 2120 -200 2120 -240 {lab=S}
N 2120 -140 2120 -110 {lab=plate2}
N 2180 -200 2180 -240 {lab=S}
N 2180 -140 2180 -110 {lab=plate2}
N 2020 -110 2020 -60 {lab=plate2}
N 2020 -60 2020 -30 {lab=plate2}
N 2020 -60 2120 -60 {lab=plate2}
N 2120 -60 2200 -60 {lab=plate2}
N 2200 -60 2280 -60 {lab=plate2}
N 2120 -60 2120 -30 {lab=plate2}
N 2020 30 2020 60 {lab=P}
N 2020 60 2020 240 {lab=P}
N 2120 30 2120 60 {lab=P}
N 2120 60 2020 60 {lab=P}
N 2020 0 2040 0 {lab=VSS}
N 2120 0 2100 0 {lab=VDD}
N 2280 -60 2280 -30 {lab=plate2}
N 2280 30 2280 60 {lab=VSS}
N 2280 0 2260 0 {lab=VSS}
N 2460 -100 2460 -120 {lab=VDD}
N 2460 -70 2480 -70 {lab=VDD}
N 2460 100 2460 120 {lab=VSS}
N 2460 70 2480 70 {lab=VSS}
N 2460 -40 2460 0 {lab=trim2_n}
N 2460 0 2460 40 {lab=trim2_n}
N 2460 0 2520 0 {lab=trim2_n}
N 2520 0 2520 160 {lab=trim2_n}
N 2520 160 2340 160 {lab=trim2_n}
N 2340 160 2160 0 {lab=trim2_n}
N 2320 0 2340 0 {lab=trim2_n}
N 2340 0 2340 160 {lab=trim2_n}
N 2340 160 2260 160 {lab=trim2_n}
N 2260 160 2180 160 {lab=trim2_n}
N 2180 160 2180 0 {lab=trim2_n}
N 2180 0 2160 0 {lab=trim2_n}
N 2420 -70 2420 0 {lab=TRIM2}
N 2420 0 2420 70 {lab=TRIM2}
N 2400 320 2400 0 {lab=TRIM2}
N 2400 0 2420 0 {lab=TRIM2}
N 1960 320 1960 0 {lab=TRIM2}
N 1960 0 1980 0 {lab=TRIM2}
N 2600 -200 2600 -240 {lab=S}
N 2600 -140 2600 -110 {lab=plate1}
N 2660 -200 2660 -240 {lab=S}
N 2660 -140 2660 -110 {lab=plate1}
N 2620 -110 2620 -60 {lab=plate1}
N 2620 -60 2620 -30 {lab=plate1}
N 2620 -60 2720 -60 {lab=plate1}
N 2720 -60 2800 -60 {lab=plate1}
N 2800 -60 2880 -60 {lab=plate1}
N 2720 -60 2720 -30 {lab=plate1}
N 2620 30 2620 60 {lab=P}
N 2620 60 2620 240 {lab=P}
N 2720 30 2720 60 {lab=P}
N 2720 60 2620 60 {lab=P}
N 2620 0 2640 0 {lab=VSS}
N 2720 0 2700 0 {lab=VDD}
N 2880 -60 2880 -30 {lab=plate1}
N 2880 30 2880 60 {lab=VSS}
N 2880 0 2860 0 {lab=VSS}
N 3060 -100 3060 -120 {lab=VDD}
N 3060 -70 3080 -70 {lab=VDD}
N 3060 100 3060 120 {lab=VSS}
N 3060 70 3080 70 {lab=VSS}
N 3060 -40 3060 0 {lab=trim1_n}
N 3060 0 3060 40 {lab=trim1_n}
N 3060 0 3120 0 {lab=trim1_n}
N 3120 0 3120 160 {lab=trim1_n}
N 3120 160 2940 160 {lab=trim1_n}
N 2940 160 2760 0 {lab=trim1_n}
N 2920 0 2940 0 {lab=trim1_n}
N 2940 0 2940 160 {lab=trim1_n}
N 2940 160 2860 160 {lab=trim1_n}
N 2860 160 2780 160 {lab=trim1_n}
N 2780 160 2780 0 {lab=trim1_n}
N 2780 0 2760 0 {lab=trim1_n}
N 3020 -70 3020 0 {lab=TRIM1}
N 3020 0 3020 70 {lab=TRIM1}
N 3000 340 3000 0 {lab=TRIM1}
N 3000 0 3020 0 {lab=TRIM1}
N 2560 340 2560 0 {lab=TRIM1}
N 2560 0 2580 0 {lab=TRIM1}
N 3200 -200 3200 -240 {lab=S}
N 3200 -140 3200 -110 {lab=plate0}
N 3220 -110 3220 -60 {lab=plate0}
N 3220 -60 3220 -30 {lab=plate0}
N 3220 -60 3320 -60 {lab=plate0}
N 3320 -60 3400 -60 {lab=plate0}
N 3400 -60 3480 -60 {lab=plate0}
N 3320 -60 3320 -30 {lab=plate0}
N 3220 30 3220 60 {lab=P}
N 3220 60 3220 240 {lab=P}
N 3320 30 3320 60 {lab=P}
N 3320 60 3220 60 {lab=P}
N 3220 0 3240 0 {lab=VSS}
N 3320 0 3300 0 {lab=VDD}
N 3480 -60 3480 -30 {lab=plate0}
N 3480 30 3480 60 {lab=VSS}
N 3480 0 3460 0 {lab=VSS}
N 3660 -100 3660 -120 {lab=VDD}
N 3660 -70 3680 -70 {lab=VDD}
N 3660 100 3660 120 {lab=VSS}
N 3660 70 3680 70 {lab=VSS}
N 3660 -40 3660 0 {lab=trim0_n}
N 3660 0 3660 40 {lab=trim0_n}
N 3660 0 3720 0 {lab=trim0_n}
N 3720 0 3720 160 {lab=trim0_n}
N 3720 160 3540 160 {lab=trim0_n}
N 3540 160 3360 0 {lab=trim0_n}
N 3520 0 3540 0 {lab=trim0_n}
N 3540 0 3540 160 {lab=trim0_n}
N 3540 160 3460 160 {lab=trim0_n}
N 3460 160 3380 160 {lab=trim0_n}
N 3380 160 3380 0 {lab=trim0_n}
N 3380 0 3360 0 {lab=trim0_n}
N 3620 -70 3620 0 {lab=TRIM0}
N 3620 0 3620 70 {lab=TRIM0}
N 3600 360 3600 0 {lab=TRIM0}
N 3600 0 3620 0 {lab=TRIM0}
N 3160 360 3160 0 {lab=TRIM0}
N 3160 0 3180 0 {lab=TRIM0}
N 3840 170 3840 160 {lab=VSS}
N 3840 230 3840 260 {lab=VRST}
N 3880 170 3880 160 {lab=VSS}
N 3880 230 3880 260 {lab=VRST}
N 3920 170 3920 160 {lab=VSS}
N 3920 230 3920 260 {lab=VRST}
N 3960 170 3960 160 {lab=VSS}
N 3960 230 3960 260 {lab=VRST}
N 4000 170 4000 160 {lab=VSS}
N 4000 230 4000 260 {lab=VRST}
N 4040 170 4040 160 {lab=VSS}
N 4040 230 4040 260 {lab=VRST}
N 4080 170 4080 160 {lab=VSS}
N 4080 230 4080 260 {lab=VRST}
N 4120 170 4120 160 {lab=VSS}
N 4120 230 4120 260 {lab=VRST}
N 4160 170 4160 160 {lab=VSS}
N 4160 230 4160 260 {lab=VRST}
N 4200 170 4200 160 {lab=VSS}
N 4200 230 4200 260 {lab=VRST}
N 4240 170 4240 160 {lab=VSS}
N 4240 230 4240 260 {lab=VRST}
N 4280 170 4280 160 {lab=VSS}
N 4280 230 4280 260 {lab=VRST}
N 4320 170 4320 160 {lab=VSS}
N 4320 230 4320 260 {lab=VRST}
N 4360 170 4360 160 {lab=VSS}
N 4360 230 4360 260 {lab=VRST}
N 4400 170 4400 160 {lab=VSS}
N 4400 230 4400 260 {lab=VRST}
N 4440 170 4440 160 {lab=VSS}
N 4440 230 4440 260 {lab=VRST}
N 4480 170 4480 160 {lab=VSS}
N 4480 230 4480 260 {lab=VRST}
N 4520 170 4520 160 {lab=VSS}
N 4520 230 4520 260 {lab=VRST}
N 4560 170 4560 160 {lab=VSS}
N 4560 230 4560 260 {lab=VRST}
N 4600 170 4600 160 {lab=VSS}
N 4600 230 4600 260 {lab=VRST}
N 4640 170 4640 160 {lab=VSS}
N 4640 230 4640 260 {lab=VRST}
N 4680 170 4680 160 {lab=VSS}
N 4680 230 4680 260 {lab=VRST}
N 4720 170 4720 160 {lab=VSS}
N 4720 230 4720 260 {lab=VRST}
N 0 -240 200 -240 {lab=S}
N 200 -240 400 -240 {lab=S}
N 400 -240 460 -240 {lab=S}
N 460 -240 520 -240 {lab=S}
N 520 -240 580 -240 {lab=S}
N 580 -240 640 -240 {lab=S}
N 640 -240 700 -240 {lab=S}
N 700 -240 760 -240 {lab=S}
N 760 -240 820 -240 {lab=S}
N 820 -240 880 -240 {lab=S}
N 880 -240 940 -240 {lab=S}
N 940 -240 1000 -240 {lab=S}
N 1000 -240 1060 -240 {lab=S}
N 1060 -240 1120 -240 {lab=S}
N 1120 -240 1180 -240 {lab=S}
N 1180 -240 1240 -240 {lab=S}
N 1240 -240 1300 -240 {lab=S}
N 1300 -240 1400 -240 {lab=S}
N 1400 -240 1460 -240 {lab=S}
N 1460 -240 1520 -240 {lab=S}
N 1520 -240 1580 -240 {lab=S}
N 1580 -240 1640 -240 {lab=S}
N 1640 -240 1700 -240 {lab=S}
N 1700 -240 1760 -240 {lab=S}
N 1760 -240 1820 -240 {lab=S}
N 1820 -240 2000 -240 {lab=S}
N 2000 -240 2060 -240 {lab=S}
N 2060 -240 2120 -240 {lab=S}
N 2120 -240 2180 -240 {lab=S}
N 2180 -240 2600 -240 {lab=S}
N 2600 -240 2660 -240 {lab=S}
N 2660 -240 3200 -240 {lab=S}
N -20 240 200 240 {lab=P}
N 200 240 420 240 {lab=P}
N 420 240 1420 240 {lab=P}
N 1420 240 2020 240 {lab=P}
N 2020 240 2620 240 {lab=P}
N 2620 240 3220 240 {lab=P}
N -40 260 3840 260 {lab=VRST}
N 3840 260 3880 260 {lab=VRST}
N 3880 260 3920 260 {lab=VRST}
N 3920 260 3960 260 {lab=VRST}
N 3960 260 4000 260 {lab=VRST}
N 4000 260 4040 260 {lab=VRST}
N 4040 260 4080 260 {lab=VRST}
N 4080 260 4120 260 {lab=VRST}
N 4120 260 4160 260 {lab=VRST}
N 4160 260 4200 260 {lab=VRST}
N 4200 260 4240 260 {lab=VRST}
N 4240 260 4280 260 {lab=VRST}
N 4280 260 4320 260 {lab=VRST}
N 4320 260 4360 260 {lab=VRST}
N 4360 260 4400 260 {lab=VRST}
N 4400 260 4440 260 {lab=VRST}
N 4440 260 4480 260 {lab=VRST}
N 4480 260 4520 260 {lab=VRST}
N 4520 260 4560 260 {lab=VRST}
N 4560 260 4600 260 {lab=VRST}
N 4600 260 4640 260 {lab=VRST}
N 4640 260 4680 260 {lab=VRST}
N 4680 260 4720 260 {lab=VRST}
N -140 280 360 280 {lab=TRIM4}
N 360 280 800 280 {lab=TRIM4}
N -120 300 1360 300 {lab=TRIM3}
N 1360 300 1800 300 {lab=TRIM3}
N -100 320 1960 320 {lab=TRIM2}
N 1960 320 2400 320 {lab=TRIM2}
N -80 340 2560 340 {lab=TRIM1}
N 2560 340 3000 340 {lab=TRIM1}
N -60 360 3160 360 {lab=TRIM0}
N 3160 360 3600 360 {lab=TRIM0}
N 400 -110 420 -110 {lab=plate4}
N 420 -110 460 -110 {lab=plate4}
N 460 -110 520 -110 {lab=plate4}
N 520 -110 580 -110 {lab=plate4}
N 580 -110 640 -110 {lab=plate4}
N 640 -110 700 -110 {lab=plate4}
N 700 -110 760 -110 {lab=plate4}
N 760 -110 820 -110 {lab=plate4}
N 820 -110 880 -110 {lab=plate4}
N 880 -110 940 -110 {lab=plate4}
N 940 -110 1000 -110 {lab=plate4}
N 1000 -110 1060 -110 {lab=plate4}
N 1060 -110 1120 -110 {lab=plate4}
N 1120 -110 1180 -110 {lab=plate4}
N 1180 -110 1240 -110 {lab=plate4}
N 1240 -110 1300 -110 {lab=plate4}
N 1400 -110 1420 -110 {lab=plate3}
N 1420 -110 1460 -110 {lab=plate3}
N 1460 -110 1520 -110 {lab=plate3}
N 1520 -110 1580 -110 {lab=plate3}
N 1580 -110 1640 -110 {lab=plate3}
N 1640 -110 1700 -110 {lab=plate3}
N 1700 -110 1760 -110 {lab=plate3}
N 1760 -110 1820 -110 {lab=plate3}
N 2000 -110 2020 -110 {lab=plate2}
N 2020 -110 2060 -110 {lab=plate2}
N 2060 -110 2120 -110 {lab=plate2}
N 2120 -110 2180 -110 {lab=plate2}
N 2600 -110 2620 -110 {lab=plate1}
N 2620 -110 2660 -110 {lab=plate1}
N 3200 -110 3220 -110 {lab=plate0}
N 3840 160 3880 160 {lab=VSS}
N 3880 160 3920 160 {lab=VSS}
N 3920 160 3960 160 {lab=VSS}
N 3960 160 4000 160 {lab=VSS}
N 4000 160 4040 160 {lab=VSS}
N 4040 160 4080 160 {lab=VSS}
N 4080 160 4120 160 {lab=VSS}
N 4120 160 4160 160 {lab=VSS}
N 4160 160 4200 160 {lab=VSS}
N 4200 160 4240 160 {lab=VSS}
N 4240 160 4280 160 {lab=VSS}
N 4280 160 4320 160 {lab=VSS}
N 4320 160 4360 160 {lab=VSS}
N 4360 160 4400 160 {lab=VSS}
N 4400 160 4440 160 {lab=VSS}
N 4440 160 4480 160 {lab=VSS}
N 4480 160 4520 160 {lab=VSS}
N 4520 160 4560 160 {lab=VSS}
N 4560 160 4600 160 {lab=VSS}
N 4600 160 4640 160 {lab=VSS}
N 4640 160 4680 160 {lab=VSS}
N 4680 160 4720 160 {lab=VSS}
N 4720 160 4740 160 {lab=VSS}
C {lab_pin.sym} -180 160 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 180 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {base} 240 -80 0 0 0.3 0.3 {}
T {26.93 x 26.925 um, 1.092 pF with perimeter} 240 -40 0 0 0.2 0.2 {}
T {Metal5 bottom plate on P, off S} 240 -15 0 0 0.2 0.2 {}
T {bit 4, 16 units} 400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -170 0 0 {name=CT4_0 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -170 0 0 {name=CT4_1 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -170 0 0 {name=CT4_2 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 -170 0 0 {name=CT4_3 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 -170 0 0 {name=CT4_4 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -170 0 0 {name=CT4_5 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 760 -170 0 0 {name=CT4_6 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 820 -170 0 0 {name=CT4_7 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 -170 0 0 {name=CT4_8 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 -170 0 0 {name=CT4_9 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -170 0 0 {name=CT4_10 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 -170 0 0 {name=CT4_11 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 -170 0 0 {name=CT4_12 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 -170 0 0 {name=CT4_13 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 -170 0 0 {name=CT4_14 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -170 0 0 {name=CT4_15 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
T {2.89 x 2.89 um unit, 12.99 fF with perimeter,} 400 -300 0 0 0.2 0.2 {}
T {1 % of code 16; no m=, so each unit is drawn} 400 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 0 0 1 {name=MPP4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 600 -60 0 0 {name=l4p sig_type=std_logic lab=plate4}
C {lab_pin.sym} 440 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=MNR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 680 60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -70 0 0 {name=MPIT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 70 0 0 {name=MNIT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 -120 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -70 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 70 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 660 160 0 0 {name=l4n sig_type=std_logic lab=trim4_n}
T {0.5 / 0.13 um: static, narrowest with room} 340 190 0 0 0.2 0.2 {}
T {for gate and drain contacts side by side} 340 210 0 0 0.2 0.2 {}
T {0.5 / 0.5 um: conducts near 0.55 V at ss_cold} 460 -220 0 0 0.2 0.2 {}
T {0.5 / 0.13 um: parks the plate on VSS,} 600 230 0 0 0.2 0.2 {}
T {carries no current} 600 250 0 0 0.2 0.2 {}
T {0.5 / 0.13 um, minimum length: the bit is static} 900 -130 0 0 0.2 0.2 {}
T {switches of bit 4} 340 100 0 0 0.25 0.25 {}
T {bit 3, 8 units} 1400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -170 0 0 {name=CT3_0 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 -170 0 0 {name=CT3_1 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1520 -170 0 0 {name=CT3_2 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 -170 0 0 {name=CT3_3 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 -170 0 0 {name=CT3_4 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 -170 0 0 {name=CT3_5 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 -170 0 0 {name=CT3_6 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1820 -170 0 0 {name=CT3_7 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 1 {name=MPP3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 1600 -60 0 0 {name=l3p sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1440 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 1 {name=MNR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1680 60 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -70 0 0 {name=MPIT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 70 0 0 {name=MNIT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1860 -120 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 -70 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 120 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 70 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1660 160 0 0 {name=l3n sig_type=std_logic lab=trim3_n}
T {switches of bit 3} 1340 100 0 0 0.25 0.25 {}
T {bit 2, 4 units} 2000 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -170 0 0 {name=CT2_0 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2060 -170 0 0 {name=CT2_1 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 -170 0 0 {name=CT2_2 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2180 -170 0 0 {name=CT2_3 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 0 0 1 {name=MPP2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 2200 -60 0 0 {name=l2p sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2040 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 1 {name=MNR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2280 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -70 0 0 {name=MPIT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 70 0 0 {name=MNIT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2460 -120 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -70 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 120 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2260 160 0 0 {name=l2n sig_type=std_logic lab=trim2_n}
T {switches of bit 2} 1940 100 0 0 0.25 0.25 {}
T {bit 1, 2 units} 2600 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -170 0 0 {name=CT1_0 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2660 -170 0 0 {name=CT1_1 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MNP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 0 0 1 {name=MPP1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 2800 -60 0 0 {name=l1p sig_type=std_logic lab=plate1}
C {lab_pin.sym} 2640 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 1 {name=MNR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2880 60 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -70 0 0 {name=MPIT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 70 0 0 {name=MNIT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3060 -120 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 -70 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 120 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 70 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2860 160 0 0 {name=l1n sig_type=std_logic lab=trim1_n}
T {switches of bit 1} 2540 100 0 0 0.25 0.25 {}
T {bit 0, 1 unit} 3200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -170 0 0 {name=CT0_0 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 0 0 1 {name=MPP0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 3400 -60 0 0 {name=l0p sig_type=std_logic lab=plate0}
C {lab_pin.sym} 3240 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 1 {name=MNR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3480 60 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3460 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -70 0 0 {name=MPIT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 70 0 0 {name=MNIT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3660 -120 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 -70 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3660 120 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3460 160 0 0 {name=l0n sig_type=std_logic lab=trim0_n}
T {switches of bit 0} 3140 100 0 0 0.25 0.25 {}
T {dummy units} 3840 80 0 0 0.3 0.3 {}
T {23 units of 2.89 x 2.89 um around the array, top on VSS,} 3840 110 0 0 0.2 0.2 {}
T {Metal5 bottom on VRST: the edge units see the same neighbours,} 3840 130 0 0 0.2 0.2 {}
T {and the dummies decouple VRST instead of floating} 3840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3840 200 0 0 {name=CDUMMY0 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3880 200 0 0 {name=CDUMMY1 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3920 200 0 0 {name=CDUMMY2 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3960 200 0 0 {name=CDUMMY3 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 200 0 0 {name=CDUMMY4 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4040 200 0 0 {name=CDUMMY5 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4080 200 0 0 {name=CDUMMY6 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4120 200 0 0 {name=CDUMMY7 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4160 200 0 0 {name=CDUMMY8 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4200 200 0 0 {name=CDUMMY9 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4240 200 0 0 {name=CDUMMY10 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4280 200 0 0 {name=CDUMMY11 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4320 200 0 0 {name=CDUMMY12 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4360 200 0 0 {name=CDUMMY13 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4400 200 0 0 {name=CDUMMY14 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4440 200 0 0 {name=CDUMMY15 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4480 200 0 0 {name=CDUMMY16 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4520 200 0 0 {name=CDUMMY17 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4560 200 0 0 {name=CDUMMY18 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4600 200 0 0 {name=CDUMMY19 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4640 200 0 0 {name=CDUMMY20 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4680 200 0 0 {name=CDUMMY21 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4720 200 0 0 {name=CDUMMY22 model=cap_cmim w=2.89e-6 l=2.89e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4740 160 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {parked plates sit on VSS: no VRST noise reaches S through them} 240 400 0 0 0.2 0.2 {}
