.subckt pump_core VIN VSS VPOS VNEG P1 P2 P3 P1T P3T T

* WELL BIAS
Xwell VIN VPOS T VHI well_select
* The reservoir returns to VIN so that VHI rises with VIN at power-up, before any selector PMOS conducts. The P2 link
* in pump_switches recharges it from T, which carries VHI through the selector's dead zone above VIN.
XCvhi VHI VIN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=19.85 MF=50 m=50  $ 50 pF, metal3 plate on VIN

* SWITCH DRIVERS
* S3 and S5 go through VIN-to-VIN copies of lvlshift_pos so that every switch gate sees the same driver delay.
Xls1 P1T G1N G1P VIN VHI VSS lvlshift_pos
Xls2 P2 G2N G2 VIN VHI VSS lvlshift_pos
Xdr3 P3T G3 G3N VIN VIN VSS lvlshift_pos
Xdr5 P2 G5N G5 VIN VIN VSS lvlshift_pos
Xls4 P1 G4 VIN VNEG VSS lvlshift_neg
Xls6 P3 G6 VIN VNEG VSS lvlshift_neg

* SWITCHES AND FLYING CAPACITOR
Xsw T B VIN VSS VPOS VNEG VHI G1P G1N G2 G3 G4 G5 G6 pump_switches
XCf T B sky130_fd_pr__cap_mim_m3_1 W=30 L=25 MF=79 m=79  $ 120 pF, top plate on T

.ends pump_core
