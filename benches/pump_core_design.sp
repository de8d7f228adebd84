pump_core design deck, outputs preset, 50 uA on each rail
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/well_select.spice
.include ../build/xschem/lvlshift_pos.spice
.include ../build/xschem/lvlshift_neg.spice
.include ../build/xschem/pump_switches.spice
.include ../spice/pump_core.spice

* Both starts at 0 V give the start-up check.
.param period=166.6667n vpos_start=4.2 vneg_start=-2.0
.option method=gear reltol=1e-4

* SUPPLY
Vsupply supply 0 2.2
Rsupply supply VIN 1
XCldo VIN 0 sky130_fd_pr__cap_mim_m3_1 W=24.85 L=19.85 MF=400 m=400

* PHASES, P1 P2 P1 P3 with 4 ns gaps
Vp1 p1s 0 pulse(2.2 0 '0.5*period-4.5n' 1n 1n '0.5*period+2.33333n' period)
Vp2 p2s 0 pulse(0 2.2 '0.5*period-0.5n' 1n 1n '0.5*period-5n' '2*period')
Vp3 p3s 0 pulse(0 2.2 '1.5*period-0.5n' 1n 1n '0.5*period-5n' '2*period')
Rp1 p1s P1 1k
Rp2 p2s P2 1k
Rp3 p3s P3 1k

Xcore VIN 0 VPOS VNEG P1 P2 P3 P1 P3 TOP pump_core

* OUTPUTS
XCpos VPOS 0 sky130_fd_pr__cap_mim_m3_1 W=24.85 L=19.85 MF=200 m=200
XCneg VNEG 0 sky130_fd_pr__cap_mim_m3_1 W=24.85 L=19.85 MF=200 m=200
Ipos VPOS 0 50u
Ineg 0 VNEG 50u
.ic v(VPOS)={vpos_start} v(VNEG)={vneg_start}

.control
save v(VPOS) v(VNEG) v(supply) v(p1s) v(p2s) v(p3s) i(Vsupply) i(Vp1) i(Vp2) i(Vp3) v(TOP) v(xcore.B) v(xcore.VHI)
save @m.xcore.xsw.xs1n.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xcore.xsw.xs1p.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xcore.xsw.xs4.msky130_fd_pr__nfet_g5v0d10v5[gds]
tran 0.5n 20u 0 0.5n

* MEANS OVER THE LAST 5 US
meas tran vpos_mean avg v(VPOS) from=15u to=20u
meas tran vneg_mean avg v(VNEG) from=15u to=20u
meas tran vpos_max max v(VPOS) from=15u to=20u
meas tran vpos_min min v(VPOS) from=15u to=20u
let p_in = -v(supply)*i(Vsupply) - v(p1s)*i(Vp1) - v(p2s)*i(Vp2) - v(p3s)*i(Vp3)
meas tran p_in_avg avg p_in from=15u to=20u
let ripple_mv = (vpos_max - vpos_min)*1000
let efficiency_pct = 100*50u*(vpos_mean - vneg_mean)/p_in_avg
let p_in_uw = p_in_avg*1e6
print ripple_mv efficiency_pct p_in_uw

* RON AT THE END OF A CHARGE PHASE
let g_s1 = @m.xcore.xsw.xs1n.msky130_fd_pr__nfet_g5v0d10v5[gds] + @m.xcore.xsw.xs1p.msky130_fd_pr__pfet_g5v0d10v5[gds]
let g_s4 = @m.xcore.xsw.xs4.msky130_fd_pr__nfet_g5v0d10v5[gds]
meas tran gs1 find g_s1 at=19.74u
meas tran gs4 find g_s4 at=19.74u
let ron_s1 = 1/gs1
let ron_s4 = 1/gs4
print ron_s1 ron_s4

* JUNCTION FORWARD BIAS OVER THE RUN
let fwd_nwell = v(TOP) - v(xcore.VHI)
let fwd_vpos = v(VPOS) - v(xcore.VHI)
let fwd_pwell = v(VNEG) - v(xcore.B)
meas tran fwd_nwell_max max fwd_nwell from=0 to=20u
meas tran fwd_vpos_max max fwd_vpos from=0 to=20u
meas tran fwd_pwell_max max fwd_pwell from=0 to=20u

* LARGEST TERMINAL VOLTAGE, T TO VSS, B TO VNEG AND VIN TO B
meas tran t_max max v(TOP) from=0 to=20u
let b_over_vneg = v(xcore.B) - v(VNEG)
let vin_over_b = v(supply) - v(xcore.B)
meas tran b_over_vneg_max max b_over_vneg from=0 to=20u
meas tran vin_over_b_max max vin_over_b from=0 to=20u
.endc
.end
