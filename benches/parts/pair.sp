* bolometer pair, blind current through the detector supply, active current to ground
.model pair_model bolometer_pair hold_r0={hold} noiseless={quiet}
vdetector vdet_source 0 {vdet}
rdetector vdet_source vdet 2
npair vdet bols_pair bola_pair active_return row pair_model
vactive active_return 0 0

* bench switches that disconnect the pair
spair_active bola_pair bola pair_on 0 pair_switch
spair_blind bols_pair bols pair_on 0 pair_switch
vpair_on pair_on 0 pwl(0 1 {disconnect} 1 {disconnect + 100n} 0)
.model pair_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* bias search in the middle of each reset until the search ends, then held as a camera's DACs hold
* the window closes before RST opens, so that the charge RST leaves on S stays out of the search
vwindow window 0 pulse(0 1 {first + 3u} 100n 100n 9u {line})
vsearch search 0 pwl(0 1 {search_end} 1 {search_end + 100n} 0)
bsearch_gate gate 0 v=v(search) * v(window)

* 50 mV on the active bolometer
cgi_servo vgi_set 0 1p
bgi_servo 0 vgi_set i=bounded(3e-6 * (0.05 - v(bola)) * v(gate), v(vgi_set), vdd)

* no net current from the pair at S, read in the VS pin while RST holds S there, less the calibration sink
* the gain follows the blind bolometer's resistance, so the loop settles in about 0.5 us at every temperature
cgs_servo vgs_set 0 1p
bgs_servo 0 vgs_set i=bounded(1.7 * 100k * exp(-0.02 * (temper - 27)) / 0.5u * 1p * (i(vs_source) + i(vcal)) * v(gate), v(vgs_set), vdd)

.func bounded(current, level, top) {current > 0 ? current * 0.5 * (1 + tanh((top - level) / 0.01)) : current * 0.5 * (1 + tanh(level / 0.01))}
.ic v(vgi_set)={vgi_start} v(vgs_set)={vgs_start}
