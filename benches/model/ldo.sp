LDO output level, droop and output admittance at the clock rate

* SOURCES
* The three regulators share only ideal sources, each through its own source resistances.
vsup sup 0 dc {vdd}
vref ref 0 1.2
ven en_source 0 {vdig}

* NO LOAD
rsup_none sup vdd_none 1
rref_none ref vref_none 10k
ren_none en_source en_none 1k
xldo_none vdd_none 0 vref_none en_none vldo_none ldo

* PUMP LOAD, WITH THE ADMITTANCE PROBE
rsup_pump sup vdd_pump 1
rref_pump ref vref_pump 10k
ren_pump en_source en_pump 1k
xldo_pump vdd_pump 0 vref_pump en_pump vldo_pump ldo
iload_pump vldo_pump 0 {iload}
iprobe 0 vldo_pump dc 0 ac 1

* FULL LOAD
rsup_full sup vdd_full 1
rref_full ref vref_full 10k
ren_full en_source en_full 1k
xldo_full vdd_full 0 vref_full en_full vldo_full ldo
iload_full vldo_full 0 {ifull}

.ac lin 1 {fclk} {fclk}

.control
save v(vldo_none) v(vldo_pump) v(vldo_full)
op
let ldo_none_v = v(vldo_none)
let ldo_pump_v = v(vldo_pump)
let ldo_full_v = v(vldo_full)
print ldo_none_v ldo_pump_v ldo_full_v
run
let ldo_z_real = real(v(vldo_pump))
let ldo_z_imag = imag(v(vldo_pump))
let ldo_frequency = real(frequency)
print ldo_z_real ldo_z_imag ldo_frequency
quit
.endc
.end
