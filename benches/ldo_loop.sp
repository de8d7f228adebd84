LDO loop gain by voltage injection at the feedback node

.param iload=1m

* SUPPLY AND REFERENCE
vsup sup 0 {vdd}
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k

* LOOP UNDER TEST
xcore vdd 0 vref fbx vdd 0 vout ldo_core
xdiv vout fbd 0 ldo_divider
xcldo vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=222
vinj fbx fbd dc 0 ac 1

* PUMP LOAD, CHARGE PHASE
iload vout 0 {iload}
cf vout nf 120p
rf nf 0 150

.control
save v(fbx) v(fbd) v(vout)
ac dec 100 1k 200meg
let loop = -v(fbd)/v(fbx)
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
