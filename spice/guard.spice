.subckt pump_guard VDD VSS EN CLK VIN VPOS VNEG LDOEN RUN PARK STANDBY

* INPUTS AND BIAS
Xrx_enable VDD VSS EN ENV ENVB en_receiver
Xrx_clock VDD VSS CLK CLKV CLKVB en_receiver
Xbias VDD VSS ENV PBIAS guard_bias

* SUPPLY CHECK
* A supply below about two PMOS thresholds counts as EN low, so the LDO starts only once the comparators can decide.
* Without it VIN followed a ramping VDD up to about 1.1 V before the junction sense woke, and the pump then started
* hard from that VIN instead of soft from ground.
Xsupply VDD VSS PBIAS SUPPLYOK guard_supply
Xgate ENV SUPPLYOK VDD ENQB VDD VSS clk_nand3
Xenable ENQB ENVQB ENVQ VDD VSS clk_receiver

* JUNCTION SENSE
* Boosting is safe while VPOS stays below 2 VIN and abs(VNEG) below VIN, each with the comparator's built-in
* lean of about 0.19 V and 0.09 V. Without bias both comparators read unsafe.
Xdiv VSS VPOS VIN VNEG ENVQ ENVQB SPOS SVIN SNEG guard_dividers
Xpos VDD VSS ENVQ PBIAS SVIN SPOS OKPOS guard_comparator
Xneg VDD VSS ENVQ PBIAS SNEG VSS OKNEG guard_comparator

* CLOCK WATCH
Xlow VDD VSS PBIAS CLKV STOPLOW guard_timer
Xhigh VDD VSS PBIAS CLKVB STOPHIGH guard_timer
Xclkok STOPLOW STOPHIGH VSS CLKOK VDD VSS clk_nor3

* RELEASE
* A release holds until 1 us after RUN whatever the junction sense reads, since refilling Cf from VIN dips VIN by
* about 0.5 V. EN low or a stopped clock parks at once.
Xjunction OKPOS OKNEG VDD JUNCTIONB VDD VSS clk_nand3
Xblank RELEASED SETTLING VDD BLANKB VDD VSS clk_nand3
Xsafe JUNCTIONB BLANKB VDD SAFE VDD VSS clk_nand3
Xrelease ENVQ CLKOK SAFE RELEASEDB VDD VSS clk_nand3
Xpark RELEASEDB PARK RELEASED VDD VSS clk_receiver

* RUN ONCE CF IS CHARGED
* The pump runs once the junction sense reads safe again at least 0.3 us after the release, so that a refill of Cf
* from VIN has shown in VIN, and RUN then holds until the next park. A start from ground runs at once and stays soft.
Xcharge VDD VSS PBIAS RELEASED CHARGED CHARGEDB guard_delay_short
Xrun CHARGED RUNSET VDD RUNB VDD VSS clk_nand3
Xrunset JUNCTIONB RUNB VDD RUNSET VDD VSS clk_nand3
Xrunout RUNB RUNBUF RUN VDD VSS clk_receiver
Xsettle VDD VSS PBIAS RUN SETTLED SETTLING guard_delay

* LDO HOLD-ON
* The LDO stays on about 1.3 us after EN falls, so that Cf is emptied before VIN goes. STANDBY follows once it is off.
Xhold VDD VSS ENVQB LDOEN STANDBY guard_off_delay

.ends pump_guard
