clkgen at 6 MHz driving the pump core, EN dropped inside P2 and inside P3
.include ../spice/ldo.spice
.include ../spice/clkgen.spice
.include ../spice/pump_core.spice

.param frequency=6e6 period={1/frequency}
.param vneg_start=-2.0

* SUPPLIES
* VIN comes from the LDO, held enabled, so the supply corner and the LDO's mismatch reach the clock generator.
* clkgen draws through its own ammeter, so iclk_ua counts clkgen and the gate charge of its load alone.
vsup sup 0 dc {vdd}
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k
ven_ldo en_ldo_source 0 {vdig}
ren_ldo en_ldo_source en_ldo 1k
xldo vdd 0 vref en_ldo vin_core ldo
Vsupply vin_core vin 0

* CLOCK AND ENABLE
* EN falls inside a P2 at 1.29 us and inside a P3 at 1.62 us, and comes back once with CLK high and once with CLK low.
Vclk clk_source 0 pulse(0 {vdig} 0 1n 1n {period/2-1n} {period})
Rclk clk_source clk 1k
Ven en_source 0 pwl(0 0 200n 0 201n {vdig} 1290n {vdig} 1291n 0 1400n 0 1401n {vdig}
+ 1620n {vdig} 1621n 0 1950n 0 1951n {vdig})
Ren en_source en 1k

Xclk vin 0 clk en 0 p1 p1t p2 p3 p3t clkgen

* LOAD
Xcore vin_core 0 vpos vneg p1 p2 p3 p1t p3t top pump_core
XCpos vpos 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=20 MF=200 m=200
XCneg vneg 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=20 MF=200 m=200
* VNEG starts at its final value or at 0 V, where lvlshift_neg is a plain 0/VIN inverter and fastest.
.ic v(vpos)=4.2 v(vneg)={vneg_start}

.save v(vin) v(p1) v(p2) v(p3) v(clk) i(Vsupply) v(vin_core) v(vneg) v(xcore.vhi)
+ v(xcore.g1p) v(xcore.g1n) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6)
* The step is capped at 0.5 ns: against 0.05 ns it moves no gap by more than 5 ps and runs 2.6 times as fast.
* reltol is 1e-3: against 1e-4 at tt with VNEG from 0 V the gaps read 20 ps (clkgen) and 47 ps (switch gates)
* shorter, towards their limit, and the run takes 25.5 s against 42.3 s.
.options reltol=1e-3
.tran 0.05n 2.8u 0 0.5n

* LAST CYCLES, EN HIGH
.meas tran p1_first when v(p1)=1.1 rise=1 td=2.1u
.meas tran p1_second when v(p1)=1.1 rise=2 td=2.1u
.meas tran period_ns param='(p1_second-p1_first)*1e9'
.meas tran isupply avg i(Vsupply) from={2.8u - 4*period} to=2.8u
.meas tran iclk_ua param='isupply*1e6'
.meas tran clk_p1_delay trig v(clk) val={vdig/2} rise=1 td=2.1u targ v(p1) val=1.1 rise=1 td=2.1u
.meas tran delay_p1_ns param='clk_p1_delay*1e9'
.meas tran clk_p1_off trig v(clk) val={vdig/2} fall=1 td=2.1u targ v(p1) val=1.1 fall=1 td=2.1u
.meas tran delay_p1_off_ns param='clk_p1_off*1e9'
.meas tran clk_p2_delay trig v(clk) val={vdig/2} fall=1 td=2.2u targ v(p2) val=1.1 rise=1 td=2.2u
.meas tran delay_p2_ns param='clk_p2_delay*1e9'

.control
* Batch mode would run the analysis again after this block, so it ends with quit.
run
set wr_singlescale
set wr_vecnames
wrdata clockgen.txt v(vin) v(p1) v(p2) v(p3)
wrdata switch_gates.txt v(vin_core) v(xcore.vhi) v(vneg) v(xcore.g1p) v(xcore.g1n) v(xcore.g2) v(xcore.g3) v(xcore.g4) v(xcore.g5) v(xcore.g6)
quit
.endc

.end
