agapump pump under load with supply ripple

.include ../spice/ldo.spice
.include ../spice/clkgen.spice
.include ../spice/pump_core.spice
.include ../spice/pump.spice

.param iload=50u fclk=6meg
* 100 uA runs stop after 10 us of settling and 10 us of mean to keep the corner batch in one wave.
.param tstop={iload > 75u ? 20u : 50u}

* SUPPLY, 50 mV PEAK-TO-PEAK AT 50 KHZ
vsup sup 0 dc {vdd} sin({vdd} 25m 50k)
rsup sup vdd 1

* REFERENCE, ENABLE, CLOCK
vref ref 0 1.2
rref ref vref 10k
ven en_src 0 {vdig}
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdig} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk clk_src clk 1k

* LDO AND PUMP, VIN THROUGH AN AMMETER
xldo vdd 0 vref en vldo ldo
vmeter_in vldo vin 0
xpump vin 0 clk en 0 0 vpos vneg pump

* GUARD LOAD
* A released guard holds RUN high and PARK low, so EN drives RUN and PARK is grounded. Its sense dividers stay on the
* rails and on the metered VIN, and their current counts against the efficiency. The guard's decisions are judged
* in the restart, startup and idle benches.
xsense 0 vpos vin vneg vdd 0 sense_pos sense_vin sense_neg guard_dividers

* LOADS
* Current sinks that fade out within 0.1 V of ground, as a real load does.
vmeter_pos vpos pos_load 0
bload_pos pos_load 0 i = {iload} * tanh(max(v(pos_load), 0) / 0.1)
vmeter_neg neg_load vneg 0
bload_neg 0 neg_load i = {iload} * tanh(max(-v(neg_load), 0) / 0.1)

.ic v(vpos)=4.15 v(vneg)=-1.95
* reltol is 1e-3 here: against 1e-4 at tt it moves VPOS and VNEG by 0.2 mV, efficiency by 0.09 points and the
* rejection by 0.11 dB, and runs 1.7 times as fast. The step is capped at 2 ns: against the 0.5 ns print step at tt it
* moves VPOS and VNEG by 0.13 mV, efficiency by 0.03 points and the rejection by 0.08 dB, for 0.70 of the CPU time.
.options reltol=1e-3
.tran 0.5n {tstop} 0 2n
.save v(vdd) v(vin) i(vmeter_in) v(vpos) i(vmeter_pos) v(vneg) i(vmeter_neg)

.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(vdd) v(vin) i(vmeter_in) v(vpos) i(vmeter_pos) v(vneg) i(vmeter_neg)
.endc
.end
