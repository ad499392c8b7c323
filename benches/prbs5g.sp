* PRBS7 reception at 5 Gb/s
.include receiver_bench.spice
.include ../build/stimulus/prbs7_5g.spice
.include preamp_gain.spice

.control
set target_pp = 0.1
set input_p = xrx.inp
set input_n = xrx.inn
.endc
.include calibrate.spice
.include receive.spice
.end
