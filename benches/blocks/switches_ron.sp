switches on-resistance and leakage
.include $ROOT/build/netlist/switches.spice
.param vs=0.6 vref=0.4 vrst=0.18 vos=3m
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VVS vs 0 {vs}
VREF vref 0 {vref}
VRST vrst 0 {vrst}
VHIGH high 0 {vdd}

* reset state, 1 mV across each closed switch
VSA sa vs 1m
VOUTA outa 0 {vref}
VXA xa outa 1m
VPA pa vrst 1m
XRESET sa xa pa outa vs vref vrst high 0 high 0 vdd 0 switches

* integrating state, RSTD high holds the dummy open, X at VREF plus an op-amp offset
VSB sb 0 {vs}
VXB xb 0 {vref+vos}
VOUTB outb 0 0.3
VPB pb outb 1m
XINTEGRATE sb xb pb outb vs vref vrst 0 high 0 high vdd 0 switches

* integrating state with the dummy closed, for the share of its gate current
VSC sc 0 {vs}
VXC xc 0 {vref+vos}
VOUTC outc 0 0.3
XCLOSED sc xc outc outc vs vref vrst 0 0 0 high vdd 0 switches

* emptying state, RST and RSTD high close EMPTY from P to VS, P swept from VRST past the overrange level
VSD sd vs 0
VPD pd 0 0.59
XEMPTY sd xd pd outd vs vref vrst high high 0 0 vdd 0 switches
VXD xd 0 {vref}
VOUTD outd 0 {vref}

.control
op
let ron_empty = abs(-0.01/i(VPD))/1000
echo ron_empty_kohm = $&ron_empty
let closed = 1e12*i(VSC)
echo leak_into_s_dummy_closed_pa = $&closed
let ron_rst = abs(1e-6/i(VSA))
let ron_clamp = abs(1e-6/i(VXA))
let ron_prst = abs(1e-6/i(VPA))
echo ron_rst_kohm = $&ron_rst
echo ron_clamp_kohm = $&ron_clamp
echo ron_prst_kohm = $&ron_prst

* EMPTY from VRST to an overrange P of 1.1 V
dc VPD 0.18 1.1 0.01
let ron_empty_sweep = abs((v(pd) - 0.6) / i(VPD)) / 1000
meas dc ron_empty_from_vrst find ron_empty_sweep at=0.18
meas dc ron_empty_overrange find ron_empty_sweep at=1.0
echo ron_empty_from_vrst_kohm = $&ron_empty_from_vrst
echo ron_empty_overrange_kohm = $&ron_empty_overrange

* INT across the OUT swing
dc VOUTB 0.15 0.55 0.01
let ron_int = abs(1e-6/i(VPB))
meas dc ron_int_max max ron_int
meas dc ron_int_min min ron_int
let leak_x = 1e12*i(VXB)
meas dc leak_x_max max leak_x
meas dc leak_x_min min leak_x
echo ron_int_max_kohm = $&ron_int_max
echo ron_int_min_kohm = $&ron_int_min
echo leak_into_x_max_pa = $&leak_x_max
echo leak_into_x_min_pa = $&leak_x_min

* S within 5 mV of VS
alter VOUTB dc=0.3
dc VSB 0.595 0.605 0.001
let leak_s = 1e12*i(VSB)
meas dc leak_s_at_vs find leak_s at=0.6
meas dc leak_s_max max leak_s
meas dc leak_s_min min leak_s
echo leak_into_s_pa = $&leak_s_at_vs
echo leak_into_s_max_pa = $&leak_s_max
echo leak_into_s_min_pa = $&leak_s_min
.endc
.end
