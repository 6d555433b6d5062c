.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sequencer VDDD VSS RST RSTD CLAMP INTG SH LINE

* 10 MHz clock with rising edges on whole multiples of 100 ns
aclock VSS clock oscillator
.model oscillator d_osc cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5
+ init_phase=180 rise_delay=1e-12 fall_delay=1e-12

* reset released between clocks so that line 1 starts at 1 us
vreset reset VSS pwl(0 0 950n 0 951n 1)
areset [reset] [reset_n] receiver
.model receiver adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12

* sequencer logic in Icarus
* d_cosim cannot step back, so its delay must be at least the largest analog step;
* a shorter one puts phase edges behind a rejected step and Icarus reports a time reversal
alogic [reset_n clock] [rst_n rstd_d clamp_n intg_d sh_n line_n] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/throic_seq.vvp"] delay=25n

* bridges and kit drivers
abridge [rst_n rstd_d clamp_n intg_d sh_n line_n] [rst_a rstd_a clamp_a intg_a sh_a line_a] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
xrst RST rst_a VDDD VSS sg13g2_inv_2
xrstd RSTD rstd_a VDDD VSS sg13g2_buf_2
xclamp CLAMP clamp_a VDDD VSS sg13g2_inv_2
xintg INTG intg_a VDDD VSS sg13g2_buf_2
xsh SH sh_a VDDD VSS sg13g2_inv_2
xline LINE line_a VDDD VSS sg13g2_inv_2

.ends
