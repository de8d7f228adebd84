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
* Cf and the switch network as pump_core holds them in P1: S1 and S4 closed, S2, S3, S5 and S6 open. The
* gates and the VHI, VPOS and VNEG rails are held by bench sources at their steady-state levels.
iload vout 0 {iload}
xcf top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=25 MF=79 m=79
xsw top bottom vout 0 vpos vneg vhi g1p g1n g2 g3 g4 g5 g6 pump_switches
vhi_source vhi_drive 0 4.4
rvhi vhi_drive vhi 1
vpos_source vpos_drive 0 4.2
rvpos vpos_drive vpos 1
vneg_source vneg_drive 0 -2.0
rvneg vneg_drive vneg 1
rg1p g1p 0 1k
rg1n g1n vhi 1k
rg2 g2 vhi 1k
rg3 g3 0 1k
rg4 g4 vout 1k
rg5 g5 vout 1k
rg6 g6 vneg 1k

.control
save v(vsense) v(vout)
ac dec 100 1k 100meg
let loop = -v(vout)/v(vsense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase at=ugf
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"

* LOOP GAIN UNDER THE PUMP
* 245 uA is the pump's mean draw from VIN: 307 uW delivered at 57.0% efficiency from 2.2 V in the pump bench at tt,
* extracted core.
alter iload dc = 245u
ac dec 100 1k 100meg
let loop = -v(vout)/v(vsense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_gain_50k_db find loop_db at=50e3
meas ac ugf_pump when loop_db=0
meas ac phase_pump find loop_phase at=ugf_pump
let phase_margin_pump_deg = 180 + phase_pump
echo "loop_gain_50k_db = $&loop_gain_50k_db"
echo "phase_margin_pump_deg = $&phase_margin_pump_deg"

* CURVES
* ac1 holds the loop at {iload}, the current plot the loop at 245 uA
set wr_singlescale
set wr_vecnames
wrdata ldo_loop.txt ac1.loop_db ac1.loop_phase loop_db loop_phase
.endc
.end
