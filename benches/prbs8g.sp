* PRBS7 reception at 8 Gb/s
.include receiver_bench.spice
.include ../build/stimulus/prbs7_8g.spice

.control
set target_pp = 0.1
.endc
.include calibrate.spice
.include receive.spice
.end
