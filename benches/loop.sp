throic loop bench, CTIA loop broken at X while integrating and while clamped, codes 0 and 31
.param code=0 hold=0 quiet=1 vgi_start=0.45 vgs_start=0.75
.include $ROOT/benches/parts/pins.sp
.include $ROOT/benches/parts/pair.sp
vrow row 0 1

* the column's cells, with X split into its feedback side and the op-amp input
xref vdd 0 pb nb ref
xinj s bola bols vgi vgs cal vdd 0 inj
xbank s p vrst trim4 trim3 trim2 trim1 trim0 vdd 0 cbank
xclamp s x_return cclamp
xopamp vref x_drive out pb nb vdd 0 opamp
xswitches s x_return p out vref vrst rst rstd clamp intg vdd 0 switches
xshf out aout sh pb vdd 0 shf
cadc aout 0 0.5p

* loop break, closed at DC and driven at AC
lbreak x_return x_drive 1e9
cbreak x_test x_drive 1
vtest x_test 0 dc 0 ac 1

* bench-only DC paths for the integrating state
ldc_s s vref 1e9
ldc_x out x_return 1e9

* phases through a driver's resistance, set per state below
vphase_rst rst_source 0 0
vphase_rstd rstd_source 0 {vdd}
vphase_clamp clamp_source 0 0
vphase_intg intg_source 0 {vdd}
vphase_sh sh_source 0 {vdd}
rphase_rst rst_source rst 1k
rphase_rstd rstd_source rstd 1k
rphase_clamp clamp_source clamp 1k
rphase_intg intg_source intg 1k
rphase_sh sh_source sh 1k
ical cal 0 0

.control
let supply = v(vdd)
let worst_int = 360
let worst_clamp = 360
let state = 0
repeat 4
  if state < 2
    alter vphase_clamp dc = 0
    alter vphase_intg dc = $&supply
    alter vphase_rstd dc = $&supply
  else
    alter vphase_clamp dc = $&supply
    alter vphase_intg dc = 0
    alter vphase_rstd dc = 0
  end
  if state = 0 | state = 2
    alter vtrim4 dc = 0
    alter vtrim3 dc = 0
    alter vtrim2 dc = 0
    alter vtrim1 dc = 0
    alter vtrim0 dc = 0
  else
    alter vtrim4 dc = $&supply
    alter vtrim3 dc = $&supply
    alter vtrim2 dc = $&supply
    alter vtrim1 dc = $&supply
    alter vtrim0 dc = $&supply
  end
  op
  let out_op = v(out)
  let s_op = v(s)
  echo "out_op_state$&state_v = $&out_op"
  echo "s_op_state$&state_v = $&s_op"
  if (out_op < 0.15) | (out_op > 0.55) | (s_op < 0.15) | (s_op > 0.55)
    echo "operating point outside 0.15 to 0.55 V in state $&state, no phase margin"
    quit 1
  end
  ac dec 20 10 100meg
  let gain = -v(x_return) / v(x_drive)
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  meas ac crossing when gain_db=0
  meas ac phase_at find gain_deg at=crossing
  let margin = 180 + phase_at
  echo "ugf_state$&state_hz = $&crossing"
  echo "pm_state$&state_deg = $&margin"
  if state < 2
    if margin < worst_int
      let worst_int = margin
    end
  else
    if margin < worst_clamp
      let worst_clamp = margin
    end
  end
  destroy
  let state = state + 1
end
echo "pm_deg = $&worst_int"
echo "pm_clamp_deg = $&worst_clamp"
.endc
.end
