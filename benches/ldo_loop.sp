LDO loop gain by voltage injection in the feedback path

.param iload=1m

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k

* LOOP UNDER TEST
* The injection sits where the divider takes VOUT. The regulator output is the low-impedance
* side there, so the voltage injection reads the loop exactly. At FB itself the divider's 27 kOhm
* against the input pair's gate capacitance adds a false notch near 6 MHz.
xcore vdd 0 vref fb vdd 0 vout ldo_core
xdiv vsense fb 0 ldo_divider
xcldo vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=222
vinj vsense vout dc 0 ac 1

* PUMP LOAD, CHARGE PHASE
iload vout 0 {iload}
cf vout nf 120p
rf nf 0 150

.control
save v(vsense) v(vout)
ac dec 100 1k 100meg
let loop = -v(vout)/v(vsense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf
meas ac loop_gain_50k_db find loop_db at=50e3
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_50k_db = $&loop_gain_50k_db"
.endc
.end
