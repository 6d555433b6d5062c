throic start-up bench, the reference on a 1 ms supply ramp against its operating point with the start-up leg cut
.include $ROOT/build/netlist/ref.spice
.param tramp=1m tend=1.3m vcopy=0.4

Vramp vdd_ramp 0 pwl(0 0 {tramp} {vdd} {tend} {vdd})
Xdut vdd_ramp 0 pb nb ref
Xcopy copy pb vdd_ramp vdd_ramp sg13_lv_pmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vcopy copy 0 {vcopy}

* leg cut: start held at VSS turns Minject off
Vcut_supply vdd_cut 0 {vdd}
Xcut vdd_cut 0 pb_cut nb_cut ref
Xcopy_cut copy_cut pb_cut vdd_cut vdd_cut sg13_lv_pmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vcopy_cut copy_cut 0 {vcopy}
Vcut xcut.start 0 0
.nodeset v(pb_cut)={vdd-0.37} v(nb_cut)=0.15

.options method=gear reltol=1e-4
.control
save i(vcopy) i(vcopy_cut) i(vramp) v(pb) v(nb) @n.xdut.xminject.nsg13_lv_nmos[ids] @n.xdut.xmpullup.nsg13_lv_pmos[ids]
tran 2u 1.3m
meas tran iref find i(vcopy) at=1.29m
meas tran icut find i(vcopy_cut) at=1.29m
meas tran isupply find i(vramp) at=1.29m
meas tran iinject find @n.xdut.xminject.nsg13_lv_nmos[ids] at=1.29m
meas tran ipullup find @n.xdut.xmpullup.nsg13_lv_pmos[ids] at=1.29m
meas tran pb_level find v(pb) at=1.29m
meas tran nb_level find v(nb) at=1.29m
let ithreshold = icut*0.9
meas tran tstart when i(vcopy)=$&ithreshold cross=1
let iref_a = iref
let icut_a = icut
let iref_ratio = iref/icut
let ref_supply_a = -isupply - iref
let startup_leg_a = abs(iinject)
let startup_pullup_a = abs(ipullup)
let pb_v = pb_level
let nb_v = nb_level
let start_ms = tstart*1e3
echo "iref_a = $&iref_a"
echo "icut_a = $&icut_a"
echo "iref_ratio = $&iref_ratio"
echo "startup_leg_a = $&startup_leg_a"
echo "startup_pullup_a = $&startup_pullup_a"
echo "ref_supply_a = $&ref_supply_a"
echo "pb_v = $&pb_v"
echo "nb_v = $&nb_v"
echo "start_ms = $&start_ms"
.endc
.end
