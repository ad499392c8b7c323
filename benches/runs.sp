* Run-length reception at 5 Gb/s
.include receiver_bench.spice
.include ../build/stimulus/runs_5g.spice

.control
set target_pp = 0.1
.endc
.include calibrate.spice
.include receive.spice
.end
