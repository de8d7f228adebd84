Gate and shifter charge per two-period cycle, clkgen driving the core at the clock rate

.param period={1/fclk} cycle={2/fclk}

* SUPPLIES
* clkgen and the core draw through their own sources. VPOS and VNEG sit at exactly twice and minus VIN, so Cf
* keeps VIN across it in every phase and no switch channel carries load.
vclk_supply clk_vin 0 {vin}
vcore_supply core_vin 0 {vin}
vpos_supply vpos 0 {2*vin}
vneg_supply vneg 0 {-vin}

* CLOCK AND ENABLE
vclk clk_source 0 pulse(0 {vdig} 0 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 1k
ven en_source 0 {vdig}
ren en_source en 1k

xclk clk_vin 0 clk en 0 p1 p1t p2 p3 p3t clkgen
xcore core_vin 0 vpos vneg p1 p2 p3 p1t p3t top pump_core

* PLATE HOLDERS
* These ideal switches are bench fixtures that hold T and B at their phase's levels in place of the charge
* transfer. They are not part of the IP and are the only ideal parts in this deck. Without the 50 mV of
* hysteresis the run stops at the first phase edge with a time step too small.
.model hold sw vt={vin/2} vh=0.05 ron=1 roff=1e9
st_charge top t_charge p1 0 hold
st_boost top t_boost p2 0 hold
st_invert top t_invert p3 0 hold
sb_charge xcore.b b_charge p1 0 hold
sb_boost xcore.b b_boost p2 0 hold
sb_invert xcore.b b_invert p3 0 hold
vt_charge t_charge 0 {vin}
vt_boost t_boost 0 {2*vin}
vt_invert t_invert 0 0
vb_charge b_charge 0 0
vb_boost b_boost 0 {vin}
vb_invert b_invert 0 {-vin}

* The holder charges are read by integrating the source currents, and each holder edge moves about 1 pC
* within picoseconds. Gear's currents at such edges do not integrate back to the charge it stores (the T and B
* sums moved by 0.4 pC per cycle with the time step), while the trapezoidal rule's do exactly, so this deck
* runs with it.
.options method=trap

.ic v(xcore.vhi)={2*vin}
.tran 0.1n {4*cycle}
.save v(p1) v(p2) v(p3) i(vclk_supply) i(vcore_supply) i(vpos_supply) i(vneg_supply)
+ i(vt_charge) i(vt_boost) i(vt_invert) i(vb_charge) i(vb_boost) i(vb_invert)

* LAST TWO CYCLES
.meas tran clk_integral integ i(vclk_supply) from={2*cycle} to={4*cycle}
.meas tran core_integral integ i(vcore_supply) from={2*cycle} to={4*cycle}
.meas tran pos_integral integ i(vpos_supply) from={2*cycle} to={4*cycle}
.meas tran neg_integral integ i(vneg_supply) from={2*cycle} to={4*cycle}
.meas tran t_charge_integral integ i(vt_charge) from={2*cycle} to={4*cycle}
.meas tran t_boost_integral integ i(vt_boost) from={2*cycle} to={4*cycle}
.meas tran t_invert_integral integ i(vt_invert) from={2*cycle} to={4*cycle}
.meas tran b_charge_integral integ i(vb_charge) from={2*cycle} to={4*cycle}
.meas tran b_boost_integral integ i(vb_boost) from={2*cycle} to={4*cycle}
.meas tran b_invert_integral integ i(vb_invert) from={2*cycle} to={4*cycle}

.control
run
set wr_singlescale
set wr_vecnames
wrdata drive_phases.txt v(p1) v(p2) v(p3)
quit
.endc
.end
