* bolometer pair, blind current through the detector supply, active current to ground
.model pair_model bolometer_pair hold_r0={hold} noiseless={quiet}
vdetector vdet_source 0 {vdet}
rdetector vdet_source vdet 2
npair vdet bols bola active_return row pair_model
vactive active_return 0 0

* replica for the bias search, summing node held at VREF
vgi_replica gi_replica 0 {vgi_start}
vgs_replica gs_replica 0 {vgs_start}
xinj_replica s_replica bola_replica bols_replica gi_replica gs_replica cal_replica vdd 0 inj
vs_replica s_replica vref 0
vdetector_replica vdet_replica 0 {vdet}
npair_replica vdet_replica bols_replica bola_replica 0 row pair_model

.control
* injection gate for 50 mV on the active bolometer
let gate_low = 0
let gate_high = 1.4
repeat 32
  let gate_guess = (gate_low + gate_high) / 2
  alter vgi_replica dc = $&gate_guess
  op
  if v(bola_replica) > 0.05
    let gate_high = gate_guess
  else
    let gate_low = gate_guess
  end
end
let vgi_found = gate_guess

* skimming gate for no net current at S
let gate_low = 0
let gate_high = 1.4
repeat 36
  let gate_guess = (gate_low + gate_high) / 2
  alter vgs_replica dc = $&gate_guess
  op
  if i(vs_replica) > 0
    let gate_low = gate_guess
  else
    let gate_high = gate_guess
  end
end
let vgs_found = gate_guess
alter vgi_source dc = $&vgi_found
alter vgs_source dc = $&vgs_found
echo "vgi_v = $&vgi_found"
echo "vgs_v = $&vgs_found"
.endc
