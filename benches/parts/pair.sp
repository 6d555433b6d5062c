* bolometer pair, blind current through the detector supply, active current to ground
.model pair_model bolometer_pair hold_r0={hold} noiseless={quiet}
vdetector vdet_source 0 {vdet}
rdetector vdet_source vdet 2
npair vdet bols bola active_return row pair_model
vactive active_return 0 0

* replica for the bias search, summing node held at VREF
* bench servos: 50 mV on the active bolometer, no net current at S
bgi_replica gi_replica 0 v=vgi_start + 1e5 * (0.05 - v(bola_replica))
vgs_start_source gs_start 0 {vgs_start}
hgs_replica gs_replica gs_start vs_replica 1e11
xinj_replica s_replica bola_replica bols_replica gi_replica gs_replica cal_replica vdd 0 inj
vs_replica s_replica vref 0
vdetector_replica vdet_replica 0 {vdet}
npair_replica vdet_replica bols_replica bola_replica 0 row pair_model

* the column's bias pins follow the replica
bgi_set vgi_set 0 v=v(gi_replica)
bgs_set vgs_set 0 v=v(gs_replica)
