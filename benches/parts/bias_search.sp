* bolometer pair, blind current through the detector supply, active current to ground
* row stays high, so the active bolometer sits at the die temperature as in a freshly selected row
.model pair_model bolometer_pair hold_r0={hold} noiseless={quiet}
vdetector vdet_source 0 {vdet}
rdetector vdet_source vdet 2
npair vdet bols bola active_return row pair_model
vactive active_return 0 0
vrow row 0 1

* bias pins, held at what the search finds, as a camera's DACs hold them
vgi_set vgi_set 0 {vgi_start}
vgs_set vgs_set 0 {vgs_start}

* The search runs before the deck's own control block, in the reset state that it sets
* through the deck's phase sources (vphase_rst and the like). Each pin is bisected over
* operating points between 0 V and the supply: VGI for 50 mV on the active bolometer,
* then VGS for no net current into S, read as the current that S returns to the VS pin.
.control
setplot const
let search_supply = 0
let search_low = 0
let search_high = 0
let search_middle = 0
let search_failed = 0
op
let search_supply = v(vdd_source)
destroy

* reset state
alter vphase_rst dc = search_supply
alter vphase_rstd dc = 0
alter vphase_clamp dc = search_supply
alter vphase_intg dc = 0
alter vphase_sh dc = search_supply

* injection gate for 50 mV on the active bolometer
alter vgi_set dc = search_supply
op
if v(bola) < 0.05
  echo "bias search: the active bolometer stays below 50 mV with VGI at the supply"
  let search_failed = 1
end
destroy
let search_low = 0
let search_high = search_supply
repeat 40
  let search_middle = (search_low + search_high) / 2
  alter vgi_set dc = search_middle
  op
  if v(bola) < 0.05
    let search_low = search_middle
  else
    let search_high = search_middle
  end
  destroy
end
alter vgi_set dc = search_middle

* skimming gate for no net current into S
alter vgs_set dc = search_supply
op
if i(vs_source) > 0
  echo "bias search: the net current into S stays positive with VGS at the supply"
  let search_failed = 1
end
destroy
alter vgs_set dc = 0
op
if i(vs_source) < 0
  echo "bias search: the net current into S stays negative with VGS at 0 V"
  let search_failed = 1
end
destroy
let search_low = 0
let search_high = search_supply
repeat 40
  let search_middle = (search_low + search_high) / 2
  alter vgs_set dc = search_middle
  op
  if i(vs_source) > 0
    let search_low = search_middle
  else
    let search_high = search_middle
  end
  destroy
end
alter vgs_set dc = search_middle

* result
op
let search_vgi = v(vgi)
let search_vgs = v(vgs)
let search_active = v(bola)
let search_blind = v(vdet) - v(bols)
let search_residual = i(vs_source) * 1e12
echo "bias_vgi_v = $&search_vgi"
echo "bias_vgs_v = $&search_vgs"
echo "bias_active_v = $&search_active"
echo "bias_blind_v = $&search_blind"
echo "bias_residual_pa = $&search_residual"
if abs(search_active - 0.05) > 1e-4
  echo "bias search: the active bolometer ended at $&search_active V, not 50 mV"
  let search_failed = 1
end
if abs(search_residual) > 10
  echo "bias search: $&search_residual pA left at S, more than 10 pA"
  let search_failed = 1
end
destroy
if search_failed
  quit 1
end
.endc
