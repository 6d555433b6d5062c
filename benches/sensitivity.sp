throic pin sensitivity bench, current at S per mV of VGI, VGS and VDET, and each pin's transfer to AOUT
.include $ROOT/build/netlist/ref.spice
.include $ROOT/build/netlist/inj.spice
.include $ROOT/build/netlist/opamp.spice
.include $ROOT/build/netlist/cbank.spice
.include $ROOT/build/netlist/cclamp.spice
.include $ROOT/build/netlist/switches.spice
.include $ROOT/build/netlist/shf.spice
.include $ROOT/spice/throic_column.sp
.param code=16 hold=0 quiet=1 vgi_start=0.4 vgs_start=0.75
.include $ROOT/benches/parts/pins.sp
rcal_idle cal_source vs_source 10k
.include $ROOT/benches/parts/static_bench.sp

* phases, reset for the bias search and the slopes, then integrating
vphase_rst rst_source 0 0
vphase_rstd rstd_source 0 0
vphase_clamp clamp_source 0 0
vphase_intg intg_source 0 0
vphase_sh sh_source 0 0

* AC probe current into S, which gives the transimpedance that a pin's current meets
iprobe vs xcol.s dc 0 ac 0

* bench-only DC paths for the integrating state, S returned to VS
* 1e15 H against about 1 pF resonates near 5 mHz, far below the 1 Hz start of the sweep
lpath_s xcol.s vs 1e15
lpath_x xcol.out xcol.x 1e15
.include $ROOT/benches/parts/bias_search.sp

.control
setplot const
let supply = @vsupply[dc]
let step = 1e-3
let level = 0
let up = 0
let down = 0

* current into S with each pin stepped by 1 mV either way, S held at VS by RST
foreach pin vgi_set vgs_set vdetector
  let level = @{$pin}[dc]
  alter $pin dc = level + step
  op
  let up = i(vs_source)
  destroy
  alter $pin dc = level - step
  op
  let down = i(vs_source)
  destroy
  alter $pin dc = level
  echo "{$pin}_up_a = $&up"
  echo "{$pin}_down_a = $&down"
end
echo "step_v = $&step"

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
  echo "integrating state is off its operating point, no transfer"
  quit 1
end
destroy

* transimpedance from S, then each pin's transfer to AOUT, one source at a time
set wr_singlescale
alter iprobe acmag = 1
ac dec 20 1 100meg
wrdata transfer_probe.txt mag(v(aout))
destroy
alter iprobe acmag = 0
foreach pin vgi_set vgs_set vdetector
  alter $pin acmag = 1
  ac dec 20 1 100meg
  wrdata transfer_{$pin}.txt mag(v(aout))
  destroy
  alter $pin acmag = 0
end
.endc
.end
