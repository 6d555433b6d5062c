throic inl bench, a warm-up and a dark line, then seven currents beside the nulled pair, trim code 16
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
ical cal_source 0 0

* bench current out of S beside the pair, one level a line from line 3, stepped in each reset
vbench xcol.s bench 0
ibench bench vs pwl(0 0
+ {first + 2 * line + 1u} 0 {first + 2 * line + 1.1u} 10p
+ {first + 3 * line + 1u} 10p {first + 3 * line + 1.1u} 0.5n
+ {first + 4 * line + 1u} 0.5n {first + 4 * line + 1.1u} 1n
+ {first + 5 * line + 1u} 1n {first + 5 * line + 1.1u} 2n
+ {first + 6 * line + 1u} 2n {first + 6 * line + 1.1u} 4n
+ {first + 7 * line + 1u} 4n {first + 7 * line + 1.1u} 6n
+ {first + 8 * line + 1u} 6n {first + 8 * line + 1.1u} 8n)
rbench bench vs 1g
cbench bench vs 20f

.options method=gear reltol=1e-4
.tran 20n {first + 9 * line + read + 1u} 0 20n
.save v(aout) v(xcol.s) v(vs) v(bola) v(vdet) v(bols) v(vgi) v(vgs) i(vs_source) i(vbench)

.control
run

* held output and the current that left S through the bench source in each line
let read2 = first + 2 * line + read
meas tran dark find v(aout) at=$&read2
echo "held_dark_v = $&dark"
echo "# reached_na held_v" > inl_table.txt
let index = 0
repeat 7
  let held_at = first + (index + 3) * line + read
  let from = first + (index + 2) * line + 14u
  let to = first + (index + 3) * line
  meas tran held find v(aout) at=$&held_at
  meas tran reached avg i(vbench) from=$&from to=$&to
  let reached_na = 1e9 * reached
  echo "$&reached_na $&held" >> inl_table.txt
  echo "held_v_line$&index = $&held"
  echo "reached_na_line$&index = $&reached_na"
  unlet held reached
  let index = index + 1
end

* pair bias at the end of line 2's reset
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
.endc
.end
