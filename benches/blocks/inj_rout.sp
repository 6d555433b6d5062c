inj output resistance, calibration path and leakage at S
.include $ROOT/build/netlist/inj.spice
.param vref=0.4
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VDET vdet 0 {vdet}
VS s 0 {vref}
VGI vgi 0 0.3
VGS vgs 0 0.7
ICAL cal 0 0
RCAL cal 0 1e15
XINJ s bola bols vgi vgs cal vdd 0 inj

* bolometer stand-ins, 100 kOhm at 27 C and -2 %/K, opened through ROA and ROB
VA bola active 0
VB blind bols 0
ROA active bolometer 1m
ROB supply blind 1m
RA bolometer 0 r={100k*exp(-0.02*(temper-27))}
RB vdet supply r={100k*exp(-0.02*(temper-27))}
EBLIND drop 0 vdet bols 1

.control
foreach pass 0 1
  if $pass = 1
    option temp=125
    set tag = "_125"
  else
    set tag = ""
  end
  alter ROA r=1m
  alter ROB r=1m

  * gates for 50 mV on each bolometer
  dc VGI 0 1.2 0.25m
  meas dc vgi_found when v(bola)=0.05
  set vgi_value = "$&vgi_found"
  dc VGS 1.32 0 -0.25m
  meas dc vgs_found when v(drop)=0.05
  set vgs_value = "$&vgs_found"
  alter VGI dc=$vgi_value
  alter VGS dc=$vgs_value

  * output resistance from a 10 mV step at S
  alter VS dc=0.395
  op
  let is = i(VS)
  let ia = i(VA)
  let ib = i(VB)
  set low_s = "$&is"
  set low_a = "$&ia"
  set low_b = "$&ib"
  alter VS dc=0.405
  op
  let rout_mi = 1e-6*abs(0.01/(i(VA)-($low_a)))
  let rout_ms = 1e-6*abs(0.01/(i(VB)-($low_b)))
  let rout_s = 1e-6*abs(0.01/(i(VS)-($low_s)))
  echo rout_mi_mohm$tag = $&rout_mi
  echo rout_ms_mohm$tag = $&rout_ms
  echo rout_s_mohm$tag = $&rout_s
  alter VS dc=0.4
  op
  let active = 1e6*i(VA)
  let blind = 1e6*i(VB)
  let net = 1e9*i(VS)
  let cascode = v(xinj.cascode)
  echo vgi$tag = $vgi_value
  echo vgs$tag = $vgs_value
  echo i_active_ua$tag = $&active
  echo i_blind_ua$tag = $&blind
  echo i_net_na$tag = $&net
  echo v_cascode$tag = $&cascode

  * calibration sink of 1 nA at CAL
  let base = i(VS)
  set base_s = "$&base"
  alter ICAL dc=1n
  op
  let ratio = (($base_s) - i(VS))/1e-9
  echo cal_ratio$tag = $&ratio

  * pair disconnected, gates held
  alter ICAL dc=0
  alter ROA r=1e15
  alter ROB r=1e15
  op
  let leak = 1e12*i(VS)
  echo leak_into_s_pa$tag = $&leak
end
.endc
.end
