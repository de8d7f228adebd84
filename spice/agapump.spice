.subckt agapump VDD VSS VREF EN CLK VPOS VNEG VLDO

Xldo VDD VSS VREF EN VLDO ldo
Xpump VLDO VSS CLK EN VPOS VNEG pump

.ends agapump
