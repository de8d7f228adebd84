agapump pump at 50 uA from preset outputs, for the model's agreement

.param iload=50u fclk=6meg tstop=15u

* SUPPLY, REFERENCE, ENABLE, CLOCK
vsup sup 0 dc {vdd}
rsup sup vdd 1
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

* LOADS
vmeter_pos vpos pos_load 0
bload_pos pos_load 0 i = {iload} * tanh(max(v(pos_load), 0) / 0.1)
vmeter_neg neg_load vneg 0
bload_neg 0 neg_load i = {iload} * tanh(max(-v(neg_load), 0) / 0.1)

.ic v(vpos)=4.15 v(vneg)=-1.95
* reltol is 1e-3 and the step is capped at 2 ns, as in the pump bench.
.options reltol=1e-3
.tran 0.5n {tstop} 0 2n
.save v(vdd) v(vin) i(vmeter_in) v(vpos) i(vmeter_pos) v(vneg) i(vmeter_neg)

.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(vdd) v(vin) i(vmeter_in) v(vpos) i(vmeter_pos) v(vneg) i(vmeter_neg)
quit
.endc
.end
