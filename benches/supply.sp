throic supply bench, AC on VDD in the integrating state with the sample-and-hold tracking, trim code 16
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

* probe current into S, off while VDD carries the AC source
iprobe vs xcol.s dc 0 ac 0

* bench-only DC paths for the integrating state, as in the noise bench
lpath_s xcol.s vs 1e17
lpath_x xcol.out xcol.x 1e17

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
echo "out_v = $&out_level"
echo "s_less_vs_mv = $&s_offset"
if (out_level < 0.15) | (out_level > 0.55) | (abs(s_offset) > 3)
  echo "integrating state is off its operating point, no supply figure"
  quit 1
end
destroy

* AC on the column's VDD alone, VDET, the phases and the pins held
set wr_singlescale
alter vsupply ac = 1
ac dec 20 1 1meg
wrdata supply_per_volt.txt mag(v(xcol.out))
wrdata supply_per_volt_aout.txt mag(v(aout))
destroy

* probe current at S, VDD held
alter vsupply ac = 0
alter iprobe ac = 1
ac dec 20 1 1meg
wrdata supply_per_ampere.txt mag(v(xcol.out))
wrdata supply_per_ampere_aout.txt mag(v(aout))
.endc
.end
