* bolometer pair with its thermal node held at the die, pins held at the static search's values
.model pair_model bolometer_pair hold_r0={hold} noiseless={quiet}
vdetector vdet_source 0 {vdet}
rdetector vdet_source vdet 2
vblind vdet blind_top 0
npair blind_top bols bola active_return held_row pair_model
vactive active_return 0 0
vheld_row held_row 0 1
vgi_set vgi_set 0 {vgi_start}
vgs_set vgs_set 0 {vgs_start}
