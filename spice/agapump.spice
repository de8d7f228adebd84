.subckt agapump VDD VSS VREF EN CLK VPOS VNEG VLDO

* The guard parks the pump and holds it until the plates can boost without forward-biasing a junction, and it
* keeps the LDO on until Cf is empty.
Xguard VDD VSS EN CLK VLDO VPOS VNEG LDOEN RUN PARK STANDBY pump_guard
Xldo VDD VSS VREF LDOEN VLDO ldo
Xpump VLDO VSS CLK RUN PARK STANDBY VPOS VNEG pump

.ends agapump
