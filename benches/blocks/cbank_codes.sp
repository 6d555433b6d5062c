cbank capacitance per trim code, and VRST noise into S
.include $ROOT/build/netlist/cbank.spice
.param vref=0.4 vrst=0.18 vp=0.3
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.options method=gear reltol=1e-4

VDD vdd 0 {vdd}
VS s 0 dc {vref} ac 1
VP p 0 {vp}
VR vrst 0 dc {vrst} ac 0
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
  let parked = 1e15*mean(abs(imag(i(vs)))/(2*pi*100e3) - farads)
  echo c_fF_$code = $&femto
  if $code = 0
    echo c_parked_code0_fF = $&parked
    set base = "$&femto"
    set step_min = 1e3
    set step_max = -1e3
  else
    let step = femto - $previous
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&femto"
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

* steps between neighbouring codes, as a share of code 16
let step_low = 100*$step_min/$middle
let step_high = 100*$step_max/$middle
echo step_min_pct = $&step_low
echo step_max_pct = $&step_high
if $step_min <= 0
  echo "a code step is not positive, the bank is not monotonic"
  quit 1
end

* VRST to the charge on S while S is held, at codes 0 and 16
* The noise is for 100 nV/rtHz of white VRST noise (100 uV rms in 1 MHz), seen through the
* 50 us window as the difference of the charge at its two ends, weight 4 sin^2(pi f T).
foreach code 0 16
  alterparam bit4 = 0
  if $code = 16
    alterparam bit4 = 1
  end
  alterparam bit3 = 0
  alterparam bit2 = 0
  alterparam bit1 = 0
  alterparam bit0 = 0
  reset
  alter vs acmag = 0
  alter vr acmag = 1
  ac lin 2000 500 1meg
  let hertz = real(frequency)
  let coulomb_per_volt = abs(i(vs))/(2*pi*hertz)
  let window = 4*sin(pi*hertz*50e-6)^2
  let variance = mean((100e-9*coulomb_per_volt)^2*window)*(1meg - 500)
  let electrons = sqrt(variance)/1.602e-19
  let low_fF = 1e15*coulomb_per_volt[0]
  if $code = 0
    echo vrst_to_s_code0_fF = $&low_fF
    echo vrst_noise_code0_e = $&electrons
  else
    echo vrst_to_s_code16_fF = $&low_fF
    echo vrst_noise_code16_e = $&electrons
  end
end
.endc
.end
