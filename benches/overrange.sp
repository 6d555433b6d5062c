throic overrange bench, a 10 nA line before and after a saturated line, trim code 16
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
.param search_end={first + 2 * line}
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/pair.sp
rcal_idle cal_source vs_source 10k

* 10 nA in line 3, 30 nA in line 4, 10 nA in line 5, each stepped in its line's reset
vbench xcol.s bench 0
ibench bench vs pwl(0 0 {first + 2 * line + 1u} 0 {first + 2 * line + 1.1u} 10n
+ {first + 3 * line + 1u} 10n {first + 3 * line + 1.1u} 30n
+ {first + 4 * line + 1u} 30n {first + 4 * line + 1.1u} 10n)
rbench bench vs 1g
cbench bench vs 20f

.options method=gear reltol=1e-4
.tran 20n {first + 5 * line + read + 1u} 0 20n
.save v(aout) v(xcol.out) v(xcol.s) i(vbench)

.control
run
let read2 = first + 2 * line + read
let read3 = first + 3 * line + read
let read4 = first + 4 * line + read
let read5 = first + 5 * line + read
meas tran dark find v(aout) at=$&read2
meas tran before find v(aout) at=$&read3
meas tran saturated find v(aout) at=$&read4
meas tran after find v(aout) at=$&read5
let memory_mv = 1000 * (after - before)
echo "held_dark_v = $&dark"
echo "held_10na_before_v = $&before"
echo "held_saturated_v = $&saturated"
echo "held_10na_after_v = $&after"
echo "memory_mv = $&memory_mv"

* dark current left at S at the end of line 2's null
let charge_level = v(xcol.out) - v(xcol.s)
let null2 = first + line + null_to
let slope2 = null2 - 4u
meas tran null_charge_early find charge_level at=$&slope2
meas tran null_charge_late find charge_level at=$&null2
let residual_pa = -1e12 * cint_nominal * (null_charge_late - null_charge_early) / 4u
echo "null_residual_pa = $&residual_pa"
.endc
.end
