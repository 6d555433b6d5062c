throic power bench, one whole line from the operating point, pair disconnected, trim code 16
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
.param code=16 vgi_start=0.22 vgs_start=0.79
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/open_pair.sp
rcal_idle cal_source vs_source 10k

.options method=gear reltol=1e-4
.tran 20n {first + line + 1u} 0 20n
.save i(vsupply) v(vdd_source) i(vlogic) i(vdetector) v(vdet_source)

* the kit buffers that carry the shared phases run from vlogic, outside the column's supply
* The open pair leaves VDET to the skimming booster alone, and its power is the column's.
.control
run
let end1 = first + line
let supply_power = -i(vsupply) * v(vdd_source)
let booster_power = -i(vdetector) * v(vdet_source)
let buffer_power = -i(vlogic) * v(vdd_source)
meas tran supply_w avg supply_power from=$&first to=$&end1
meas tran booster_w avg booster_power from=$&first to=$&end1
meas tran buffer_w avg buffer_power from=$&first to=$&end1
let vdet_uw = 1e6 * booster_w
let vdd_uw = 1e6 * (supply_w + booster_w)
let buffer_uw = 1e6 * buffer_w
if vdet_uw <= 0
  echo "power: no current from VDET, the skimming booster is not fed"
  quit 1
end
echo "vdet_uw = $&vdet_uw"
echo "vdd_uw = $&vdd_uw"
echo "phase_buffers_uw = $&buffer_uw"
.endc
.end
