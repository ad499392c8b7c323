* Receiver offset from the static hysteresis thresholds
.include receiver_bench.spice

.param rising=1 start_state=-1

* One edge of the transmitter for the pulse thresholds, rising for set and falling for reset
Vdata_p data_p 0 PWL(0 {vddd*(1-rising)} 0.59n {vddd*(1-rising)} 0.61n {vddd*rising})
Vdata_n data_n 0 PWL(0 {vddd*rising} 0.59n {vddd*rising} 0.61n {vddd*(1-rising)})

* Slow probe at the paths' input
* The 1 Mohm resistors load path_coupling's 16 kohm bias resistors by under 2%, and the sweep's
* span of 6 V reaches about 95 mV at the paths' input, beyond the window of every sample.
Vprobe probe_p probe_n DC 0
Rprobe_p probe_p xrx.path_p 1meg
Rprobe_n probe_n xrx.path_n 1meg

* Pre-amp probe at the receiver input, 70 times the termination
Vgain gain_p gain_n DC 0 AC 1
Rgain_p gain_p xrx.inp 100k
Rgain_n gain_n xrx.inn 100k

* Start hyst latched against the pulse
.ic v(xrx.hyst_p)={vdd-0.35+0.1*start_state} v(xrx.hyst_n)={vdd-0.35-0.1*start_state}

.control
set wr_singlescale
set wr_vecnames
save xrx.inp xrx.inn xrx.pre3_p xrx.pre3_n xrx.path_p xrx.path_n xrx.hyst_p xrx.hyst_n

* Measure the pre-amp's DC gain at its own operating point
dc Vgain -0.2 0.2 0.2
let vin = v(xrx.inp) - v(xrx.inn)
let vpre = v(xrx.pre3_p) - v(xrx.pre3_n)
let gain = (vpre[2] - vpre[0]) / (vin[2] - vin[0])
echo "preamp_gain = $&gain"
echo "preamp_gain = $&gain" > offset_values.txt

* Measure path_coupling's divider at 1 GHz with hyst held in each state
* The latch's input capacitance differs between its states, so each threshold takes the divider
* of the state it starts from.
foreach level -6 6
  alter Vprobe dc = $level
  ac lin 1 1g 1g
  let divider = abs((v(xrx.path_p) - v(xrx.path_n)) / (v(xrx.pre3_p) - v(xrx.pre3_n)))
  if $level < 0
    echo "divider_low = $&divider"
    echo "divider_low = $&divider" >> offset_values.txt
  else
    echo "divider_high = $&divider"
    echo "divider_high = $&divider" >> offset_values.txt
  end
end
alter Vprobe dc = 0

* Sweep the paths' input up from the low state and back down from the high state
dc Vprobe -6 6 0.05
let vin = v(xrx.path_p) - v(xrx.path_n)
let vout = v(xrx.hyst_p) - v(xrx.hyst_n)
wrdata sweep_up.dat vin vout
dc Vprobe 6 -6 -0.05
let vin = v(xrx.path_p) - v(xrx.path_n)
let vout = v(xrx.hyst_p) - v(xrx.hyst_n)
wrdata sweep_down.dat vin vout

* Search each pulse threshold by bisection on the attenuator's conductance, which the pulse peak follows
* A sample whose strongest pulse does not flip hyst is reported and keeps its static figures. Six
* trials leave a bracket of 1/32 of the range, and the threshold is read at its middle by scaling
* the last flipping peak, since the peak is proportional to the conductance.
foreach direction 1 0
  alterparam rising = $direction
  let start = 1 - 2 * $direction
  alterparam start_state = $&start
  set weakest = 4e-5
  set strongest = 2.2e-3
  set conductance = $strongest
  set flipped_peak = 0
  set trials = 0
  set found = 1
  repeat 6
    if $found = 0
      break
    end
    let resistance = 1 / $conductance - 50
    alterparam rseries_bench = $&resistance
    reset
    tran 2p 2.6n 0 20p
    let vin = v(xrx.inp) - v(xrx.inn)
    let vout = v(xrx.hyst_p) - v(xrx.hyst_n)
    meas tran state find vout at=2.6n
    if $direction = 1
      meas tran peak max vin from=0.59n to=1n
      let flipped = state gt 0
    else
      meas tran peak min vin from=0.59n to=1n
      let flipped = state lt 0
    end
    if flipped
      set flipped_peak = $&peak
      set strongest = $conductance
    else
      if $trials = 0
        set found = 0
      end
      set weakest = $conductance
    end
    let next = ($weakest + $strongest) / 2
    set conductance = $&next
    let count = $trials + 1
    set trials = $&count
  end
  let middle = 1000 * $flipped_peak * ($weakest + $strongest) / (2 * $strongest)
  if $direction = 1
    if $found = 1
      let set_mv = middle
      echo "set_threshold_mv = $&set_mv"
      echo "set_threshold_mv = $&set_mv" >> offset_values.txt
    else
      echo "set_threshold_mv = none" >> offset_values.txt
    end
  else
    if $found = 1
      let reset_mv = middle
      echo "reset_threshold_mv = $&reset_mv"
      echo "reset_threshold_mv = $&reset_mv" >> offset_values.txt
    else
      echo "reset_threshold_mv = none" >> offset_values.txt
    end
  end
end
.endc
.end
