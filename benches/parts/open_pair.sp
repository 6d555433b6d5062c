* pair disconnected, pads of the open bolometer and calibration pins
cbola bola 0 1p
cbols bols 0 1p
