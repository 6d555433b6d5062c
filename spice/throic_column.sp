.subckt throic_column VDD VSS VDET VS VREF VRST VGI VGS BOLA BOLS CAL RST RSTD CLAMP INTG SH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AOUT
xcore VDD VSS VDET VS VREF VRST VGI VGS BOLA BOLS CAL RST RSTD CLAMP INTG SH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AOUT S P X X OUT PB NB throic_core
.ends throic_column

* X is two ports, the clamp side and the op-amp's input, so that the loop bench can break the loop there.
* The inner nets are ports as well, so that benches still reach them as xcol.s, xcol.out and the like.
.subckt throic_core VDD VSS VDET VS VREF VRST VGI VGS BOLA BOLS CAL RST RSTD CLAMP INTG SH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AOUT S P X INN OUT PB NB
xref VDD VSS PB NB ref
xinj S BOLA BOLS VGI VGS CAL NB VSS VDET inj
xbank S P VRST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS cbank
xclamp S X cclamp
xopamp VREF INN OUT PB NB VDD VSS opamp
xswitches S X P OUT VS VREF VRST RST RSTD CLAMP INTG VDD VSS switches
xshf OUT AOUT SH PB VDD VSS shf
.ends throic_core
