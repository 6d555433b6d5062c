throic power bench, a warm-up line then one whole line, pair disconnected, trim code 16
.include $ROOT/spice/throic_column.sp
.include $ROOT/build/seq/sequencer.sp
.param code=16 vgi_start=0.45 vgs_start=0.75
.param first=1u line=64u
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/open_pair.sp
ical cal 0 0

.options method=gear reltol=1e-4
.tran 20n {first + 2 * line + 1u}
.save i(vsupply) v(vdd_source) i(vlogic)

* the kit buffers that carry the shared phases run from vlogic, outside the column's supply
.control
run
let first = 1u
let line = 64u
let start2 = first + line
let end2 = first + 2 * line
let column_power = -i(vsupply) * v(vdd_source)
let buffer_power = -i(vlogic) * v(vdd_source)
meas tran vdd_w avg column_power from=$&start2 to=$&end2
meas tran buffer_w avg buffer_power from=$&start2 to=$&end2
let vdd_uw = 1e6 * vdd_w
let buffer_uw = 1e6 * buffer_w
echo "vdd_uw = $&vdd_uw"
echo "phase_buffers_uw = $&buffer_uw"
.endc
.end
