throic frame bench, two search lines and a dark line, then 8 nA beside the nulled pair, trim code 16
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
rcal_idle cal_source vs_source 10k

* bench current out of S beside the pair, stepped in line 4's reset once the bias is held
vbench xcol.s bench 0
ibench bench vs pwl(0 0 {first + 3 * line + 1u} 0 {first + 3 * line + 1.1u} {signal})
rbench bench vs 1g
cbench bench vs 20f

.options method=gear reltol=1e-4
.tran 20n {first + 4 * line + read + 1u} 0 20n
.save v(aout) v(xcol.out) v(xcol.s) v(vs) v(bola) v(vdet) v(bols) v(vgi) v(vgs) i(vblind) i(vactive) i(vcal) i(vbench) i(vsupply)

.control
run

* held outputs
let read1 = first + line + read
let read2 = first + 2 * line + read
let read3 = first + 3 * line + read
let read4 = first + 4 * line + read
meas tran held1 find v(aout) at=$&read1
meas tran held2 find v(aout) at=$&read2
meas tran held3 find v(aout) at=$&read3
meas tran held4 find v(aout) at=$&read4
echo "held_line1_v = $&held1"
echo "held_line2_v = $&held2"
echo "held_line3_v = $&held3"
echo "held_line4_v = $&held4"
let signal_v = held4 - held3
echo "signal_v = $&signal_v"

* summing node while the loop takes OUT to VRST, once it has, and mid-integration
let s_error = v(xcol.s) - v(vs)
let clamp3 = first + 2 * line + start
let start3 = first + 2 * line + settled
meas tran s_peak max s_error from=$&clamp3 to=$&start3
let mid3 = first + 2 * line + start + window / 2
let mid4 = first + 3 * line + start + window / 2
meas tran s_start find s_error at=$&start3
meas tran s_dark find s_error at=$&mid3
meas tran s_signal find s_error at=$&mid4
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
let window4 = first + 3 * line + start
let end4 = first + 4 * line
meas tran bench_mean avg bench_into from=$&window4 to=$&end4
let bench_na = 1e9 * bench_mean
echo "bench_current_na = $&bench_na"

* dark current into S over line 3's integration, from the charge on Cint (OUT less S)
let charge_level = v(xcol.out) - v(xcol.s)
let dark_begin = first + 2 * line + dark_from
let dark_end = first + 2 * line + dark_to
meas tran dark_charge_begin find charge_level at=$&dark_begin
meas tran dark_charge_end find charge_level at=$&dark_end
let dark_into_s_pa = -1e12 * cint_nominal * (dark_charge_end - dark_charge_begin) / (dark_end - dark_begin)
echo "dark_into_s_pa = $&dark_into_s_pa"

* pair bias at the end of line 2's reset, the null left at the end of its search, and the pair's mean in line 4
let reset2 = first + line + reset_read
let null2 = first + line + null_to
let slope2 = null2 - 4u
let into_s = i(vblind) - i(vactive)
let active_drop = v(bola)
let blind_drop = v(vdet) - v(bols)
meas tran null_out_early find charge_level at=$&slope2
meas tran null_out_late find charge_level at=$&null2
meas tran active_v find active_drop at=$&reset2
meas tran blind_v find blind_drop at=$&reset2
meas tran vgi_held find v(vgi) at=$&null2
meas tran vgs_held find v(vgs) at=$&null2
meas tran pair_mean avg into_s from=$&window4 to=$&end4
let residual_pa = -1e12 * cint_nominal * (null_out_late - null_out_early) / 4u
let active_mv = 1000 * active_v
let blind_mv = 1000 * blind_v
let pair_mean_na = 1e9 * pair_mean
echo "null_residual_pa = $&residual_pa"
echo "active_bolometer_mv = $&active_mv"
echo "blind_bolometer_mv = $&blind_mv"
echo "vgi_v = $&vgi_held"
echo "vgs_v = $&vgs_held"
echo "pair_mean_na = $&pair_mean_na"

wrdata frame_wave.txt v(xcol.out) v(aout)
.endc
.end
