* Offset trim search and PRBS7 reception at 5 Gb/s
.include receiver_bench.spice
.include ../build/stimulus/prbs7_5g.spice

.param start_state=-1

* Start hyst latched against the pulse
.ic v(xrx.hyst_p)={vdd-0.35+0.1*start_state} v(xrx.hyst_n)={vdd-0.35-0.1*start_state}

.control
save xrx.inp xrx.inn xrx.hyst_p xrx.hyst_n

* Search settings
* The pattern's first edge rises at 1 ns and its second falls at 2.4 ns. A set trial therefore ends before
* the falling edge, and a reset trial starts latched high and lets the rising pulse pass before its own.
* step_guess is one code's move of the thresholds' midpoint at the pins at ss_hot, a sixteenth of a coarse step.
* Each sample's own step replaces it once two bracketed passes give one.
* Trials take a 20 ps maximum step, which moved no threshold by more than 0.3 mV at tt against 10 ps.
set step_guess = 0.2e-3
set jump = 154
set weakest_wide = 3e-4
set strongest_wide = 2.2e-3
set trials_wide = 7
set trials_narrow = 5
set max_step = 20p
set bracket_narrow = 3e-3
set code = 256
set wide = 1
set done = 0
set trials = 0
set found = 0
set best_offset = 1
set best_code = 256
set previous_valid = 0
set mid_valid = 0

* Measure both pulse thresholds at one code a pass
repeat 6
  if $done eq 0
    alterparam trim_code = $code
    set one_state = 0
    set edge = 0
    foreach direction 1 0
      if $one_state eq 0
        let start = 1 - 2 * $direction
        alterparam start_state = $&start

        * Bracket the conductance of the attenuator, which the pulse peak follows
        if $wide eq 1
          set weakest = $weakest_wide
          set strongest = $strongest_wide
          set conductance = $strongest
          set count = $trials_wide
        else
          * Map peak to conductance through the last pulses either side of the threshold, since the
          * transmitter's output resistance bends the peak against the conductance
          if $direction eq 1
            let slope_map = ($near_g_set - $far_g_set) / ($near_peak_set - $far_peak_set)
            let low = $near_g_set + ($predicted_set - $bracket_narrow - $near_peak_set) * slope_map
            let high = $near_g_set + ($predicted_set + $bracket_narrow - $near_peak_set) * slope_map
          else
            let slope_map = ($near_g_reset - $far_g_reset) / ($near_peak_reset - $far_peak_reset)
            let low = $near_g_reset + ($predicted_reset + $bracket_narrow - $near_peak_reset) * slope_map
            let high = $near_g_reset + ($predicted_reset - $bracket_narrow - $near_peak_reset) * slope_map
          end
          set weakest = $&low
          set strongest = $&high
          let middle = (low + high) / 2
          set conductance = $&middle
          set count = $trials_narrow
        end
        set flipped_peak = 0
        set held_peak = 0
        set flipped_conductance = 0
        set held_conductance = 0
        set any_flip = 0
        set any_hold = 0
        set trial = 0

        * Bisect, a narrow search taking fewer trials than a wide one
        * repeat takes a literal count, because ngspice reads it before the variables are set.
        repeat 7
          if $trial lt $count
            let resistance = 1 / $conductance - 50
            alterparam rseries_bench = $&resistance
            reset
            let state = 1e3
            let peak = 1e3
            if $direction eq 1
              tran 1p 2.2n 0 $max_step
              let vin = v(xrx.inp) - v(xrx.inn)
              let vout = v(xrx.hyst_p) - v(xrx.hyst_n)
              meas tran state find vout at=2.2n
              meas tran peak max vin from=0.98n to=1.4n
              let flipped = state gt 0
            else
              tran 1p 3.4n 0 $max_step
              let vin = v(xrx.inp) - v(xrx.inn)
              let vout = v(xrx.hyst_p) - v(xrx.hyst_n)
              meas tran state find vout at=3.4n
              meas tran peak min vin from=2.38n to=2.8n
              let flipped = state lt 0
            end
            if (state eq 1e3) | (peak eq 1e3)
              echo "trim: a trial's measure failed at code $code"
              quit 1
            end
            let total = $trials + 1
            set trials = $&total

            * Keep the weakest pulse that flipped and the strongest that did not
            if flipped
              set flipped_peak = $&peak
              set flipped_conductance = $conductance
              set any_flip = 1
              set strongest = $conductance
            else
              set held_peak = $&peak
              set held_conductance = $conductance
              set any_hold = 1
              set weakest = $conductance
            end

            * A wide search starts at the strongest pulse, which must flip unless hyst holds one state only
            if ($wide eq 1) & ($trial eq 0) & ($any_flip eq 0)
              set one_state = 1
              set one_state_direction = $direction
              break
            end
            let next = ($weakest + $strongest) / 2
            set conductance = $&next
            let count_done = $trial + 1
            set trial = $&count_done
          end
        end

        * Take the threshold between the last pulses either side of it
        if $one_state eq 0
          if ($any_flip eq 1) & ($any_hold eq 1)
            let threshold = ($flipped_peak + $held_peak) / 2
          else
            set edge = 1
            if $any_flip eq 1
              let threshold = $flipped_peak
            else
              let threshold = $held_peak
            end
          end
          * Keep two pulses near the threshold for the next pass's map
          if ($any_flip eq 1) & ($any_hold eq 1)
            set near_g = $flipped_conductance
            set near_peak = $flipped_peak
            set far_g = $held_conductance
            set far_peak = $held_peak
          else
            if $any_flip eq 1
              set near_g = $flipped_conductance
              set near_peak = $flipped_peak
            else
              set near_g = $held_conductance
              set near_peak = $held_peak
            end
            let far = $near_g * 0.9
            set far_g = $&far
            let far = $near_peak * 0.9
            set far_peak = $&far
          end
          if $direction eq 1
            set set_peak = $&threshold
            set near_g_set = $near_g
            set near_peak_set = $near_peak
            set far_g_set = $far_g
            set far_peak_set = $far_peak
          else
            set reset_peak = $&threshold
            set near_g_reset = $near_g
            set near_peak_reset = $near_peak
            set far_g_reset = $far_g
            set far_peak_reset = $far_peak
          end
        end
      end
    end

    * Jump towards the other state when hyst holds one state only, and search wide again
    if $one_state eq 1
      echo "trim: hyst holds one state only at code $code"
      if $one_state_direction eq 1
        let next_code = $code - $jump
      else
        let next_code = $code + $jump
      end
      let next_code = (next_code lt 0) ? 0 : next_code
      let next_code = (next_code gt 511) ? 511 : next_code
      if next_code eq $code
        set done = 1
      end
      set code = $&next_code
      set wide = 1
      set previous_valid = 0
    else
      let offset = ($set_peak + $reset_peak) / 2
      let offset_mv = 1000 * offset
      echo "trim: code $code, thresholds $set_peak and $reset_peak V, offset $&offset_mv mV"
      if $code eq 256
        if $edge eq 0
          set mid_offset = $&offset
          set mid_valid = 1
        end
      end

      * Search the same code again wide when a narrow bracket missed a threshold
      if ($edge eq 1) & ($wide eq 0)
        set wide = 1
      else

        * Keep the bracketed pass with the smallest offset
        if $edge eq 0
          if abs(offset) lt abs($best_offset)
            set best_offset = $&offset
            set best_code = $code
            set best_set = $set_peak
            set best_reset = $reset_peak
            set found = 1
          end
        end

        * Step the code by the sample's own slope once two bracketed passes give one
        let slope = $step_guess
        if ($previous_valid eq 1) & ($edge eq 0)
          if $code ne $previous_code
            let slope = (offset - $previous_offset) / ($code - $previous_code)
            let slope = (slope lt 0.5 * $step_guess) ? 0.5 * $step_guess : slope
            let slope = (slope gt 2 * $step_guess) ? 2 * $step_guess : slope
          end
        end
        let next_code = $code - floor(offset / slope + 0.5)
        let next_code = (next_code lt 0) ? 0 : next_code
        let next_code = (next_code gt 511) ? 511 : next_code
        if next_code eq $code
          set done = 1
        end

        * Stop rather than return to the code of the pass before, and keep the better of the two
        if $previous_valid eq 1
          if next_code eq $previous_code
            set done = 1
          end
        end
        let moved = next_code - $code
        let predicted_set = $set_peak + slope * moved
        let predicted_reset = $reset_peak + slope * moved
        set predicted_set = $&predicted_set
        set predicted_reset = $&predicted_reset
        if $edge eq 0
          set previous_offset = $&offset
          set previous_code = $code
          set previous_valid = 1
        else
          set previous_valid = 0
        end
        set code = $&next_code
        set wide = $edge
      end
    end
  end
end

* Report the search
echo "trials = $trials"
if $mid_valid eq 1
  let mid_offset_mv = 1000 * $mid_offset
  echo "mid_offset_mv = $&mid_offset_mv"
end
if $found eq 1
  let offset_left_mv = 1000 * $best_offset
  let left_set_mv = 1000 * $best_set
  let left_reset_mv = 1000 * $best_reset
  echo "trim_code = $best_code"
  echo "offset_left_mv = $&offset_left_mv"
  echo "set_threshold_mv = $&left_set_mv"
  echo "reset_threshold_mv = $&left_reset_mv"
else
  echo "trim: no code gave hyst both states, so the code stays at $best_code"
end

* Apply the code and start the calibration from the bench's own attenuator
alterparam trim_code = $best_code
alterparam start_state = -1
alterparam rseries_bench = 950
reset
set target_pp = 0.1
set input_p = xrx.inp
set input_n = xrx.inn
.endc
.include calibrate.spice
.include receive.spice
.end
