.subckt throic_column VDD VSS VS VREF VRST VGI VGS BOLA BOLS CAL RST RSTD CLAMP INTG SH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AOUT
xref VDD VSS PB NB ref
xinj S BOLA BOLS VGI VGS CAL PB NB VDD VSS inj
xbank S P VRST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS cbank
xclamp S X cclamp
xopamp VREF X OUT PB NB VDD VSS opamp
xswitches S X P OUT VS VREF VRST RST RSTD CLAMP INTG VDD VSS switches
xshf OUT AOUT SH PB VDD VSS shf
.ends throic_column
