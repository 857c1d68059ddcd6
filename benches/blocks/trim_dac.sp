trim_dac: DC weights and monotonicity of every code

* feed itrim from the bias, as in the filter
Vss vss 0 0
Vdd vdd vss {vdd}
Iref vss iref 10u
Rref iref vss 10meg
Xbias iref itrim vbn vbnc vbp vbpc vbt vbcm vdd vss bias

* drive the signed code from one swept source, through the register's output impedance
* Each bit rounds the magnitude first, so a code of 2.9999 still reads as 3.
Vcode code vss 0
Bsign sign_src vss v = v(code) < -0.5 ? {vdd} : 0
Bbit3 bit3_src vss v = floor((abs(v(code)) + 0.5) / 8) - 2 * floor((abs(v(code)) + 0.5) / 16) > 0.5 ? {vdd} : 0
Bbit2 bit2_src vss v = floor((abs(v(code)) + 0.5) / 4) - 2 * floor((abs(v(code)) + 0.5) / 8) > 0.5 ? {vdd} : 0
Bbit1 bit1_src vss v = floor((abs(v(code)) + 0.5) / 2) - 2 * floor((abs(v(code)) + 0.5) / 4) > 0.5 ? {vdd} : 0
Bbit0 bit0_src vss v = floor(abs(v(code)) + 0.5) - 2 * floor((abs(v(code)) + 0.5) / 2) > 0.5 ? {vdd} : 0
Rsign sign_src trim4 1k
Rbit3 bit3_src trim3 1k
Rbit2 bit2_src trim2 1k
Rbit1 bit1_src trim1 1k
Rbit0 bit0_src trim0 1k

* hold the folding nodes at the OTA's operating point
.param fold = 0.27
Vtrimp trimp vss {fold}
Vtrimn trimn vss {fold}

* meter the DAC's own supply
Vdac vdd vdd_dac 0
Xdut trim4 trim3 trim2 trim1 trim0 itrim trimp trimn vdd_dac vss trim_dac

.control
set num_threads=1
save i(vtrimp) i(vtrimn) i(vdac) v(vdd)

* sweep every code, -15 to +15
dc vcode -15 15 1

* take the steps of the differential current in units of the mean step
* Index 0 is code -15; a positive code puts its current into trimp.
let idiff = i(vtrimp) - i(vtrimn)
let lsb = (idiff[30] - idiff[0]) / 30
let steps = idiff[1,30] - idiff[0,29]
let min_step_lsb = vecmin(steps) / lsb
let max_step_lsb = vecmax(steps) / lsb

* weigh each bit over both signs
let bit0 = (idiff[16] - idiff[14]) / (2 * lsb)
let bit1 = (idiff[17] - idiff[13]) / (2 * lsb)
let bit2 = (idiff[19] - idiff[11]) / (2 * lsb)
let bit3 = (idiff[23] - idiff[7]) / (2 * lsb)

* take the search's first step, from code 0 to magnitude 8 of each sign
let step_positive_na = (idiff[23] - idiff[15]) / 8 * 1e9
let step_negative_na = (idiff[15] - idiff[7]) / 8 * 1e9

* scale to nA and uW
let lsb_na = lsb * 1e9
let full_scale_na = idiff[30] * 1e9
let power_uw = vecmax(i(vdac) * v(vdd)) * 1e6

* print the figures
echo "bit0 = $&bit0"
echo "bit1 = $&bit1"
echo "bit2 = $&bit2"
echo "bit3 = $&bit3"
echo "lsb_na = $&lsb_na"
echo "step_positive_na = $&step_positive_na"
echo "step_negative_na = $&step_negative_na"
echo "full_scale_na = $&full_scale_na"
echo "min_step_lsb = $&min_step_lsb"
echo "max_step_lsb = $&max_step_lsb"
echo "power_uw = $&power_uw"
.endc
.end
