throic frame bench, a warm-up and a dark line, then 8 nA beside the nulled pair, trim code 16
.include $ROOT/spice/throic_column.sp
.include $ROOT/build/seq/sequencer.sp
.param code=16 hold=0 quiet=1 vgi_start=0.5 vgs_start=0.8
.param first=1u line=64u signal=8n
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/pair.sp

* bench current beside the pair, stepped while line 3 is in reset
ical cal 0 pwl(0 0 {first + 2 * line + 1u} 0 {first + 2 * line + 1.1u} {signal})

.options method=gear reltol=1e-4
.tran 20n {first + 3 * line + 3u} 0 20n
.save v(aout) v(xcol.out) v(xcol.s) v(vref) v(bola) v(vdet) v(bols) i(vdetector) i(vactive) i(vsupply)

.control
run
let first = 1u
let line = 64u

* held outputs, 2 us after each hold
let read1 = first + line + 2u
let read2 = first + 2 * line + 2u
let read3 = first + 3 * line + 2u
meas tran held1 find v(aout) at=$&read1
meas tran held2 find v(aout) at=$&read2
meas tran held3 find v(aout) at=$&read3
echo "held_line1_v = $&held1"
echo "held_line2_v = $&held2"
echo "held_line3_v = $&held3"
let signal_v = held3 - held2
echo "signal_v = $&signal_v"

* summing node mid-integration, dark and at 8 nA
let mid2 = first + line + 39u
let mid3 = first + 2 * line + 39u
let s_error = v(xcol.s) - v(vref)
meas tran s_dark find s_error at=$&mid2
meas tran s_signal find s_error at=$&mid3
let s_dark_mv = 1000 * s_dark
let s_shift_mv = 1000 * (s_signal - s_dark)
echo "s_dark_mv = $&s_dark_mv"
echo "s_shift_mv = $&s_shift_mv"

* pair bias at line start and its mean current over the window
let reset3 = first + 2 * line + 10u
let start3 = first + 2 * line + 14u
let end3 = first + 3 * line
let into_s = -i(vdetector) - i(vactive)
let active_drop = v(bola)
let blind_drop = v(vdet) - v(bols)
meas tran residual find into_s at=$&reset3
meas tran active_v find active_drop at=$&reset3
meas tran blind_v find blind_drop at=$&reset3
meas tran pair_mean avg into_s from=$&start3 to=$&end3
let residual_pa = 1e12 * residual
let active_mv = 1000 * active_v
let blind_mv = 1000 * blind_v
let pair_mean_na = 1e9 * pair_mean
echo "pair_residual_pa = $&residual_pa"
echo "active_bolometer_mv = $&active_mv"
echo "blind_bolometer_mv = $&blind_mv"
echo "pair_mean_na = $&pair_mean_na"

wrdata frame_wave.txt v(xcol.out) v(aout)
.endc
.end
