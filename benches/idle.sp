agapump supply current with both outputs unloaded

.include ../spice/ldo.spice
.include ../spice/clkgen.spice
.include ../spice/pump_core.spice
.include ../spice/pump.spice
.include ../spice/guard.spice
.include ../spice/agapump.spice

.param fclk=6meg

vsup sup 0 dc {vdd}
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k
ven en_src 0 {vdig}
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdig} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk clk_src clk 1k

xdut vdd 0 vref en clk vpos vneg vldo agapump

* Outputs start near their unloaded levels, so the window sees no charging current.
* The guard's state nodes are held released, as in the restart bench, so that the operating point converges with
* the presets. The guard is drawn, so its inner nets carry the flat names of its extraction (xlow_ramp for
* xlow.ramp), which signoff does not map below the top level of a deck. reltol is 1e-3, as in the restart bench.
.ic v(vpos)=4.35 v(vneg)=-2.15 v(xdut.xguard.xlow_ramp)=0 v(xdut.xguard.xhigh_ramp)=0
+ v(xdut.xguard.xcharge_ramp)={vdd} v(xdut.xguard.xsettle_ramp)={vdd} v(xdut.xguard.xhold_ramp)={vdd}
+ v(xdut.xguard.releasedb)=0 v(xdut.xguard.runb)=0 v(xdut.xguard.xpos_unsafe)=0 v(xdut.xguard.xneg_unsafe)=0
* The step is capped at 2 ns: against the 0.5 ns print step at tt the current moves by 0.03 uA, for 0.68 of the
* CPU time.
.options reltol=1e-3
.tran 0.5n 20u 0 2n
.save i(vsup) v(vpos) v(vneg)
.meas tran isup avg i(vsup) from=10u to=20u
.meas tran idd_ua param='-isup * 1e6'
.meas tran vpos_idle avg v(vpos) from=10u to=20u
.meas tran vneg_idle avg v(vneg) from=10u to=20u
.end
