.subckt ldo VDD VSS VREF EN VLDO
xen VDD VSS EN ENV ENVB en_receiver
xcore VDD VSS VREF FB ENV ENVB VLDO ldo_core
xdiv VLDO FB VSS ldo_divider

* C_LDO of 400 pF as 222 units of 30 um x 30 um, metal3 plate (c1) on VSS
xcldo VLDO VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=222
.ends

* VIN POWER-GOOD
* The pump's enable, high once EN is high and VIN has reached 2.0 V, low again below 1.87 V. It has its own EN
* receiver, so the regulator keeps its ports. Not yet joined in agapump: with it, the operating point of a deck
* with preset outputs fails (see the design notes).
.subckt ldo_good VDD VSS VREF EN VIN ENP
xen VDD VSS EN ENV ENVB en_receiver
xgood VDD VSS VREF VIN ENV ENVB ENP vin_good
.ends
