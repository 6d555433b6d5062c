* supplies through their source resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
csupply vdd 0 100p

* reference and bias pins, as from the camera's shared drivers
vs_source vs_source 0 0.60
rs vs_source vs 1k
cs vs 0 10p
vref_source vref_source 0 0.40
rref vref_source vref 1k
cref vref 0 10p
vrst_source vrst_source 0 0.18
rrst vrst_source vrst 1k
crst vrst 0 10p
bgi_source vgi_source 0 v=v(vgi_set)
rgi vgi_source vgi 10k
cgi vgi 0 10p
bgs_source vgs_source 0 v=v(vgs_set)
rgs vgs_source vgs 10k
cgs vgs 0 10p

* trim code
vtrim4 trim4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* calibration pin and its pad: held at VS through the calibration bus in use, sinking the trim's
* current in a trim (each deck says which)
ccal cal 0 2p
vcal cal cal_source 0
