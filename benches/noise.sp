throic noise bench, integrating with the sample-and-hold tracking, pair held at R0 and silent, trim code 16
.include $ROOT/build/netlist/ref.spice
.include $ROOT/build/netlist/inj.spice
.include $ROOT/build/netlist/opamp.spice
.include $ROOT/build/netlist/cbank.spice
.include $ROOT/build/netlist/cclamp.spice
.include $ROOT/build/netlist/switches.spice
.include $ROOT/build/netlist/shf.spice
.include $ROOT/spice/throic_column.sp
.param code=16 hold=1 quiet=1 vgi_start=0.45 vgs_start=0.75
.include $ROOT/benches/parts/pins.sp
rcal_idle cal_source vs_source 10k
.include $ROOT/benches/parts/static_bench.sp

* phases, reset for the bias search and then integrating
vphase_rst rst_source 0 0
vphase_rstd rstd_source 0 0
vphase_clamp clamp_source 0 0
vphase_intg intg_source 0 0
vphase_sh sh_source 0 0

* AC probe current into S, where the signal current goes
iprobe vs xcol.s dc 0 ac 1

* bench-only DC paths for the integrating state, S returned to VS
* 1e17 H leaves the transimpedance as 1e19 and 1e21 H do down to the 10 mHz start of the sweep
lpath_s xcol.s vs 1e17
lpath_x xcol.out xcol.x 1e17
btemperature die_temperature 0 v=temper

* The first operating point of the bias search fails at ss and 27 C without a start near the reference's
* point (gmin and source stepping both gave up), so it is given one. The circuit has no other point there.
.nodeset v(xcol.pb)={vdd-0.4} v(xcol.nb)=0.15
.include $ROOT/benches/parts/bias_search.sp

.control
setplot const
let supply = 0
let supply = @vsupply[dc]

* integrating with the sample-and-hold tracking
alter vphase_rst dc = 0
alter vphase_rstd dc = supply
alter vphase_clamp dc = 0
alter vphase_intg dc = supply
alter vphase_sh dc = supply
op
let out_level = v(xcol.out)
let s_offset = (v(xcol.s) - v(vs)) * 1e3
let residual = i(lpath_s) * 1e12
let die = v(die_temperature)
echo "out_v = $&out_level"
echo "s_less_vs_mv = $&s_offset"
echo "s_current_pa = $&residual"
echo "die_temperature_c = $&die"
if (out_level < 0.15) | (out_level > 0.55) | (abs(s_offset) > 3)
  echo "integrating state is off its operating point, no noise figure"
  quit 1
end
destroy

* transimpedance from S to AOUT, then the output noise at AOUT
set wr_singlescale
ac dec 20 10m 100meg
wrdata noise_transimpedance.txt mag(v(aout))
destroy
noise v(aout) iprobe dec 20 10m 100meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
