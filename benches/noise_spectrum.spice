* Input-referred noise spectrum, the closing of the noise bench's circuit
.control
* Use the sparse solver, because KLU breaks .noise
option sparse
set wr_singlescale
set wr_vecnames

* Measure the pass-band gain from the pre-amp input to the paths' input
ac dec 20 1meg 50g
let gain_path = mag(v(path_p) - v(path_n)) / mag(v(inp) - v(inn))
let gain_mid = 0
meas ac gain_mid max gain_path
if gain_mid <= 0
  echo "gain measurement failed"
  quit 1
end
echo "spectrum_gain = $&gain_mid"
set gain_mid = $&gain_mid

* Refer the noise density at the paths' input to the pre-amp input by that gain
noise v(path_p, path_n) vin dec 20 1meg 50g
setplot noise1
let density = onoise_spectrum / $gain_mid
wrdata spectrum.dat density
.endc
.end
