.subckt cbank S P VRST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
XCBASE S P cap_cmim w=20u l=20u m=1
XCT0 S B0 cap_cmim w=1u l=2u m=1
XCT1 S B1 cap_cmim w=2u l=2u m=1
XCT2 S B2 cap_cmim w=2u l=4u m=1
XCT3 S B3 cap_cmim w=4u l=4u m=1
XCT4 S B4 cap_cmim w=4u l=8u m=1
.ends
