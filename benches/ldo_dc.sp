LDO output voltage and supply rejection at the pump's mean load

.include ../spice/ldo.spice

* SUPPLY, REFERENCE AND ENABLE
vsup sup 0 dc {vdd} ac 1
rsup sup vdd 1
vref ref 0 1.2
rref ref vref 10k
ven en_drive 0 {vdig}
ren en_drive en 1k

* REGULATOR AND PUMP MEAN LOAD
xldo vdd 0 vref en vldo ldo
iload vldo 0 250u

.control
save v(vldo) i(vsup)
op
let vout = v(vldo)
let supply_ua = -i(vsup)*1e6
echo "vout = $&vout"
echo "supply_ua = $&supply_ua"
ac dec 20 1k 10meg
let rejection_db = -db(v(vldo))
meas ac psrr_50k_db find rejection_db at=50e3
echo "psrr_50k_db = $&psrr_50k_db"
.endc
.end
