throic leakage bench, bias searched with the pair, then the pair disconnected, a dark and a 1 nA line, trim code 16
.include $ROOT/spice/throic_column.sp
.include $ROOT/build/seq/sequencer.sp
.include $ROOT/benches/parts/timing.sp
.param code=16 hold=0 quiet=1 vgi_start=0.4 vgs_start=0.75
.param search_end={first + 2 * line} disconnect={first + 2 * line + 100n}
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/pair.sp
ical cal_source 0 0
cbola bola 0 1p
cbols bols 0 1p

* 1 nA out of S in line 5, stepped in its reset, through the bench source impedance
vbench xcol.s bench 0
ibench bench vs pwl(0 0 {first + 4 * line + 1u} 0 {first + 4 * line + 1.1u} 1n)
rbench bench vs 1g
cbench bench vs 20f

* second column held integrating on the same pins, with bench-only DC paths that split the leakage
vstatic_low static_low 0 0
rstatic_low static_low low 1k
rstatic_high vdd high 1k
xstatic vdd 0 vs vref vrst vgi vgs bola_static bols_static cal_static low high low high high trim4 trim3 trim2 trim1 trim0 aout_static throic_column
cstatic_adc aout_static 0 0.5p
cstatic_pada bola_static 0 1p
cstatic_pads bols_static 0 1p
cstatic_cal cal_static 0 2p
vstatic_s xstatic.s static_s 0
rstatic_s static_s vs 1meg
vstatic_x static_x xstatic.x 0
rstatic_x xstatic.out static_x 1meg

.options method=gear reltol=1e-4
.tran 20n {first + 5 * line + read + 1u} 0 20n
.save v(xcol.out) v(xcol.s) v(vs) v(bola) v(bols) v(vdet) v(vgi) v(vgs) i(vs_source) i(vbench) i(vstatic_s) i(vstatic_x) v(xstatic.out) v(xstatic.s)

.control
run

* pins held from the search with the pair connected
let reset2 = first + line + 13u
let blind_drop = v(vdet) - v(bols)
meas tran residual find i(vs_source) at=$&reset2
meas tran active_v find v(bola) at=$&reset2
meas tran blind_v find blind_drop at=$&reset2
meas tran vgi_held find v(vgi) at=$&reset2
meas tran vgs_held find v(vgs) at=$&reset2
let residual_pa = 1e12 * residual
let active_mv = 1000 * active_v
let blind_mv = 1000 * blind_v
echo "pair_residual_pa = $&residual_pa"
echo "active_bolometer_mv = $&active_mv"
echo "blind_bolometer_mv = $&blind_mv"
echo "vgi_v = $&vgi_held"
echo "vgs_v = $&vgs_held"

* split of the dark leakage at the end of line 4, and the floating pads
let end4 = first + 4 * line - 1u
meas tran s_side find i(vstatic_s) at=$&end4
meas tran x_side find i(vstatic_x) at=$&end4
meas tran static_out find v(xstatic.out) at=$&end4
meas tran bols_open find v(bols) at=$&end4
meas tran bola_open find v(bola) at=$&end4
let s_side_pa = 1e12 * s_side
let x_side_pa = 1e12 * x_side
echo "s_side_leak_pa = $&s_side_pa"
echo "x_side_leak_pa = $&x_side_pa"
echo "static_out_v = $&static_out"
echo "bols_open_v = $&bols_open"
echo "bola_open_v = $&bola_open"

* current that reached S in line 5
let from5 = first + 4 * line + 14u
let to5 = first + 5 * line
meas tran reached avg i(vbench) from=$&from5 to=$&to5
let reached_na = 1e9 * reached
echo "bench_current_na = $&reached_na"

wrdata leak_out.txt v(xcol.out)
.endc
.end
