pump guard block deck: static trip points of the junction sense
.include ../spice/guard.spice
.param fclk=6meg
vsup vdd 0 dc {vdd}
ven en 0 {vdig}
vclk clk 0 pulse(0 {vdig} 0 1n 1n {0.5/fclk - 1n} {1/fclk})
vvin vin 0 2.2

* VPOS rises at 20 mV/us with VIN at 2.2 V, then VNEG falls at 15 mV/us, each from a safe level. The guard has
* released again by 23 us, when the VNEG park is first looked for. The sense lags the ramp, so each trip reads above
* the static one, never below it: at half these slopes the trips read 11 to 14 mV (VPOS) and 4 mV (VNEG) lower at tt,
* ss_cold and ff_hot (doc/design_notes.md, CI time).
vvpos vpos 0 pwl(0 4.3 20u 4.7 21u 4.3)
vvneg vneg 0 pwl(0 -2.1 25u -2.1 45u -2.4)
xg vdd 0 en clk vin vpos vneg ldoen run park standby pump_guard

* The release latch, RUN and the timers start in the states that the presets imply.
.ic v(xg.xlow.ramp)=0 v(xg.xcharge.ramp)={vdd} v(xg.xsettle.ramp)={vdd} v(xg.xhold.ramp)={vdd} v(xg.releasedb)=0 v(xg.runb)=0
.tran 5n 46u

.control
save v(vpos) v(vneg) v(park)
run
meas tran vpos_park find v(vpos) when v(park)=1.5 rise=1
meas tran vneg_park find v(vneg) when v(park)=1.5 td=23u rise=1

* VPOS - 2 VIN and abs(VNEG) - VIN at the park
let trip_pos_mv = (vpos_park - 4.4) * 1000
let trip_neg_mv = (-vneg_park - 2.2) * 1000
print trip_pos_mv trip_neg_mv
.endc
.end
