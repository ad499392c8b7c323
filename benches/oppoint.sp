* Operating point of every tail
.include receiver_bench.spice

* Copy every vbn tail beside the receiver
* Each copy's drain is held at its tail's net, so only net names are needed and drawn blocks with renamed devices still read.
.include ../build/oppoint/probes.spice

* Hold the transmitter still
Vdata_p data_p 0 0
Vdata_n data_n 0 {vddd}

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* Settle from the operating point and keep the last nanoseconds
* A transient is used because a failed .op silently turns into one.
tran 20p 20n 16n 50p
wrdata oppoint.dat all
.endc
.end
