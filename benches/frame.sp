throic frame bench, a warm-up and a dark line, then 8 nA beside the nulled pair, trim code 16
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
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/pair.sp
ical cal_source 0 0

* bench current out of S beside the pair, stepped in line 3's reset once the bias is held
vbench xcol.s bench 0
ibench bench vs pwl(0 0 {first + 2 * line + 1u} 0 {first + 2 * line + 1.1u} {signal})
rbench bench vs 1g
cbench bench vs 20f

.options method=gear reltol=1e-4
.tran 20n {first + 3 * line + read + 1u} 0 20n
.save v(aout) v(xcol.out) v(xcol.s) v(vs) v(bola) v(vdet) v(bols) v(vgi) v(vgs) i(vdetector) i(vactive) i(vs_source) i(vbench) i(vsupply)

.control
run

* held outputs
let read1 = first + line + read
let read2 = first + 2 * line + read
let read3 = first + 3 * line + read
meas tran held1 find v(aout) at=$&read1
meas tran held2 find v(aout) at=$&read2
meas tran held3 find v(aout) at=$&read3
echo "held_line1_v = $&held1"
echo "held_line2_v = $&held2"
echo "held_line3_v = $&held3"
let signal_v = held3 - held2
echo "signal_v = $&signal_v"

* summing node while the loop takes OUT to VRST, once it has, and mid-integration
let s_error = v(xcol.s) - v(vs)
let clamp2 = first + line + 14u
let start2 = first + line + 16u
meas tran s_peak max s_error from=$&clamp2 to=$&start2
let mid2 = first + line + 39u
let mid3 = first + 2 * line + 39u
meas tran s_start find s_error at=$&start2
meas tran s_dark find s_error at=$&mid2
meas tran s_signal find s_error at=$&mid3
let s_start_mv = 1000 * s_start
let s_dark_mv = 1000 * s_dark
let s_shift_mv = 1000 * (s_signal - s_dark)
let s_peak_mv = 1000 * s_peak
echo "s_peak_after_clamp_mv = $&s_peak_mv"
echo "s_after_clamp_mv = $&s_start_mv"
echo "s_dark_mv = $&s_dark_mv"
echo "s_shift_8na_mv = $&s_shift_mv"

* current that reached S from the bench source
let bench_into = i(vbench)
let window3 = first + 2 * line + 14u
let end3 = first + 3 * line
meas tran bench_mean avg bench_into from=$&window3 to=$&end3
let bench_na = 1e9 * bench_mean
echo "bench_current_na = $&bench_na"

* pair bias at the end of line 2's reset, and its mean current in line 3
let reset2 = first + line + 13u
let into_s = -i(vdetector) - i(vactive)
let active_drop = v(bola)
let blind_drop = v(vdet) - v(bols)
meas tran residual find i(vs_source) at=$&reset2
meas tran active_v find active_drop at=$&reset2
meas tran blind_v find blind_drop at=$&reset2
meas tran vgi_held find v(vgi) at=$&reset2
meas tran vgs_held find v(vgs) at=$&reset2
meas tran pair_mean avg into_s from=$&window3 to=$&end3
let residual_pa = 1e12 * residual
let active_mv = 1000 * active_v
let blind_mv = 1000 * blind_v
let pair_mean_na = 1e9 * pair_mean
echo "pair_residual_pa = $&residual_pa"
echo "active_bolometer_mv = $&active_mv"
echo "blind_bolometer_mv = $&blind_mv"
echo "vgi_v = $&vgi_held"
echo "vgs_v = $&vgs_held"
echo "pair_mean_na = $&pair_mean_na"

wrdata frame_wave.txt v(xcol.out) v(aout)
.endc
.end
