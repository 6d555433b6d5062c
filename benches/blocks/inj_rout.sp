inj output resistance, calibration path and leakage at S
.include $ROOT/build/netlist/ref.spice
.include $ROOT/build/netlist/inj.spice

* supplies and the column's reference
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 2
VDET vdet_source 0 {vdet}
RDET vdet_source vdet 2
VDETINJ vdet vdet_inj 0
XREF vdd 0 pb nb ref

* S held at VS, the camera's bias pins, CAL open apart from the test sink
VS s 0 0.6
VGI vgi 0 0.25
VGS vgs 0 0.8
ICAL cal 0 0
RCAL cal 0 1T
XINJ s bola bols vgi vgs cal nb 0 vdet_inj inj

* bolometer stand-ins, 100 kOhm at 27 C and -2 %/K, disconnected through ROA and ROB
VA bola active 0
VB blind bols 0
ROA active active_bolometer 1m
ROB blind_bolometer blind 1m
RA active_bolometer 0 r={100k*exp(-0.02*(temper-27))}
RB vdet blind_bolometer r={100k*exp(-0.02*(temper-27))}

* holds for the islands of the disconnected pair, open until then
VHA hold_active 0 0.3
RHA hold_active bola 1e15
VHB hold_blind 0 0.9
RHB hold_blind bols 1e15

.control
foreach line 0 1 2
  if $line = 1
    option temp=125
    alter VDD dc=1.08
    alter VDET dc=1.08
    set mohm = "_125c_1v08_mohm"
    set volt = "_125c_1v08_v"
    set nano = "_125c_1v08_na"
    set milli = "_125c_1v08_mv"
    set where = "at 125 C and 1.08 V"
  end
  if $line = 2
    option temp=-40
    set mohm = "_minus40c_1v08_mohm"
    set volt = "_minus40c_1v08_v"
    set nano = "_minus40c_1v08_na"
    set milli = "_minus40c_1v08_mv"
    set where = "at -40 C and 1.08 V"
  end
  if $line = 0
    set mohm = "_mohm"
    set volt = "_v"
    set nano = "_na"
    set milli = "_mv"
    set where = "at the corner"
  end

  * VGI for 50 mV on the active bolometer
  set low = 0
  set high = 1
  repeat 30
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter VGI dc=$middle
    op
    if v(bola) > 0.05
      set high = $middle
    else
      set low = $middle
    end
  end
  set vgi = $middle

  * VGS for 50 mV on the blind bolometer
  set low = 0
  set high = 1.32
  repeat 30
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alter VGS dc=$middle
    op
    if v(vdet) - v(bols) > 0.05
      set low = $middle
    else
      set high = $middle
    end
  end
  set vgs = $middle

  * operating point
  alter VGI dc=$vgi
  alter VGS dc=$vgs
  op
  let active = 1e3*v(bola)
  let blind = 1e3*(v(vdet) - v(bols))
  if abs(active - 50) > 0.1 or abs(blind - 50) > 0.1
    echo inj_rout: the bias search missed 50 mV on a bolometer $where
    quit 1
  end
  let mi_drain = v(xinj.mi_drain)
  let mic_gate = v(xinj.mic_gate)
  let ms_drain = v(xinj.ms_drain)
  let msc_gate = v(xinj.msc_gate)
  let booster_mi = 1e9*@n.xinj.xmib.nsg13_lv_nmos[ids]
  let booster_ms = 1e9*@n.xinj.xmsb.nsg13_lv_pmos[ids]
  let booster_total = 1e6*i(VDETINJ)
  let ms_across = 1e3*(v(bols) - ms_drain)
  let msc_across = 1e3*(ms_drain - v(s))
  echo vgi$volt = $vgi
  echo vgs$volt = $vgs
  echo v_active$milli = $&active
  echo v_blind$milli = $&blind
  echo mi_drain$volt = $&mi_drain
  echo mic_gate$volt = $&mic_gate
  echo ms_drain$volt = $&ms_drain
  echo msc_gate$volt = $&msc_gate
  echo ms_across$milli = $&ms_across
  echo msc_across$milli = $&msc_across
  echo booster_mi$nano = $&booster_mi
  echo booster_ms$nano = $&booster_ms
  if $line = 0
    echo booster_total_ua = $&booster_total
  end
  if mi_drain < v(bola) + 0.1 or mi_drain > v(s) - 0.05 or ms_across < 100 or msc_across < 20
    echo inj_rout: an inner node left its range $where
    quit 1
  end
  if booster_mi < 20 or booster_ms < 20
    echo inj_rout: a booster is starved $where
    quit 1
  end

  * output resistance from a 10 mV step of S
  dc VS 0.595 0.605 5m
  let mi_step = i(VA)[2] - i(VA)[0]
  let ms_step = i(VB)[0] - i(VB)[2]
  let s_step = i(VS)[0] - i(VS)[2]
  if mi_step <= 0 or ms_step <= 0 or s_step <= 0
    echo inj_rout: a path current fell as S rose $where
    quit 1
  end
  let rout_mi = 1e-6*0.01/mi_step
  let rout_ms = 1e-6*0.01/ms_step
  let rout_s = 1e-6*0.01/s_step
  echo rout_mi$mohm = $&rout_mi
  echo rout_ms$mohm = $&rout_ms
  echo rout_s$mohm = $&rout_s

  if $line = 0
    * share of a 1 nA sink at CAL that reaches S
    dc ICAL 0 1n 0.5n
    let cal_ratio = (i(VS)[0] - i(VS)[2])/1n
    echo cal_ratio = $&cal_ratio

    * pair disconnected, gates held
    * Each island is held by a bench source swept across its range and placed where that
    * source first carries no current, which is where it floats. A plain operating point
    * of the floating islands moved by several pA with the solver's tolerances.
    alter ROA r=1e15
    alter ROB r=1e15
    alter RHA r=1m
    alter RHB r=1m
    dc VHA 0 0.6 2m
    let hold = i(VHA)
    let volts = v(hold_active)
    let k = 0
    while k < length(hold) - 1 and hold[k] > 0
      let k = k + 1
    end
    let bola_open = volts[k]
    if k > 0
      let bola_open = volts[k-1] + (volts[k] - volts[k-1])*hold[k-1]/(hold[k-1] - hold[k])
    end
    set bola_open = "$&bola_open"
    dc VHB 0.6 1.3 2m
    let hold = i(VHB)
    let volts = v(hold_blind)
    let k = 0
    while k < length(hold) - 1 and hold[k] > 0
      let k = k + 1
    end
    let bols_open = volts[k]
    if k > 0
      let bols_open = volts[k-1] + (volts[k] - volts[k-1])*hold[k-1]/(hold[k-1] - hold[k])
    end
    set bols_open = "$&bols_open"
    alter VHA dc=$bola_open
    alter VHB dc=$bols_open
    op
    let leak = 1e12*i(VS)
    let mi_drain_open = v(xinj.mi_drain)
    let ms_drain_open = v(xinj.ms_drain)
    echo bola_open_v = $bola_open
    echo mi_drain_open_v = $&mi_drain_open
    echo bols_open_v = $bols_open
    echo ms_drain_open_v = $&ms_drain_open
    echo leak_into_s_pa = $&leak
    alter ROA r=1m
    alter ROB r=1m
    alter RHA r=1e15
    alter RHB r=1e15
  end
end
.endc
.end
