* logic supply of the shared phase buffers
vlogic vddd_source 0 {vdd}
rlogic vddd_source vddd 2
clogic vddd 0 100p

* phases from the shared sequencer
xsequencer vddd 0 rst rstd clamp intg sh row sequencer

* column and its ADC input
xcol vdd 0 vdet vs vref vrst vgi vgs bola bols cal rst rstd clamp intg sh trim4 trim3 trim2 trim1 trim0 aout throic_column
cadc aout 0 0.5p
