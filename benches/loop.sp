throic loop bench, CTIA loop opened at X by double injection, integrating and clamped, codes 0 and 31
.include $ROOT/build/netlist/ref.spice
.include $ROOT/build/netlist/inj.spice
.include $ROOT/build/netlist/opamp.spice
.include $ROOT/build/netlist/cbank.spice
.include $ROOT/build/netlist/cclamp.spice
.include $ROOT/build/netlist/switches.spice
.include $ROOT/build/netlist/shf.spice
.include $ROOT/spice/throic_column.sp
.param code=0 hold=0 quiet=1 vgi_start=0.45 vgs_start=0.75
.include $ROOT/benches/parts/pins.sp
rcal_idle cal_source vs_source 10k

* phases through a driver's resistance, set per state below
vphase_rst rst_source 0 0
vphase_rstd rstd_source 0 0
vphase_clamp clamp_source 0 0
vphase_intg intg_source 0 0
vphase_sh sh_source 0 0
rphase_rst rst_source rst 1k
rphase_rstd rstd_source rstd 1k
rphase_clamp clamp_source clamp 1k
rphase_intg intg_source intg 1k
rphase_sh sh_source sh 1k

* column with X split into its clamp side and the op-amp's input
xcol vdd 0 vdet vs vref vrst vgi vgs bola bols cal rst rstd clamp intg sh trim4 trim3 trim2 trim1 trim0 aout s p x inn out pb nb throic_core
cadc aout 0 0.5p

* series voltage into the op-amp's input and shunt current into the clamp side, one at a time
vinject inn x dc 0 ac 1
iinject 0 x dc 0 ac 0

* bench-only DC paths for the integrating state, S returned to VS
* with 1e12 H and about 1 pF they resonate near 0.2 Hz, far below the sweep
lpath_s s vs 1e12
lpath_x out x 1e12

* The bias search's operating points need a start near the reference's point at ss_cold with the op-amp
* alone extracted, where the search otherwise ended with the active bolometer at 48.4 mV.
.nodeset v(pb)={vdd-0.4} v(nb)=0.15
.include $ROOT/benches/parts/bias_search.sp

.control
set wr_singlescale
setplot const
let supply = 0
let level = 0
let failed = 0
let supply = @vsupply[dc]

foreach clamped 0 1
  foreach code 0 31
    if $clamped
      set state = clamp
      alter vphase_rst dc = supply
      alter vphase_rstd dc = 0
      alter vphase_clamp dc = supply
      alter vphase_intg dc = 0
    else
      set state = integrating
      alter vphase_rst dc = 0
      alter vphase_rstd dc = supply
      alter vphase_clamp dc = 0
      alter vphase_intg dc = supply
    end
    alter vphase_sh dc = supply
    let level = 0
    if $code > 0
      let level = supply
    end
    alter vtrim4 dc = level
    alter vtrim3 dc = level
    alter vtrim2 dc = level
    alter vtrim1 dc = level
    alter vtrim0 dc = level

    * operating point
    op
    let out_level = v(out)
    let s_offset = (v(s) - v(vs)) * 1e3
    let residual = i(lpath_s) * 1e12
    echo "out_{$state}_code{$code}_v = $&out_level"
    echo "s_less_vs_{$state}_code{$code}_mv = $&s_offset"
    echo "s_current_{$state}_code{$code}_pa = $&residual"
    if (out_level < 0.15) | (out_level > 0.55) | (abs(s_offset) > 3)
      echo "$state state at code $code is off its operating point, no loop gain"
      let failed = 1
    else
      * series run, then shunt run
      alter vinject acmag = 1
      alter iinject acmag = 0
      ac dec 40 1k 1g
      wrdata loop_{$state}_code{$code}_series.txt v(inn) v(x) i(vinject)
      destroy
      alter vinject acmag = 0
      alter iinject acmag = 1
      ac dec 40 1k 1g
      wrdata loop_{$state}_code{$code}_shunt.txt v(inn) v(x) i(vinject)
      destroy
    end
    destroy
  end
end
if failed
  quit 1
end
.endc
.end
