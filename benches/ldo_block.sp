LDO output at 1 mA, started from EN low

.include ../spice/ldo.spice
.include ../build/xschem/en_receiver.spice
.include ../build/xschem/ldo_core.spice
.include ../build/xschem/ldo_divider.spice

* SUPPLY, REFERENCE AND ENABLE
vsup sup 0 dc {vdd}
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k
ven en_src 0 pulse(0 {vdig} 1u 1n 1n 1 2)
ren en_src en 1k

* REGULATOR AND LOAD
* The load reaches 1 mA once VLDO passes a few hundred mV, so it cannot pull the output below
* ground while the regulator is off.
xldo vdd 0 vref en vldo ldo
bload vldo 0 i = 1m * tanh(max(v(vldo), 0) / 0.1)

.tran 10n 20u
.save v(vldo)
.meas tran vout_1ma avg v(vldo) from=15u to=20u
.end
