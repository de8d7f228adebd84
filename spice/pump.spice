.subckt pump VIN VSS CLK EN PARK STANDBY VPOS VNEG

* PHASES
Xclk VIN VSS CLK EN PARK P1 P1T P2 P3 P3T clkgen

* CORE
Xcore VIN VSS VPOS VNEG P1 P2 P3 P1T P3T T pump_core
Xkeep T STANDBY VSS plate_keeper

* OUTPUT CAPACITORS
* 110 units of 30 um x 30 um give 200 pF with their perimeter share; bottom plates sit on VSS, so they carry
* no switching parasitic.
XCpos VPOS VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=110 m=110
XCneg VNEG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=110 m=110

.ends pump
