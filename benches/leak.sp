throic leakage bench, pair disconnected, a warm-up, a dark and a 1 nA line, trim code 16
.include $ROOT/spice/throic_column.sp
.include $ROOT/build/seq/sequencer.sp
.param code=16 vgi_start=0.45 vgs_start=0.75
.param first=1u line=64u
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/open_pair.sp

* 1 nA out of S in line 3, stepped while it is in reset
ical cal 0 pwl(0 0 {first + 2 * line + 1u} 0 {first + 2 * line + 1.1u} 1n)

* second column held in the integrating state, with bench-only DC paths at S and X
vstatic_low static_low 0 0
rstatic_low static_low low 1k
rstatic_high vdd high 1k
xstatic vdd 0 vref vrst vgi vgs bola_static bols_static cal_static low high low high high trim4 trim3 trim2 trim1 trim0 aout_static throic_column
cstatic_adc aout_static 0 0.5p
cstatic_pads bola_static 0 1p
cstatic_padb bols_static 0 1p
cstatic_cal cal_static 0 2p
lstatic_s xstatic.s vref 1e9
lstatic_x xstatic.out xstatic.x 1e9

.options method=gear reltol=1e-4
.tran 20n {first + 3 * line + 3u}
.save v(xcol.out) i(lstatic_s) i(lstatic_x) v(xstatic.out) v(xstatic.s)

.control
run
let s_into = i(lstatic_s)[0]
let x_into = -i(lstatic_x)[0]
let s_leak_pa = 1e12 * s_into
let x_leak_pa = 1e12 * x_into
echo "s_side_leak_pa = $&s_leak_pa"
echo "x_side_leak_pa = $&x_leak_pa"
wrdata leak_out.txt v(xcol.out)
.endc
.end
