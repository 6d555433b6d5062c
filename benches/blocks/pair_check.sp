bolometer pair check
.param vbias=0.05 ibias=0.5u
.model bolo bolometer_pair noiseless=1
.model bolo_noisy bolometer_pair
.model bolo_scene bolometer_pair noiseless=1
.model bolo_held bolometer_pair noiseless=1 hold_r0=1

* voltage bias, row falls after the operating point
vrow row 0 pulse(1 0 10n 1n 1n 1 2)
vdet vdet 0 {vbias}
vbols bols 0 0
vbola bola 0 {vbias}
n1 vdet bols bola 0 row bolo

* current bias for noise, row high
vnrow nrow 0 dc 1 ac 1
inblind 0 nblind {ibias}
inactive 0 nactive {ibias}
n2 nblind 0 nactive 0 nrow bolo_noisy
iqblind 0 qblind {ibias}
iqactive 0 qactive {ibias}
n3 qblind 0 qactive 0 nrow bolo

* scene step, row high
vsbola sbola 0 {vbias}
n4 sbola 0 sbola 0 nrow bolo_scene

* resistance held at r0
vhbola hbola 0 {vbias}
n5 hbola 0 hbola 0 nrow bolo_held

btemp tk 0 v=temper
.options method=gear reltol=1e-4

.control
set num_threads=1

* resistances at the die temperature
op
let die = v(tk) + 273.15
set die = "$&die"
let blind_kohm = @vdet[dc] / i(vbols) / 1e3
let active_kohm = -@vbola[dc] / i(vbola) / 1e3
let expected_kohm = 100 * exp(-0.02 * (die - 300.15))
echo "temperature_c = $&v(tk)"
echo "blind_kohm = $&blind_kohm"
echo "active_kohm = $&active_kohm"
echo "expected_kohm = $&expected_kohm"
let held_kohm = @n5[active_resistance] / 1e3
echo "held_kohm = $&held_kohm"

* self-heating held at zero while row is high
let heating_op_uk = @n1[heating_rise] * 1e6
let heating_free_mk = @n1[bias_power] / 0.5e-7 * 1e3
echo "heating_op_uk = $&heating_op_uk"
echo "heating_free_mk = $&heating_free_mk"

* thermal noise, on and off
let blind_nv = 1e9 * sqrt(4 * 1.380649e-23 * die * v(nblind) / @inblind[dc])
let active_nv = 1e9 * sqrt(4 * 1.380649e-23 * die * v(nactive) / @inactive[dc])
echo "expected_blind_nv = $&blind_nv"
echo "expected_active_nv = $&active_nv"
noise v(nblind) vnrow lin 1 1k 1k
let noise_blind_nv = onoise_spectrum * 1e9
echo "noise_blind_nv = $&noise_blind_nv"
noise v(nactive) vnrow lin 1 1k 1k
let noise_active_nv = onoise_spectrum * 1e9
echo "noise_active_nv = $&noise_active_nv"
noise v(qactive) vnrow lin 1 1k 1k
let noise_off_nv = onoise_spectrum * 1e9
echo "noise_off_nv = $&noise_off_nv"

* self-heating drift over 50 us
save i(vbola)
tran 10n 50.02u 0 100n
meas tran current_start find i(vbola) at=20n
meas tran current_end find i(vbola) at=50.02u
let drift_na = (current_start - current_end) * 1e9
echo "drift_na = $&drift_na"

* scene 10 K above the die
let scene = $die + 10
altermod bolo_scene tscene = $&scene
op
let die = $die
let scene = die + 10
let scene_rise_mk = @n4[scene_rise] * 1e3
let scene_expected_mk = 1e3 * 0.9 * 2.89e-10 * 5.670374419e-8 * (scene^4 - die^4) / 5 / 0.5e-7
echo "scene_rise_mk = $&scene_rise_mk"
echo "scene_expected_mk = $&scene_expected_mk"
let target = @n4[scene_rise] * (1 - exp(-1))
set target = "$&target"

* scene step response from zero rise
save @n4[scene_rise]
tran 100u 50m 0 100u uic
meas tran scene_tau when @n4[scene_rise]=$target rise=1
let scene_tau_ms = scene_tau * 1e3
echo "scene_tau_ms = $&scene_tau_ms"
.endc
.end
