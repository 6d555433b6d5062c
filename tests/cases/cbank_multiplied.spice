.subckt cbank S P VRST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
XCBASE S P cap_cmim w=20u l=20u m=1
XCT0 S plate0 cap_cmim w=2u l=2u m=1
XMNP0 plate0 TRIM0 P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPP0 P trim0_n plate0 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNR0 plate0 trim0_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCT1 S plate1 cap_cmim w=2u l=2u m=2
XMNP1 plate1 TRIM1 P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPP1 P trim1_n plate1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNR1 plate1 trim1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCT2 S plate2 cap_cmim w=2u l=2u m=4
XMNP2 plate2 TRIM2 P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPP2 P trim2_n plate2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNR2 plate2 trim2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCT3 S plate3 cap_cmim w=2u l=2u m=8
XMNP3 plate3 TRIM3 P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPP3 P trim3_n plate3 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNR3 plate3 trim3_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCT4 S plate4 cap_cmim w=2u l=2u m=16
XMNP4 plate4 TRIM4 P VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPP4 P trim4_n plate4 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XMNR4 plate4 trim4_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XCDUMMY0 VSS VRST cap_cmim w=2u l=2u m=1
XCDUMMY1 VSS VRST cap_cmim w=2u l=2u m=1
XCDUMMY2 VSS VRST cap_cmim w=2u l=2u m=1
.ends
