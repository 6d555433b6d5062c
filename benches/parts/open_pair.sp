* pair disconnected, pads of the open bolometer and calibration pins
cbola bola 0 1p
cbols bols 0 1p

* bias pins held at fixed levels
vgi_set vgi_set 0 {vgi_start}
vgs_set vgs_set 0 {vgs_start}

* detector supply, which the open pair leaves to the skimming booster alone
vdetector vdet_source 0 {vdet}
rdetector vdet_source vdet 2
