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
rcal_idle cal_source vs_source 10k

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
.save v(aout) v(xcol.s) v(xcol.out) v(vs) v(bola) v(vdet) v(bols) v(vgi) v(vgs) i(vs_source) i(vcal) i(vbench)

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
  let from = first + (index + 2) * line + start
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

* dark current into S in the 10 pA line, from the charge on Cint less what the bench source took
let charge_level = v(xcol.out) - v(xcol.s)
let dark_begin = first + 2 * line + dark_from
let dark_end = first + 2 * line + dark_to
meas tran dark_charge_begin find charge_level at=$&dark_begin
meas tran dark_charge_end find charge_level at=$&dark_end
meas tran dark_bench avg i(vbench) from=$&dark_begin to=$&dark_end
let dark_into_s_pa = 1e12 * (dark_bench - cint_nominal * (dark_charge_end - dark_charge_begin) / (dark_end - dark_begin))
echo "dark_into_s_pa = $&dark_into_s_pa"

* pair bias at the end of line 2's reset and the null left at the end of its search
let reset2 = first + line + reset_read
let null2 = first + line + null_to
let slope2 = null2 - 4u
let blind_drop = v(vdet) - v(bols)
meas tran null_charge_early find charge_level at=$&slope2
meas tran null_charge_late find charge_level at=$&null2
meas tran active_v find v(bola) at=$&reset2
meas tran blind_v find blind_drop at=$&reset2
meas tran vgi_held find v(vgi) at=$&null2
meas tran vgs_held find v(vgs) at=$&null2
let residual_pa = -1e12 * cint_nominal * (null_charge_late - null_charge_early) / 4u
let active_mv = 1000 * active_v
let blind_mv = 1000 * blind_v
echo "null_residual_pa = $&residual_pa"
echo "active_bolometer_mv = $&active_mv"
echo "blind_bolometer_mv = $&blind_mv"
echo "vgi_v = $&vgi_held"
echo "vgs_v = $&vgs_held"

* the 10 pA line must not carry more dark current than its own signal twice over
if abs(dark_into_s_pa) > 20
  echo "inl: $&dark_into_s_pa pA of dark current in the 10 pA line, more than 20 pA"
  quit 1
end
.endc
.end
