throic noise bench, integrating state with bench-only DC paths, pair held at R0 and silent
.include $ROOT/spice/throic_column.sp
.param code=16 hold=1 quiet=1 vgi_start=0.45 vgs_start=0.75
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/static_bench.sp
.include $ROOT/benches/parts/pair.sp
vrow row 0 1

* integrating with the sample-and-hold tracking
vphase_rst rst_source 0 0
vphase_rstd rstd_source 0 {vdd}
vphase_clamp clamp_source 0 0
vphase_intg intg_source 0 {vdd}
vphase_sh sh_source 0 {vdd}

* bench current into CAL, the input of the .ac and .noise runs
ical cal 0 dc 0 ac 1

* bench-only DC paths, open above a few hertz
ldc_s xcol.s vref 1e9
ldc_x xcol.out xcol.x 1e9
btemperature die_temperature 0 v=temper

.control
op
let out_op = v(xcol.out)
let s_op = v(xcol.s)
echo "out_op_v = $&out_op"
echo "s_op_v = $&s_op"
let die_c = v(die_temperature)
echo "die_temperature_c = $&die_c"
if (out_op < 0.15) | (out_op > 0.55) | (s_op < 0.15) | (s_op > 0.55)
  echo "operating point outside 0.15 to 0.55 V, no noise figure"
  quit 1
end

* integration capacitance from the transimpedance at 10 kHz
ac lin 1 10k 10k
let cint = 1 / (2 * pi * 10e3 * mag(v(xcol.out)))
echo "cint_f = $&cint[0]"

noise v(xcol.out) ical dec 20 1 100meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
