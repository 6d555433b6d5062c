throic offset bench, one dark line with the pair disconnected, trim code 16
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
.csparam cint_nominal={1.092p + 13f * code}
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/column_bench.sp
.include $ROOT/benches/parts/open_pair.sp
rcal_idle cal_source vs_source 10k

* copy of the follower's current source on the column's own bias
xfollower_copy follower_copy xcol.pb vdd vdd sg13_lv_pmos w=80u l=8u ng=10 m=1 as=17.6p ad=15.2p ps=100.4u pd=83.8u
vfollower_copy follower_copy 0 0.6

* the first line already runs a whole reset and integration from the operating point
.options method=gear reltol=1e-4
.tran 20n {first + line + read + 1u} 0 20n
.save v(aout) v(xcol.out) v(xcol.s) v(vgi) v(vgs) i(vfollower_copy)

.control
run
let read1 = first + line + read
meas tran held find v(aout) at=$&read1
meas tran follower find i(vfollower_copy) at=$&read1
let follower_ua = 1e6 * follower
echo "held_v = $&held"
echo "follower_bias_ua = $&follower_ua"
meas tran vgi_pin find v(vgi) at=$&read1
meas tran vgs_pin find v(vgs) at=$&read1
echo "vgi_v = $&vgi_pin"
echo "vgs_v = $&vgs_pin"

* dark current into S with the pair open, from the charge on Cint
let charge_level = v(xcol.out) - v(xcol.s)
let dark_begin = first + dark_from
let dark_end = first + dark_to
meas tran dark_charge_begin find charge_level at=$&dark_begin
meas tran dark_charge_end find charge_level at=$&dark_end
let dark_into_s_pa = -1e12 * cint_nominal * (dark_charge_end - dark_charge_begin) / (dark_end - dark_begin)
echo "dark_into_s_pa = $&dark_into_s_pa"
.endc
.end
