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

* The search runs before the deck's own control block, through the deck's phase sources (vphase_rst
* and the like). Each pin is swept from 0 V to the supply in 5 mV steps and then across the step that
* crosses its target in 25 uV steps, and the crossing is interpolated: VGI in the reset state for 50 mV
* on the active bolometer, then VGS in the integrating state for no dark current into S, read in the
* deck's bench-only path from S to VS (lpath_s). The VS pin would also carry the RST source and RSTD's
* well, about 0.2 nA at ff_hot.
* Each sweep point starts from the one before, while separate operating points start afresh,
* and one of the 80 that a bisection took failed to converge at tt and 0 C.
.control
setplot const
let search_supply = @vsupply[dc]
let search_failed = 0
let search_index = 0
let search_found = -1
let search_length = 0
let search_start = 0
let search_stop = 0
let search_step = 0
let search_low = 0
let search_high = 0
let search_gate = 0
let search_middle = 0

* reset state
alter vphase_rst dc = search_supply
alter vphase_rstd dc = 0
alter vphase_clamp dc = search_supply
alter vphase_intg dc = 0
alter vphase_sh dc = search_supply

* injection gate for 50 mV on the active bolometer
let search_start = 0
let search_stop = search_supply
let search_step = 5e-3
repeat 2
  dc vgi_set $&search_start $&search_stop $&search_step
  let search_length = length(v(bola))
  let search_index = 0
  let search_found = -1
  while search_index < search_length
    if v(bola)[search_index] >= 0.05
      let search_found = search_index
      break
    end
    let search_index = search_index + 1
  end
  if search_found < 1
    echo "bias search: the active bolometer does not cross 50 mV with VGI from $&search_start to $&search_stop V"
    let search_failed = 1
    destroy
    break
  end
  let search_low = v(bola)[search_found - 1]
  let search_high = v(bola)[search_found]
  let search_start = v(vgi_set)[search_found - 1]
  let search_stop = v(vgi_set)[search_found]
  let search_step = 25e-6
  destroy
end
if search_failed = 0
  let search_gate = search_start + (0.05 - search_low) * (search_stop - search_start) / (search_high - search_low)
end
alter vgi_set dc = search_gate

* skimming gate for no dark current into S while integrating, which falls as VGS rises
alter vphase_rst dc = 0
alter vphase_rstd dc = search_supply
alter vphase_clamp dc = 0
alter vphase_intg dc = search_supply
let search_start = 0
let search_stop = search_supply
let search_step = 5e-3
repeat 2
  dc vgs_set $&search_start $&search_stop $&search_step
  let search_length = length(i(lpath_s))
  let search_index = 0
  let search_found = -1
  while search_index < search_length
    if i(lpath_s)[search_index] <= 0
      let search_found = search_index
      break
    end
    let search_index = search_index + 1
  end
  if search_found < 1
    echo "bias search: the net current into S does not change sign with VGS from $&search_start to $&search_stop V"
    let search_failed = 1
    destroy
    break
  end
  let search_low = i(lpath_s)[search_found - 1]
  let search_high = i(lpath_s)[search_found]
  let search_start = v(vgs_set)[search_found - 1]
  let search_stop = v(vgs_set)[search_found]
  let search_step = 25e-6
  destroy
end
if search_failed = 0
  let search_middle = search_start - search_low * (search_stop - search_start) / (search_high - search_low)
end
alter vgs_set dc = search_middle

* result
op
let search_vgi = v(vgi)
let search_vgs = v(vgs)
let search_active = v(bola)
let search_blind = v(vdet) - v(bols)
let search_residual = i(lpath_s) * 1e12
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
