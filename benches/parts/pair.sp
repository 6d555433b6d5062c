* bolometer pair, blind current through the detector supply, active current to ground
.model pair_model bolometer_pair hold_r0={hold} noiseless={quiet}
vdetector vdet_source 0 {vdet}
rdetector vdet_source vdet 2
vblind vdet blind_top 0
npair blind_top bols_pair bola_pair active_return row pair_model
vactive active_return 0 0

* bench switches that disconnect the pair
spair_active bola_pair bola pair_on 0 pair_switch
spair_blind bols_pair bols pair_on 0 pair_switch
vpair_on pair_on 0 pwl(0 1 {disconnect} 1 {disconnect + 100n} 0)
.model pair_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* bias search until the search ends, then held as a camera's DACs hold
* VGI in the middle of each reset, closed before RST opens so that the charge RST leaves on S stays out
vwindow window 0 pulse(0 1 {first + 3u} 100n 100n {reset_read - 4u} {line})
vnull null_window 0 pulse(0 1 {first + null_from} 100n 100n {null_to - null_from - 100n} {line})
vsearch search 0 pwl(0 1 {search_end} 1 {search_end + 100n} 0)
vcoarse coarse 0 pwl(0 1 {first + line} 1 {first + line + 100n} 0)
bsearch_gate gate 0 v=v(search) * v(window)
bcoarse_gate coarse_gate 0 v=v(coarse) * v(window)
bnull_gate null_gate 0 v=v(search) * v(null_window)

* 50 mV on the active bolometer
cgi_servo vgi_set 0 1p
bgi_servo 0 vgi_set i=bounded(3e-6 * (0.05 - v(bola)) * v(gate), v(vgi_set), vdd)

* no dark current into S while integrating, read from the charge on Cint (OUT less S) less the calibration
* sink and the bench source, which every deck with the pair has
* Line 1's reset first nulls the current in the VS pin, which also carries the RST source and RSTD's well,
* so that OUT stays in range for the null in the middle of the integration. That null sits there because
* at 125 C the active bolometer heats through the line and its current ramps by about 1.6 nA.
* Each gain follows the blind bolometer's resistance: the reset loop settles in about 0.5 us, the
* integrating one, which waits on the op-amp, in 1 to 3 us.
.param cint_nominal={1.092p + 13f * code}
.csparam cint_nominal={cint_nominal}
.param skim_gain={1.7 * 100k * exp(-0.02 * (temper - 27)) * 1p}
cgs_servo vgs_set 0 1p
bgs_coarse 0 vgs_set i=bounded(skim_gain / 0.5u * (i(vs_source) + i(vcal)) * v(coarse_gate), v(vgs_set), vdd)
bgs_servo 0 vgs_set i=bounded(skim_gain / 1u * (i(vcal) + i(vbench) - cint_nominal / 1p * i(vcharge)) * v(null_gate), v(vgs_set), vdd)

* rate of the charge on Cint through a 1 pF copy, as a B-source's ddt() gave spikes of 100 nA at ff_hot
echarge charge_copy 0 xcol.out xcol.s 1
ccharge charge_copy charge_rate 1p
vcharge charge_rate 0 0

.func bounded(current, level, top) {current > 0 ? current * 0.5 * (1 + tanh((top - level) / 0.01)) : current * 0.5 * (1 + tanh(level / 0.01))}
.ic v(vgi_set)={vgi_start} v(vgs_set)={vgs_start}
