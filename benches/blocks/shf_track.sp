shf tracking, hold and follower transfer
.include $ROOT/build/netlist/shf.spice
.param unit=200n
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}

* reference diode assumed for PB, 4 um by 20 um at the unit current
XREF pb pb vdd vdd sg13_lv_pmos w=4u l=20u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
IREF pb 0 {unit}

* OUT held at 0.18 V, then a 6 mV/us ramp to 0.49 V, SH from a 1 kOhm source
VOUT out_source 0 pwl(0 0.18 6u 0.18 6.01u 0.4 10u 0.4 10.01u 0.46 15u 0.49 16u 0.49 16.01u 0.4 20u 0.4)
ROUT out_source out 1k
VSH sh_source 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0 20u 0)
RSH sh_source sh 1k
XSHF out aout sh pb vdd 0 shf
XLOAD aout 0 cap_cmim w=18.22e-6 l=18.22e-6

* follower transfer with the switch closed
VDDDC vdddc 0 {vdd}
VOUTDC outdc 0 0.3
XDC outdc aoutdc vdddc pb vdddc 0 shf
XLOADDC aoutdc 0 cap_cmim w=18.22e-6 l=18.22e-6

.save v(out) v(xshf.h) v(aout) i(VDD) v(outdc) v(aoutdc) v(xdc.h) v(vdddc)
.control
op
let ibias = @n.xdc.xmb.nsg13_lv_pmos[ids]
let va_source = @n.xdc.xmb.nsg13_lv_pmos[ids]/@n.xdc.xmb.nsg13_lv_pmos[gds]
let va_follower = @n.xdc.xmf.nsg13_lv_pmos[ids]/@n.xdc.xmf.nsg13_lv_pmos[gds]
let ibias_ua = 1e6*abs(ibias)
let va_source_v = abs(va_source)
let va_follower_v = abs(va_follower)
echo i_follower_ua = $&ibias_ua
echo va_source_v = $&va_source_v
echo va_follower_v = $&va_follower_v

dc VOUTDC 0.15 0.55 0.005
let vgs = v(aoutdc) - v(xdc.h)
let headroom = v(vdddc) - v(aoutdc)
let gain = deriv(v(aoutdc))
meas dc vgs_max max vgs
meas dc vgs_min min vgs
meas dc headroom_min min headroom
meas dc gain_low find gain at=0.18
meas dc gain_high find gain at=0.49
meas dc aout_low find v(aoutdc) at=0.18
meas dc aout_high find v(aoutdc) at=0.49
let gain_span = (aout_high - aout_low)/0.31
echo vgs_max_v = $&vgs_max
echo vgs_min_v = $&vgs_min
echo headroom_min_v = $&headroom_min
echo gain_018 = $&gain_low
echo gain_049 = $&gain_high
echo gain_span = $&gain_span

tran 5n 20u
meas tran track_low find v(xshf.h) at=4.99u
meas tran held_low find v(xshf.h) at=7u
meas tran held_high find v(xshf.h) at=17u
meas tran track_high find v(xshf.h) at=14.99u
meas tran out_high find v(out) at=14.99u
meas tran droop_start find v(xshf.h) at=16.5u
meas tran droop_end find v(xshf.h) at=18.5u
meas tran supply avg i(VDD) from=17u to=19u
let error_low = 1e3*(held_low - 0.18)
let error_high = 1e3*(held_high - 0.49)
let lag = 1e3*(out_high - track_high)
let pedestal = 1e3*(held_high - track_high)
let droop = 1e3*(droop_end - droop_start)/2
let supply_ua = -1e6*supply - 0.2
echo held_error_018_mv = $&error_low
echo held_error_049_mv = $&error_high
echo track_lag_mv = $&lag
echo pedestal_049_mv = $&pedestal
echo droop_mv_per_us = $&droop
echo i_shf_ua = $&supply_ua
.endc
.end
