opamp slew and settling as a follower and as the column integrator
.include $ROOT/build/netlist/opamp.spice
.include $ROOT/build/netlist/ref.spice
.param vref=0.4 vrst=0.18 cint=1.3p cclamp=1.3p cs=0.98p chold=1p idet=8n

Vbias vbias 0 {vdd}
Xref vbias 0 pb nb ref
.nodeset v(pb)={vdd-0.37} v(nb)=0.15
Vref ref 0 {vref}
Vrst vrst 0 {vrst}

* follower step from 0.2 V to 0.5 V and back, 1 pF load, with its own reference as in a column,
* so that the integrator's steps do not reach it through NB
Vfollow vfollow 0 {vdd}
Vfollow_ref vfollow_ref 0 {vdd}
Xref_follow vfollow_ref 0 pb_f nb_f ref
.nodeset v(pb_f)={vdd-0.37} v(nb_f)=0.15
Vstep step 0 pwl(0 0.2 5u 0.2 5.01u 0.5 15u 0.5 15.01u 0.2)
Xfollow step inn_f out_f pb_f nb_f vfollow 0 opamp
Rfollow out_f inn_f 20k
Cfollow out_f 0 1p

* integrator with kit switches, clamp 0 to 10 us, integrate 11 to 61 us, hold tracks 56 to 61 us
Vint vint 0 {vdd}
Xint ref x out pb nb vint 0 opamp
Vclamp gclamp 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
Vreset greset 0 pwl(0 {vdd} 10.5u {vdd} 10.51u 0)
Vintegrate gint 0 pwl(0 0 11u 0 11.01u {vdd})
Vtrack gtrack 0 pwl(0 0 56u 0 56.01u {vdd} 61u {vdd} 61.01u 0)
Xclamp out gclamp x 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xreset p greset vrst 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinteg out gint p 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtrack out gtrack hold 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cint p s {cint}
Ccl s x {cclamp}
Cs s 0 {cs}
Chold hold 0 {chold}
* bench-only dc paths for the floating capacitor nodes
Rs s ref 1T
Rhold hold 0 1T
Idet s 0 pwl(0 0 11u 0 11.01u {idet} 61u {idet} 61.01u 0)

.options method=gear reltol=1e-4
.control
save v(step) v(out_f) v(out) v(hold) v(s) i(vfollow) i(vint)
tran 10n 65u
meas tran idd_avg avg i(vfollow) from=2u to=4u
meas tran t_rise_low when v(out_f)=0.26 rise=1
meas tran t_rise_high when v(out_f)=0.44 rise=1
meas tran t_fall_high when v(out_f)=0.44 fall=1
meas tran t_fall_low when v(out_f)=0.26 fall=1
meas tran t_settle when v(out_f)=0.499 rise=last
meas tran out_start find v(out) at=12u
meas tran out_a find v(out) at=20u
meas tran out_b find v(out) at=55u
meas tran out_end find v(out) at=60.9u
meas tran hold_end find v(hold) at=60.9u
meas tran s_start find v(s) at=12u
meas tran s_end find v(s) at=60.9u
let idd_a = -idd_avg
let sr_rise = 0.18/(t_rise_high-t_rise_low)/1e6
let sr_fall = 0.18/(t_fall_low-t_fall_high)/1e6
let sr_v_per_us = min(sr_rise, sr_fall)
let settle_us = (t_settle-5u)*1e6
let slope = (out_b-out_a)/35u
let int_slope_error_pct = (slope*1.3e-12/8e-9-1)*100
let int_swing_v = out_end-out_start
let hold_error_v = hold_end-out_end
let s_drift_v = s_end-s_start
echo "idd_a = $&idd_a"
echo "sr_rise_v_per_us = $&sr_rise"
echo "sr_fall_v_per_us = $&sr_fall"
echo "sr_v_per_us = $&sr_v_per_us"
echo "settle_us = $&settle_us"
echo "int_start_v = $&out_start"
echo "int_swing_v = $&int_swing_v"
echo "int_slope_error_pct = $&int_slope_error_pct"
echo "hold_error_v = $&hold_error_v"
echo "s_drift_v = $&s_drift_v"
.endc
.end
