* static phases through a driver's resistance, levels set by the deck
rphase_rst rst_source rst 1k
rphase_rstd rstd_source rstd 1k
rphase_clamp clamp_source clamp 1k
rphase_intg intg_source intg 1k
rphase_sh sh_source sh 1k

xcol vdd 0 vdet vs vref vrst vgi vgs bola bols cal rst rstd clamp intg sh trim4 trim3 trim2 trim1 trim0 aout throic_column
cadc aout 0 0.5p
