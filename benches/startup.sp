agapump start-up from both rails at ground

.include ../spice/ldo.spice
.include ../spice/clkgen.spice
.include ../spice/pump_core.spice
.include ../spice/pump.spice
.include ../spice/guard.spice
.include ../spice/agapump.spice

.param iload=50u fclk=6meg

* SUPPLY, REFERENCE, ENABLE AT 1 US, CLOCK
vsup sup 0 dc {vdd}
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k
ven en_src 0 pwl(0 0 1u 0 1.001u {vdig})
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdig} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk clk_src clk 1k

xdut vdd 0 vref en clk vpos vneg vldo agapump

* LOADS
* Current sinks that fade out within 0.1 V of ground, so they never pull a rail past it.
bload_pos vpos 0 i = {iload} * tanh(max(v(vpos), 0) / 0.1)
bload_neg 0 vneg i = {iload} * tanh(max(-v(vneg), 0) / 0.1)

* The run ends at 14 us, 13 us after EN and about twice the slowest t90: the margins read within 0.5 mV of those at
* 20 us and t90 and the junction figure equal theirs at every corner (doc/design_notes.md, CI time). reltol is
* 1e-3, as in the restart bench. The step is capped at 2 ns: against the 0.5 ns print step at tt it moves no margin
* by more than 0.12 mV and t90 by 0.4 ns, for 0.62 of the CPU time.
.options reltol=1e-3
.tran 0.5n 14u 0 2n uic
.save v(en) v(vldo) v(vpos) v(vneg) v(xdut.xpump.t) v(xdut.xpump.xcore.vhi) v(xdut.xpump.xcore.b)

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) v(vldo) v(vpos) v(vneg) v(xdut.xpump.t) v(xdut.xpump.xcore.vhi) v(xdut.xpump.xcore.b)
.endc
.end
