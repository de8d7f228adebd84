.subckt ldo VDD VSS VREF EN VLDO
xen VDD VSS EN ENV ENVB en_receiver
xcore VDD VSS VREF FB ENV ENVB VLDO ldo_core
xdiv VLDO FB VSS ldo_divider

* C_LDO of 400 pF as 222 units of 30 um x 30 um, metal3 plate (c1) on VSS
xcldo VLDO VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=222
.ends
