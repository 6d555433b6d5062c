shf follower bias from the reference, full-scale step into the ADC input, hold and transfer
.include $ROOT/build/netlist/shf.spice
.include $ROOT/build/netlist/ref.spice
.options method=gear reltol=1e-4

* cell under step, PB from its own reference, 0.5 pF ADC input on AOUT
VDD vdd 0 {vdd}
XREF vdd 0 pb nb ref
XSHF out aout sh pb vdd 0 shf
XADC aout 0 cap_cmim w=18.22e-6 l=18.22e-6

* OUT and SH each through 1 kOhm
* 0 to 19 us: hold 0.18 V at 5 us, track a 6 mV/us ramp to 0.49 V and hold it at 15 us.
* 20 to 38 us: hold 0.18 V at 23 us, then OUT steps to 0.49 V 0.1 us into a 5 us track, as
* when a full-scale line follows a dark one, and is held at 35 us.
* 39 to 48 us: OUT steps to 0.49 V only 0.2 us before the hold at 45 us, so the follower slews after it.
VOUT out_source 0 pwl(0 0.18 8u 0.18 8.01u 0.46 10u 0.46 15u 0.49 16u 0.49 16.01u 0.18
+ 30u 0.18 30.01u 0.49 39u 0.49 39.01u 0.18 44.8u 0.18 44.81u 0.49 50u 0.49)
ROUT out_source out 1k
VSH sh_source 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 8u 0 8.001u {vdd} 15u {vdd} 15.001u 0
+ 20u 0 20.001u {vdd} 23u {vdd} 23.001u 0 29.9u 0 29.901u {vdd} 35u {vdd} 35.001u 0
+ 40u 0 40.001u {vdd} 45u {vdd} 45.001u 0 50u 0)
RSH sh_source sh 1k

* static copy with SH high for the transfer, on a reference of its own
VDDSTATIC vddstatic 0 {vdd}
VSUPPLYSTATIC vshfstatic 0 {vdd}
VOUTSTATIC outstatic 0 0.33
XREFSTATIC vddstatic 0 pbstatic nbstatic ref
XSTATIC outstatic aoutstatic vddstatic pbstatic vshfstatic 0 shf
XADCSTATIC aoutstatic 0 cap_cmim w=18.22e-6 l=18.22e-6

.nodeset v(pb)={vdd-0.37} v(nb)=0.15 v(pbstatic)={vdd-0.37} v(nbstatic)=0.15
.save v(out) v(xshf.h) v(aout) v(vddstatic) v(outstatic) v(aoutstatic) v(pbstatic) i(VSUPPLYSTATIC)

.control
* operating point
* device parameters by instance name exist only in the schematic view
op
let pb_drop = v(vddstatic) - v(pbstatic)
let va_mb = abs(@n.xstatic.xmb.nsg13_lv_pmos[ids]/@n.xstatic.xmb.nsg13_lv_pmos[gds])
let va_mf = abs(@n.xstatic.xmf.nsg13_lv_pmos[ids]/@n.xstatic.xmf.nsg13_lv_pmos[gds])
let mb_gm_over_id = abs(@n.xstatic.xmb.nsg13_lv_pmos[gm]/@n.xstatic.xmb.nsg13_lv_pmos[ids])
let mf_gm_over_id = abs(@n.xstatic.xmf.nsg13_lv_pmos[gm]/@n.xstatic.xmf.nsg13_lv_pmos[ids])
let unit_na = 1e9*abs(@n.xrefstatic.xmpb_diode.nsg13_lv_pmos[ids])
echo "reference_unit_na = $&unit_na"
echo "vdd_less_pb_v = $&pb_drop"
echo "mb_gm_over_id = $&mb_gm_over_id"
echo "mf_gm_over_id = $&mf_gm_over_id"
echo "va_mb_v = $&va_mb"
echo "va_mf_v = $&va_mf"
if (pb_drop < 0.2) | (pb_drop > 0.6) | (unit_na < 50)
  echo "reference is off its operating point"
  quit 1
end

* transfer with the switch closed
dc VOUTSTATIC 0.1 0.65 0.001
let follower = -i(VSUPPLYSTATIC)
let source_gate = v(aoutstatic) - v(outstatic)
let headroom = v(vddstatic) - v(aoutstatic)
meas dc follower_mid find follower at=0.335
meas dc aout_low find v(aoutstatic) at=0.18
meas dc aout_high find v(aoutstatic) at=0.49
meas dc vsg_low find source_gate at=0.18
meas dc vsg_high find source_gate at=0.49
meas dc headroom_high find headroom at=0.49
meas dc aout_top find v(aoutstatic) at=0.55
let i_follower_ua = 1e6*follower_mid
let gain = (aout_high - aout_low)/0.31
let headroom_055 = v(vddstatic)[0] - aout_top
echo "i_follower_ua = $&i_follower_ua"
echo "gain_018_049 = $&gain"
echo "vsg_018_v = $&vsg_low"
echo "vsg_049_v = $&vsg_high"
echo "aout_049_v = $&aout_high"
echo "headroom_049_v = $&headroom_high"
echo "headroom_055_v = $&headroom_055"
if (i_follower_ua < 0.05) | (gain < 0.9)
  echo "follower is off its operating point"
  quit 1
end

* track, hold and steps
tran 2n 48.2u 0 10n
meas tran held_low find v(xshf.h) at=7u
meas tran track_high find v(xshf.h) at=14.99u
meas tran out_high find v(out) at=14.99u
meas tran held_high find v(xshf.h) at=17u
meas tran droop_end find v(xshf.h) at=19u
meas tran before find v(aout) at=29.99u
meas tran h_1us find v(xshf.h) at=36u
meas tran h_3us find v(xshf.h) at=38u
meas tran aout_1us find v(aout) at=36u
meas tran aout_3us find v(aout) at=38u
meas tran late_h_1us find v(xshf.h) at=46u
meas tran late_h_3us find v(xshf.h) at=48u
meas tran late_aout_1us find v(aout) at=46u
meas tran late_aout_3us find v(aout) at=48u
let held_error_018_mv = 1e3*(held_low - 0.18)
let track_lag_mv = 1e3*(out_high - track_high)
let pedestal_049_mv = 1e3*(held_high - track_high)
let droop_mv_per_us = 1e3*(droop_end - held_high)/2
let step_held_error_mv = 1e3*(h_1us - 0.49)
let late_held_error_mv = 1e3*(late_h_1us - 0.49)
echo "held_error_018_mv = $&held_error_018_mv"
echo "track_lag_mv = $&track_lag_mv"
echo "pedestal_049_mv = $&pedestal_049_mv"
echo "droop_mv_per_us = $&droop_mv_per_us"
echo "step_held_error_mv = $&step_held_error_mv"
echo "late_held_error_mv = $&late_held_error_mv"
if abs(step_held_error_mv) > 5
  echo "the step did not reach H"
  quit 1
end
set h1 = "$&h_1us"
set h3 = "$&h_3us"
set late1 = "$&late_h_1us"
set late3 = "$&late_h_3us"

* settling against the static transfer at the voltage on H
setplot dc1
meas dc static_before find v(aoutstatic) at=0.18
meas dc static_1us find v(aoutstatic) at=$h1
meas dc static_3us find v(aoutstatic) at=$h3
meas dc late_static_1us find v(aoutstatic) at=$late1
meas dc late_static_3us find v(aoutstatic) at=$late3
let step_start_error_mv = 1e3*(tran1.before - static_before)
let settle_1us_mv = 1e3*(tran1.aout_1us - static_1us)
let settle_3us_mv = 1e3*(tran1.aout_3us - static_3us)
let late_settle_1us_mv = 1e3*(tran1.late_aout_1us - late_static_1us)
let late_settle_3us_mv = 1e3*(tran1.late_aout_3us - late_static_3us)
echo "step_start_error_mv = $&step_start_error_mv"
echo "settle_1us_mv = $&settle_1us_mv"
echo "settle_3us_mv = $&settle_3us_mv"
echo "late_settle_1us_mv = $&late_settle_1us_mv"
echo "late_settle_3us_mv = $&late_settle_3us_mv"
.endc
.end
