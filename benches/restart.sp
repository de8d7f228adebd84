agapump power-up, restarts with charged outputs, a stopped clock and a supply dip

.include ../spice/ldo.spice
.include ../spice/clkgen.spice
.include ../spice/pump_core.spice
.include ../spice/pump.spice
.include ../spice/guard.spice

* case 0: VDD ramps from 0 in 10 us with EN high, outputs at ground
* case 1: EN low for 1 us, outputs charged and loaded
* case 2: EN low for 20 us, outputs charged and loaded
* case 3: EN low for 20 us, outputs charged and unloaded
* case 4: EN low for 1 us, outputs charged and unloaded
* case 5: EN low and VREF at 0 for 5 us, then EN rises with VREF ramping to 1.2 V in 10 us, outputs charged
*   and unloaded
* case 6: CLK stopped low for 20 us with EN high, outputs charged and loaded
* case 7: CLK stopped high for 20 us with EN high, outputs charged and loaded
* case 8: VDD dips to 1.2 V for 10 us with EN high, 2 us edges, outputs charged and unloaded
.param case=1 iload=50u fclk=6meg
.param ramp=10u start=1u edge=2u dip=1.2
* Each case ends some time after its event. A start with outputs drained to ground (cases 0, 2, 6 and 7) takes
* 8 us to reach its final rails. With the outputs charged through the event the rails are within 8 mV of their 8 us
* level 6 us after it, and every junction peak and pump enable falls within 4 us of it (doc/design_notes.md, CI time).
.param settle={case == 0 || case == 2 || case == 6 || case == 7 ? 8u : 6u}
.param tlow={case == 2 || case == 3 || case == 6 || case == 7 ? 20u : case == 5 ? 5u : 1u}
.param load={case == 3 || case == 4 || case == 5 || case == 8 ? 0 : iload}
.param event_end={case == 0 ? ramp : case == 5 ? start + tlow + ramp : case == 8 ? start + 2*edge + 10u : start + tlow}
.param tstop={event_end + settle}
.param charged={case == 0 ? 0 : 1}
.param vdd_start={case == 0 ? 0 : vdd}
.param en_drop={case >= 1 && case <= 5 ? 1 : 0}
.param en_low={en_drop ? 0 : vdig}
.param vref_low={case == 5 ? 0 : 1.2}
.param stop_low={case == 6 ? 1 : 0}
.param stop_high={case == 7 ? 1 : 0}
.param vdd_low={case == 8 ? dip : vdd}
.param dip_at={case == 0 ? ramp : start}
.param vpos_start={charged ? 4.2 : 0}
.param vneg_start={charged ? -2.0 : 0}

* SUPPLY, REFERENCE, ENABLE, CLOCK
vsup sup 0 pwl(0 {vdd_start} {dip_at} {vdd} {dip_at + edge} {vdd_low} {dip_at + edge + 10u} {vdd_low}
+ {dip_at + 2*edge + 10u} {vdd})
rsup sup vdd 1
vref ref 0 pwl(0 1.2 {start} 1.2 {start + 1n} {vref_low} {start + tlow} {vref_low} {start + tlow + ramp} 1.2)
rref ref vref 10k
ven en_src 0 pwl(0 {vdig} {start} {vdig} {start + 1n} {en_low} {start + tlow} {en_low} {start + tlow + 1n} {vdig})
ren en_src en 1k
* A stopped clock is held at its last level for tlow from start.
vclk clk_run 0 pulse(0 {vdig} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
bclk clk_src 0 v = (time > {start} && time < {start + tlow}) ? (stop_low ? 0 : stop_high ? {vdig} : v(clk_run)) : v(clk_run)
rclk clk_src clk 1k

* GUARD, LDO AND PUMP, JOINED AS IN AGAPUMP, VIN THROUGH AN AMMETER
xguard vdd 0 en clk vin vpos vneg ldoen run park standby pump_guard
xldo vdd 0 vref ldoen vldo ldo
vmeter_in vldo vin 0
xpump vin 0 clk run park standby vpos vneg pump

* LOADS
* Current sinks that fade out within 0.1 V of ground, so they never pull a rail past it.
bload_pos vpos 0 i = {load} * tanh(max(v(vpos), 0) / 0.1)
bload_neg 0 vneg i = {load} * tanh(max(-v(vneg), 0) / 0.1)

* The guard's state nodes are held at the state that the presets imply, released with EN high and parked with EN
* low, since its release latch otherwise stops the operating point and the presets are lost.
.ic v(vpos)={vpos_start} v(vneg)={vneg_start} v(xguard.xlow.ramp)=0 v(xguard.xhigh.ramp)=0
+ v(xguard.xcharge.ramp)={charged*vdd} v(xguard.xsettle.ramp)={charged*vdd} v(xguard.xhold.ramp)={charged*vdd}
+ v(xguard.releasedb)={(1-charged)*vdd} v(xguard.runb)={(1-charged)*vdd} v(xguard.xpos.unsafe)={(1-charged)*vdd} v(xguard.xneg.unsafe)={(1-charged)*vdd}
* The step is capped at 5 ns, since a held pump has long quiet spans and the edges set their own steps. reltol is
* 1e-3 here: against 1e-4 it moves no figure of case 1 at tt by more than 2.5 mV and runs 2.6 times as fast.
.options reltol=1e-3
.tran 0.5n {tstop} 0 5n
.save v(vdd) v(en) v(vin) i(vmeter_in) v(vpos) v(vneg) v(xpump.t) v(xpump.xcore.vhi) v(xpump.xcore.b) v(run) v(park)

.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(vdd) v(en) v(vin) i(vmeter_in) v(vpos) v(vneg) v(xpump.t) v(xpump.xcore.vhi) v(xpump.xcore.b) v(run) v(park)
.endc
.end
