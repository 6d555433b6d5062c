throic line memory bench, dark, dark, 8 nA and dark lines with the shared pins loaded as by 640 columns
.include $ROOT/build/netlist/ref.spice
.include $ROOT/build/netlist/inj.spice
.include $ROOT/build/netlist/opamp.spice
.include $ROOT/build/netlist/cbank.spice
.include $ROOT/build/netlist/cclamp.spice
.include $ROOT/build/netlist/switches.spice
.include $ROOT/build/netlist/shf.spice
.include $ROOT/spice/throic_column.sp
.include $ROOT/build/seq/sequencer.sp
.include $ROOT/benches/parts/timing.sp
.param code=16 hold=0 quiet=1 vgi_start=0.4 vgs_start=0.75
.param signal=8n search_end={first + 2 * line}
.param columns=640 driver=1k decoupling=1n

* supplies through their source resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
csupply vdd 0 100p

* Each shared pin is one column's share of a driver with its decoupling. The bias search cannot null
* through 640 kOhm on VS, so each pin keeps its own 1 kOhm until the search ends.
vs_source vs_source 0 0.60
rs vs_source vs {columns * driver}
cs vs 0 {decoupling / columns}
ss vs_source vs search 0 pin_switch
vref_source vref_source 0 0.40
rref vref_source vref {columns * driver}
cref vref 0 {decoupling / columns}
sref vref_source vref search 0 pin_switch
vrst_source vrst_source 0 0.18
rrst vrst_source vrst {columns * driver}
crst vrst 0 {decoupling / columns}
srst vrst_source vrst search 0 pin_switch
.model pin_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15

* camera bias pins
bgi_source vgi_source 0 v=v(vgi_set)
rgi vgi_source vgi 10k
cgi vgi 0 10p
bgs_source vgs_source 0 v=v(vgs_set)
rgs vgs_source vgs 10k
cgs vgs 0 10p

* trim code
vtrim4 trim4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* calibration pin and its pad, held at VS in use
ccal cal 0 2p
vcal cal cal_source 0
rcal_idle cal_source vs_source 10k

.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/pair.sp

* Bench current out of S beside the pair, on for line 5 alone, as a row is selected at the line's start.
* It returns to a stiff copy of VS: returned to the shared pin, the full-scale current alone would lift
* the pin by 5 mV, where the array's signal current flows to ground through the active bolometer.
vbench xcol.s bench 0
ibench bench vs_source pwl(0 0 {first + 4 * line + 50n} 0 {first + 4 * line + 150n} {signal}
+ {first + 5 * line + 50n} {signal} {first + 5 * line + 150n} 0)
rbench bench vs_source 1g
cbench bench vs_source 20f

.options method=gear reltol=1e-4
.tran 20n {first + 6 * line + read + 1u} 0 20n
.save v(aout) v(xcol.out) v(xcol.p) v(xcol.s) v(vs) v(vref) v(vrst) v(bola) v(bols) v(vdet) i(vs_source) i(vbench)

.control
run

* held outputs of the four lines after the search
let read3 = first + 3 * line + read
let read4 = first + 4 * line + read
let read5 = first + 5 * line + read
let read6 = first + 6 * line + read
meas tran held3 find v(aout) at=$&read3
meas tran held4 find v(aout) at=$&read4
meas tran held5 find v(aout) at=$&read5
meas tran held6 find v(aout) at=$&read6
echo "held_dark_v = $&held4"
echo "held_full_scale_v = $&held5"
echo "held_dark_after_full_scale_v = $&held6"
let signal_v = held5 - held4
echo "signal_v = $&signal_v"
let memory_signed_mv = 1000 * (held6 - held4)
let memory_mv = abs(memory_signed_mv)
echo "memory_signed_mv = $&memory_signed_mv"
echo "memory_mv = $&memory_mv"

* pins where CLAMP falls in the dark lines, against their sources
let clamp4 = first + 3 * line + start
let clamp6 = first + 5 * line + start
meas tran vrst4 find v(vrst) at=$&clamp4
meas tran vrst6 find v(vrst) at=$&clamp6
meas tran vs4 find v(vs) at=$&clamp4
meas tran vs6 find v(vs) at=$&clamp6
meas tran vref4 find v(vref) at=$&clamp4
meas tran vref6 find v(vref) at=$&clamp6
let vrst_dark_uv = 1e6 * (vrst4 - 0.18)
let vrst_after_uv = 1e6 * (vrst6 - 0.18)
let vs_dark_uv = 1e6 * (vs4 - 0.60)
let vs_after_uv = 1e6 * (vs6 - 0.60)
let vref_dark_uv = 1e6 * (vref4 - 0.40)
let vref_after_uv = 1e6 * (vref6 - 0.40)
echo "vrst_at_clamp_dark_uv = $&vrst_dark_uv"
echo "vrst_at_clamp_after_uv = $&vrst_after_uv"
echo "vs_at_clamp_dark_uv = $&vs_dark_uv"
echo "vs_at_clamp_after_uv = $&vs_after_uv"
echo "vref_at_clamp_dark_uv = $&vref_dark_uv"
echo "vref_at_clamp_after_uv = $&vref_after_uv"

* largest excursion of VRST and VS in the reset of the dark line after full scale
let reset6 = first + 5 * line
let vrst_move = v(vrst) - 0.18
let vs_move = v(vs) - 0.60
meas tran vrst_low min vrst_move from=$&reset6 to=$&clamp6
meas tran vrst_high max vrst_move from=$&reset6 to=$&clamp6
meas tran vs_low min vs_move from=$&reset6 to=$&clamp6
meas tran vs_high max vs_move from=$&reset6 to=$&clamp6
let vrst_low_mv = 1000 * vrst_low
let vrst_high_mv = 1000 * vrst_high
let vs_low_mv = 1000 * vs_low
let vs_high_mv = 1000 * vs_high
echo "vrst_reset_low_mv = $&vrst_low_mv"
echo "vrst_reset_high_mv = $&vrst_high_mv"
echo "vs_reset_low_mv = $&vs_low_mv"
echo "vs_reset_high_mv = $&vs_high_mv"

* current that reached S from the bench source in line 5
let window5 = first + 4 * line + start
let end5 = first + 5 * line
meas tran bench_mean avg i(vbench) from=$&window5 to=$&end5
let bench_na = 1e9 * bench_mean
echo "bench_current_na = $&bench_na"

* dark current into S over line 4's integration, from the charge on Cint
let charge_level = v(xcol.out) - v(xcol.s)
let dark_begin = first + 3 * line + dark_from
let dark_end = first + 3 * line + dark_to
meas tran dark_charge_begin find charge_level at=$&dark_begin
meas tran dark_charge_end find charge_level at=$&dark_end
let dark_into_s_pa = -1e12 * cint_nominal * (dark_charge_end - dark_charge_begin) / (dark_end - dark_begin)
echo "dark_into_s_pa = $&dark_into_s_pa"

* pair bias held from the search, in line 4's reset once the pins carry their shared load
let reset4 = first + 3 * line + reset_read
let active_drop = v(bola)
let blind_drop = v(vdet) - v(bols)
let s_error = v(xcol.s) - v(vs)
meas tran active_v find active_drop at=$&reset4
meas tran blind_v find blind_drop at=$&reset4
meas tran s_reset find s_error at=$&reset4
let active_mv = 1000 * active_v
let blind_mv = 1000 * blind_v
let s_reset_uv = 1e6 * s_reset
echo "active_bolometer_mv = $&active_mv"
echo "blind_bolometer_mv = $&blind_mv"
echo "s_less_vs_in_reset_uv = $&s_reset_uv"

wrdata memory_wave.txt v(xcol.out) v(xcol.p) v(vs) v(vrst) v(aout)
.endc
.end
