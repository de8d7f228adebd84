agapump power-up with EN high and restart with the outputs charged

.include ../spice/ldo.spice
.include ../spice/clkgen.spice
.include ../spice/pump_core.spice
.include ../spice/pump.spice

* case 0: VDD ramps from 0 in 10 us with EN high, outputs at ground
* case 1: EN low for 1 us, outputs preset near final
* case 2: EN low for 20 us, outputs preset near final
* case 3: EN low for 20 us, outputs preset near final and unloaded
.param case=1 iload=50u fclk=6meg
.param ramp=10u toff=1u
.param tlow={case >= 2 ? 20u : 1u}
.param load={case == 3 ? 0 : iload}
.param event={case == 0 ? ramp : toff + tlow}
.param tstop={event + 30u}
.param vdd_start={case == 0 ? 0 : vdd}
.param en_low={case == 0 ? vdig : 0}
.param vpos_start={case == 0 ? 0 : 4.2}
.param vneg_start={case == 0 ? 0 : -2.0}

* SUPPLY, REFERENCE, ENABLE, CLOCK
vsup sup 0 pwl(0 {vdd_start} {ramp} {vdd})
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k
ven en_src 0 pwl(0 {vdig} {toff} {vdig} {toff + 1n} {en_low} {toff + tlow} {en_low} {toff + tlow + 1n} {vdig})
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdig} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk clk_src clk 1k

* LDO AND PUMP, JOINED AS IN AGAPUMP, VIN THROUGH AN AMMETER
xldo vdd 0 vref en vldo ldo
vmeter_in vldo vin 0
xpump vin 0 clk en vpos vneg pump

* LOADS
* Current sinks that fade out within 0.1 V of ground, so they never pull a rail past it.
bload_pos vpos 0 i = {load} * tanh(max(v(vpos), 0) / 0.1)
bload_neg 0 vneg i = {load} * tanh(max(-v(vneg), 0) / 0.1)

.ic v(vpos)={vpos_start} v(vneg)={vneg_start}
.tran 0.5n {tstop}
.save v(vdd) v(en) v(vin) i(vmeter_in) v(vpos) v(vneg) v(xpump.xcore.t) v(xpump.xcore.vhi) v(xpump.xcore.b)

.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(vdd) v(en) v(vin) i(vmeter_in) v(vpos) v(vneg) v(xpump.xcore.t) v(xpump.xcore.vhi) v(xpump.xcore.b)
.endc
.end
