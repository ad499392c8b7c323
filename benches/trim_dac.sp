* Offset trim DAC currents and latch node load
.param trim_code=256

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

* Code pins through the driver's resistance, decoded from one swept code voltage so a DC sweep settles every code
Vcode code 0 {trim_code}
Btrim0 trim0_src 0 V = {vddd} * (floor(v(code) / 1 + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
Btrim1 trim1_src 0 V = {vddd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
Btrim2 trim2_src 0 V = {vddd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
Btrim3 trim3_src 0 V = {vddd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
Btrim4 trim4_src 0 V = {vddd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
Btrim5 trim5_src 0 V = {vddd} * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
Btrim6 trim6_src 0 V = {vddd} * (floor(v(code) / 64 + 1e-3) - 2 * floor(v(code) / 128 + 1e-3))
Btrim7 trim7_src 0 V = {vddd} * (floor(v(code) / 128 + 1e-3) - 2 * floor(v(code) / 256 + 1e-3))
Btrim8 trim8_src 0 V = {vddd} * (floor(v(code) / 256 + 1e-3) - 2 * floor(v(code) / 512 + 1e-3))
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rtrim5 trim5_src trim5 1k
Rtrim6 trim6_src trim6 1k
Rtrim7 trim7_src trim7 1k
Rtrim8 trim8_src trim8 1k
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 latp latn vbn vddd 0 offset_trim

.control
save vlatp#branch vlatn#branch

* Settle every code and read both latch currents
dc Vcode 0 511 1
let difference = vlatn#branch - vlatp#branch
let common = -(vlatp#branch + vlatn#branch)
if length(difference) ne 512
  echo "trim_dac: the sweep did not settle every code"
  quit 1
end

* Average step over the whole range
let level_step = (difference[511] - difference[0]) / 511

* Worst step against the average
let step = difference[1,511] - difference[0,510]
let dnl = abs(step / level_step - 1)

* Print the steps, the mid code's current, the common mode and the worst step
let step_ua = 1e6 * level_step
let coarse_step_ua = 1e6 * (difference[496] - difference[0]) / 31
let mid_ua = 1e6 * difference[256]
let common_ua = 1e6 * mean(common)
let common_spread_na = 1e9 * (vecmax(common) - vecmin(common))
let dnl_lsb = vecmax(dnl)
echo "step_ua = $&step_ua"
echo "coarse_step_ua = $&coarse_step_ua"
echo "mid_ua = $&mid_ua"
echo "common_ua = $&common_ua"
echo "common_spread_na = $&common_spread_na"
echo "dnl_lsb = $&dnl_lsb"

* Capacitance on latp at the mid code, from its admittance at 1 GHz
ac lin 1 1g 1g
let load_ff = 1e15 * abs(imag(vlatp#branch)) / (2 * pi * 1e9)
echo "load_ff = $&load_ff"
.endc
.end
