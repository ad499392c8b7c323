* Receiver offset from pulse thresholds
.include receiver_bench.spice

.param rising=1 start_state=-1

* One edge of the transmitter, rising for the set threshold and falling for the reset threshold
Vdata_p data_p 0 PWL(0 {vddd*(1-rising)} 0.99n {vddd*(1-rising)} 1.01n {vddd*rising})
Vdata_n data_n 0 PWL(0 {vddd*rising} 0.99n {vddd*rising} 1.01n {vddd*(1-rising)})

* Start hyst latched against the pulse
.ic v(xrx.hyst_p)={vdd-0.35+0.1*start_state} v(xrx.hyst_n)={vdd-0.35-0.1*start_state}

.control
save xrx.inp xrx.inn xrx.hyst_p xrx.hyst_n

* Search each threshold by bisection on the attenuator's conductance, which the pulse peak follows
* The first trial at the strongest pulse must flip the latch, or the search has no bracket.
foreach direction 1 0
  alterparam rising = $direction
  let start = 1 - 2 * $direction
  alterparam start_state = $&start
  set weakest = 4e-5
  set strongest = 2.2e-3
  set conductance = $strongest
  set flipped_peak = 0
  set trials = 0
  repeat 9
    let resistance = 1 / $conductance - 50
    alterparam rseries_bench = $&resistance
    reset
    tran 1p 3n 0 10p
    let vin = v(xrx.inp) - v(xrx.inn)
    let vout = v(xrx.hyst_p) - v(xrx.hyst_n)
    meas tran state find vout at=3n
    if $direction = 1
      meas tran peak max vin from=0.99n to=1.4n
      let flipped = state gt 0
    else
      meas tran peak min vin from=0.99n to=1.4n
      let flipped = state lt 0
    end
    if flipped
      set flipped_peak = $&peak
      set strongest = $conductance
    else
      if $trials = 0
        echo "offset: the strongest pulse did not flip hyst, which therefore holds one state only"
        quit 1
      end
      set weakest = $conductance
    end
    let next = ($weakest + $strongest) / 2
    set conductance = $&next
    let count = $trials + 1
    set trials = $&count
  end
  if $direction = 1
    set set_peak = $flipped_peak
  else
    set reset_peak = $flipped_peak
  end
end

* Midpoint and half-window of both thresholds at the receiver input
let offset_mv = 500 * ($set_peak + $reset_peak)
let window_mv = 500 * ($set_peak - $reset_peak)
let set_mv = 1000 * $set_peak
let reset_mv = 1000 * $reset_peak
echo "set_threshold_mv = $&set_mv"
echo "reset_threshold_mv = $&reset_mv"
echo "window_mv = $&window_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
