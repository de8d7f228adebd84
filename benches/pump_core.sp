pump_core with preset outputs, fed by the LDO and driven by P1 P2 P1 P3 at 6 MHz
.include ../spice/ldo.spice
.include ../build/xschem/ldo_core.spice
.include ../build/xschem/ldo_divider.spice
.include ../build/xschem/en_receiver.spice
.include ../spice/pump_core.spice

.param period=166.6667n iload=50u

* SUPPLY, REFERENCE, ENABLE
vsup sup 0 dc {vdd}
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k
ven en_src 0 {vdig}
ren en_src en 1k
xldo vdd 0 vref en vldo ldo
vmeter vldo vin 0

* PHASES, P1 P2 P1 P3 WITH 4 NS GAPS
vp1 p1s 0 pulse(2.2 0 '0.5*period-4.5n' 1n 1n '0.5*period+2.33333n' period)
vp2 p2s 0 pulse(0 2.2 '0.5*period-0.5n' 1n 1n '0.5*period-5n' '2*period')
vp3 p3s 0 pulse(0 2.2 '1.5*period-0.5n' 1n 1n '0.5*period-5n' '2*period')
rp1 p1s p1 1k
rp2 p2s p2 1k
rp3 p3s p3 1k

xcore vin 0 vpos vneg p1 p2 p3 p1 p3 top pump_core

* LOADS
* 110 units of 30 um x 30 um give 200 pF on each rail, as in the pump.
xcpos vpos 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=110 m=110
xcneg vneg 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=110 m=110
vmpos vpos lpos 0
vmneg lneg vneg 0
bload_pos lpos 0 i = {iload} * tanh(max(v(vpos), 0) / 0.1)
bload_neg 0 lneg i = {iload} * tanh(max(-v(vneg), 0) / 0.1)
.ic v(vpos)=4.2 v(vneg)=-2.0

* POWER FROM VIN AND INTO BOTH LOADS
bpin pin 0 v = v(vin) * i(vmeter)
bppos ppos 0 v = v(vpos) * i(vmpos)
bpneg pneg 0 v = -v(vneg) * i(vmneg)

* The step is capped at 2 ns, as in the pump bench.
.tran 0.5n 16u 0 2n
.save v(vpos) v(vneg) v(pin) v(ppos) v(pneg)

* MEANS OVER THE LAST 4 US
.meas tran core_vpos avg v(vpos) from=12u to=16u
.meas tran core_vneg avg v(vneg) from=12u to=16u
.meas tran core_pin avg v(pin) from=12u to=16u
.meas tran core_ppos avg v(ppos) from=12u to=16u
.meas tran core_pneg avg v(pneg) from=12u to=16u
.meas tran core_efficiency_pct param='100 * (core_ppos + core_pneg) / core_pin'
.end
