opamp open-loop gain, unity-gain frequency and loop phase margins with the column load
.include $ROOT/build/netlist/opamp.spice
.include $ROOT/build/netlist/ref.spice
.param vref=0.4 cint=1.3p cclamp=1.3p cs_low=0.98p cs_high=0.37p chold=1p rhold=5k rint=2k

Vdd vdd 0 {vdd}
Xref vdd 0 pb nb ref
.nodeset v(pb)={vdd-0.37} v(nb)=0.15
Vref ref 0 {vref}

* open loop at three output levels, dc feedback through a large inductor
Xol1 ref inn1 out1 pb nb vdd 0 opamp
Voff1 fb1 out1 {vref-0.15}
Lfb1 fb1 inn1 1G
Cac1 drive inn1 1
Xol2 ref inn2 out2 pb nb vdd 0 opamp
Voff2 fb2 out2 {vref-0.35}
Lfb2 fb2 inn2 1G
Cac2 drive inn2 1
Xol3 ref inn3 out3 pb nb vdd 0 opamp
Voff3 fb3 out3 {vref-0.55}
Lfb3 fb3 inn3 1G
Cac3 drive inn3 1
Vdrive drive 0 dc 0 ac 1

* integrating network and tracking hold capacitor on each open-loop output
Cint1 out1 s1 {cint}
Cs1 s1 0 {cs_low}
Ccl1 s1 x1 {cclamp}
Cx1 x1 0 60f
Rs1 s1 0 1T
Rx1 x1 0 1T
Rh1 out1 h1 {rhold}
Ch1 h1 0 {chold}
Cint2 out2 s2 {cint}
Cs2 s2 0 {cs_low}
Ccl2 s2 x2 {cclamp}
Cx2 x2 0 60f
Rs2 s2 0 1T
Rx2 x2 0 1T
Rh2 out2 h2 {rhold}
Ch2 h2 0 {chold}
Cint3 out3 s3 {cint}
Cs3 s3 0 {cs_low}
Ccl3 s3 x3 {cclamp}
Cx3 x3 0 60f
Rs3 s3 0 1T
Rx3 x3 0 1T
Rh3 out3 h3 {rhold}
Ch3 h3 0 {chold}

* integrating loops, feedback factor 0.57 and 0.78, probe at the inverting input
Xlow ref inn_low out_low pb nb vdd 0 opamp
Llow out_low inn_low 1G
Rint_low out_low p_low {rint}
Cint_low p_low s_low {cint}
Cs_low s_low 0 {cs_low}
Rs_low s_low 0 1T
Ccl_low s_low x_low {cclamp}
Vi_low x_low inn_low dc 0 ac 1
Ii_low 0 x_low dc 0 ac 0
Rh_low out_low h_low {rhold}
Ch_low h_low 0 {chold}
Xhigh ref inn_high out_high pb nb vdd 0 opamp
Lhigh out_high inn_high 1G
Rint_high out_high p_high {rint}
Cint_high p_high s_high {cint}
Cs_high s_high 0 {cs_high}
Rs_high s_high 0 1T
Ccl_high s_high x_high {cclamp}
Vi_high x_high inn_high dc 0 ac 1
Ii_high 0 x_high dc 0 ac 0
Rh_high out_high h_high {rhold}
Ch_high h_high 0 {chold}

* clamp loops through a 10 kOhm and a 50 kOhm switch, P held at VRST
Xc10 ref inn_c10 out_c10 pb nb vdd 0 opamp
Rcl_c10 out_c10 x_c10 10k
Vi_c10 x_c10 inn_c10 dc 0 ac 1
Ii_c10 0 x_c10 dc 0 ac 0
Ccl_c10 x_c10 s_c10 {cclamp}
Cint_c10 s_c10 0 {cint}
Cs_c10 s_c10 0 {cs_high}
Rs_c10 s_c10 0 1T
Xc50 ref inn_c50 out_c50 pb nb vdd 0 opamp
Rcl_c50 out_c50 x_c50 50k
Vi_c50 x_c50 inn_c50 dc 0 ac 1
Ii_c50 0 x_c50 dc 0 ac 0
Ccl_c50 x_c50 s_c50 {cclamp}
Cint_c50 s_c50 0 {cint}
Cs_c50 s_c50 0 {cs_high}
Rs_c50 s_c50 0 1T

.options method=gear reltol=1e-4
.control
save v(out1) v(out2) v(out3) v(inn1) v(inn2) v(inn3) v(x_low) v(x_high) v(x_c10) v(x_c50) i(vi_low) i(vi_high) i(vi_c10) i(vi_c50)
op
let out_low_v = v(out1)
let out_high_v = v(out3)
* transconductance and output conductance of every device at OUT 0.15 V and 0.55 V
foreach level 1 3
  foreach device xmtail xminput_a1 xminput_b1 xmmirror xmload xmdriver xmbias_feed xmreplica_d xmreplica_z xmnull
    let gm_value = @n.xol{$level}.{$device}.nsg13_lv_pmos[gm]
    let gds_value = @n.xol{$level}.{$device}.nsg13_lv_pmos[gds]
    echo "gm_{$device}_out{$level}_s = $&gm_value"
    echo "gds_{$device}_out{$level}_s = $&gds_value"
  end
  foreach device xmfold_a xmfold_b xmcascode_a xmcascode_b xmsink xmbias xmfeed
    let gm_value = @n.xol{$level}.{$device}.nsg13_lv_nmos[gm]
    let gds_value = @n.xol{$level}.{$device}.nsg13_lv_nmos[gds]
    echo "gm_{$device}_out{$level}_s = $&gm_value"
    echo "gds_{$device}_out{$level}_s = $&gds_value"
  end
end
* margin of the output sink over its saturation voltage at OUT 0.15 V
let sink_margin = (@n.xol1.xmsink.nsg13_lv_nmos[vds] - @n.xol1.xmsink.nsg13_lv_nmos[vdss]) * 1e3
echo "sink_margin_out1_mv = $&sink_margin"
ac dec 40 1 100meg
let g1 = db(v(out1)/v(inn1))
let g2 = db(v(out2)/v(inn2))
let g3 = db(v(out3)/v(inn3))
meas ac a0_015 find g1 at=1
meas ac a0_035 find g2 at=1
meas ac a0_055 find g3 at=1
meas ac ugf find frequency when g2=0
let a0_db = min(min(a0_015, a0_035), a0_055)
let ugf_hz = ugf
echo "a0_015_db = $&a0_015"
echo "a0_035_db = $&a0_035"
echo "a0_055_db = $&a0_055"
echo "a0_db = $&a0_db"
echo "ugf_hz = $&ugf_hz"
let vlow = v(x_low)
let ilow = i(vi_low)
let vhigh = v(x_high)
let ihigh = i(vi_high)
let vc10 = v(x_c10)
let ic10 = i(vi_c10)
let vc50 = v(x_c50)
let ic50 = i(vi_c50)
alter @vi_low[acmag]=0
alter @vi_high[acmag]=0
alter @vi_c10[acmag]=0
alter @vi_c50[acmag]=0
alter @ii_low[acmag]=1
alter @ii_high[acmag]=1
alter @ii_c10[acmag]=1
alter @ii_c50[acmag]=1
ac dec 40 1 100meg
* loop gain by Tian's method from the voltage and the current injection
let t_low = -1/(1-1/(2*(ac1.ilow*v(x_low)-ac1.vlow*i(vi_low))+ac1.vlow+i(vi_low)))
let t_high = -1/(1-1/(2*(ac1.ihigh*v(x_high)-ac1.vhigh*i(vi_high))+ac1.vhigh+i(vi_high)))
let t_c10 = -1/(1-1/(2*(ac1.ic10*v(x_c10)-ac1.vc10*i(vi_c10))+ac1.vc10+i(vi_c10)))
let t_c50 = -1/(1-1/(2*(ac1.ic50*v(x_c50)-ac1.vc50*i(vi_c50))+ac1.vc50+i(vi_c50)))
let db_low = db(t_low)
let ph_low = 180/pi*cph(t_low)
let pm_low = 180+ph_low-360*floor((ph_low+180)/360)
meas ac fc_low find frequency when db_low=0 from=1e3
meas ac pmv_low find pm_low when db_low=0 from=1e3
let db_high = db(t_high)
let ph_high = 180/pi*cph(t_high)
let pm_high = 180+ph_high-360*floor((ph_high+180)/360)
meas ac fc_high find frequency when db_high=0 from=1e3
meas ac pmv_high find pm_high when db_high=0 from=1e3
let db_c10 = db(t_c10)
let ph_c10 = 180/pi*cph(t_c10)
let pm_c10 = 180+ph_c10-360*floor((ph_c10+180)/360)
meas ac fc_c10 find frequency when db_c10=0 from=1e3
meas ac pmv_c10 find pm_c10 when db_c10=0 from=1e3
let db_c50 = db(t_c50)
let ph_c50 = 180/pi*cph(t_c50)
let pm_c50 = 180+ph_c50-360*floor((ph_c50+180)/360)
meas ac fc_c50 find frequency when db_c50=0 from=1e3
meas ac pmv_c50 find pm_c50 when db_c50=0 from=1e3
let pm_int_deg = min(pmv_low, pmv_high)
let pm_clamp_deg = min(pmv_c10, pmv_c50)
echo "pm_int_057_deg = $&pmv_low"
echo "pm_int_078_deg = $&pmv_high"
echo "fc_int_078_hz = $&fc_high"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_clamp_10k_deg = $&pmv_c10"
echo "pm_clamp_50k_deg = $&pmv_c50"
echo "fc_clamp_hz = $&fc_c10"
echo "pm_clamp_deg = $&pm_clamp_deg"
.endc
.end
