cbank capacitance per trim code
.include $ROOT/build/netlist/cbank.spice
.param vref=0.4 vrst=0.18 vp=0.3
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VS s 0 dc {vref} ac 1
VP p 0 {vp}
VR vrst 0 {vrst}
VT4 trim4 0 {bit4*vdd}
VT3 trim3 0 {bit3*vdd}
VT2 trim2 0 {bit2*vdd}
VT1 trim1 0 {bit1*vdd}
VT0 trim0 0 {bit0*vdd}
XBANK s p vrst trim4 trim3 trim2 trim1 trim0 vdd 0 cbank

* C is the charge that reaches P per volt at S, from the current in VP at 100 kHz
.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = $code
  let bit = floor(value/16)
  set level = "$&bit"
  alterparam bit4 = $level
  let bit = floor(value/8) - 2*floor(value/16)
  set level = "$&bit"
  alterparam bit3 = $level
  let bit = floor(value/4) - 2*floor(value/8)
  set level = "$&bit"
  alterparam bit2 = $level
  let bit = floor(value/2) - 2*floor(value/4)
  set level = "$&bit"
  alterparam bit1 = $level
  let bit = value - 2*floor(value/2)
  set level = "$&bit"
  alterparam bit0 = $level
  reset
  ac lin 1 100k 100k
  let farads = abs(imag(i(vp)))/(2*pi*100e3)
  let femto = 1e15*mean(farads)
  let stray = 1e15*mean(abs(imag(i(vs)))/(2*pi*100e3) - farads)
  echo c_fF_$code = $&femto
  if $code = 0
    echo c_vrst_code0_fF = $&stray
  end
  if $code = 0
    set base = "$&femto"
  end
  if $code = 16
    set middle = "$&femto"
  end
  if $code = 31
    set top = "$&femto"
  end
end
let low = 100*($base/$middle - 1)
let high = 100*($top/$middle - 1)
echo c_code16_fF = $middle
echo range_low_pct = $&low
echo range_high_pct = $&high
.endc
.end
