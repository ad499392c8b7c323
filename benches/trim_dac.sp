* Offset trim DAC currents and latch node load
.param trim_code=16

* Supplies and bias
Vsupply_a vdda_src 0 {vdd}
Ra vdda_src vdda 0.1
Vsupply_d vddd_src 0 {vddd}
Rd vddd_src vddd 0.1
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
xbias ibias vbn vdda 0 bias

* Latch nodes held at hyst's common mode through meters
Vlatp latp 0 {vdd-0.32} AC 1
Vlatn latn 0 {vdd-0.32}

* Code pins through the driver's resistance
Vtrim0 trim0_src 0 {vddd*(trim_code-2*floor(trim_code/2))}
Vtrim1 trim1_src 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2 trim2_src 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim3 trim3_src 0 {vddd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim4 trim4_src 0 {vddd*(floor(trim_code/16)-2*floor(trim_code/32))}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
xtrim trim0 trim1 trim2 trim3 trim4 latp latn vbn vddd 0 offset_trim

.control
save vlatp#branch vlatn#branch

* Read both ends of the range first, for the average step
foreach code 0 31
  alterparam trim_code = $code
  reset
  tran 10p 2n
  let current_p = 1e3
  let current_n = 1e3
  meas tran current_p avg vlatp#branch from=1.5n to=2n
  meas tran current_n avg vlatn#branch from=1.5n to=2n
  if (current_p eq 1e3) | (current_n eq 1e3)
    echo "trim_dac: a measure failed at code $code"
    quit 1
  end
  let difference = current_n - current_p
  set end_$code = $&difference
end
let step = ($end_31 - $end_0) / 31
set step = $&step

* Settle every code, and check its step and the common-mode current it sinks
set code = 0
set common_low = 1
set common_high = 0
set worst_step = 0
set previous = 0
repeat 32
  alterparam trim_code = $code
  reset
  tran 10p 2n
  let current_p = 1e3
  let current_n = 1e3
  meas tran current_p avg vlatp#branch from=1.5n to=2n
  meas tran current_n avg vlatn#branch from=1.5n to=2n
  if (current_p eq 1e3) | (current_n eq 1e3)
    echo "trim_dac: a measure failed at code $code"
    quit 1
  end
  let difference = current_n - current_p
  let common = -(current_p + current_n)
  if common lt $common_low
    set common_low = $&common
  end
  if common gt $common_high
    set common_high = $&common
  end
  if $code eq 16
    set mid = $&difference
  end
  if $code gt 0
    let error = abs((difference - $previous) / $step - 1)
    if error gt $worst_step
      set worst_step = $&error
    end
  end
  set previous = $&difference
  let next = $code + 1
  set code = $&next
end

* Print the step, the mid code's current, the common mode and the worst step against the average
let step_ua = 1e6 * $step
let mid_ua = 1e6 * $mid
let common_ua = 1e6 * ($common_low + $common_high) / 2
let common_spread_na = 1e9 * ($common_high - $common_low)
let dnl_lsb = $worst_step
echo "step_ua = $&step_ua"
echo "mid_ua = $&mid_ua"
echo "common_ua = $&common_ua"
echo "common_spread_na = $&common_spread_na"
echo "dnl_lsb = $&dnl_lsb"

* Capacitance on latp at the mid code, from its admittance at 1 GHz
alterparam trim_code = 16
reset
ac lin 1 1g 1g
let load_ff = 1e15 * abs(imag(vlatp#branch)) / (2 * pi * 1e9)
echo "load_ff = $&load_ff"
.endc
.end
