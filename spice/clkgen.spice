.subckt clkgen VIN VSS CLK EN PARK P1 P1T P2 P3 P3T

* INPUTS
Xrx_clock CLK clock clock_b VIN VSS clk_receiver
Xrx_enable EN enable enable_b VIN VSS clk_receiver

* PHASE SELECT
* The toggle flips on each rising P1 and is reset only while P1 is high, so a select change never meets an open
* P2 or P3 request.
Xselect P1 enable_b select select_b VIN VSS clk_toggle

* REQUESTS, ACTIVE LOW
* EN low pulls request1_b low like CLK high does, so P1 is forced through the loop and keeps its gap.
Xreq1 clock enable_b VSS request1_b VIN VSS clk_nor3
Xreq2 clock_b enable select request2_b VIN VSS clk_nand3
Xreq3 clock_b enable select_b request3_b VIN VSS clk_nand3

* NOR LOOP
Xnor1 request1_b delayed2 delayed3 gate1 VIN VSS clk_nor3
Xnor2 request2_b delayed1 delayed3 gate2 VIN VSS clk_nor3
Xnor3 request3_b delayed1 delayed2 gate3 VIN VSS clk_nor3

* OUTPUT DRIVERS
Xdrive1 gate1 P1 VIN VSS clk_buffer
Xdrive2 gate2 P2 VIN VSS clk_buffer
Xdrive3 gate3 P3 VIN VSS clk_buffer

* DELAY CHAINS
* Each chain starts at the driven phase, so the gap holds at the outputs whatever their load.
Xdelay1a P1 middle1 VIN VSS clk_delay
Xdelay1b middle1 delayed1 VIN VSS clk_delay
Xdelay2a P2 middle2 VIN VSS clk_delay
Xdelay2b middle2 delayed2 VIN VSS clk_delay
Xdelay3a P3 middle3 VIN VSS clk_delay
Xdelay3b middle3 delayed3 VIN VSS clk_delay

* PARK
* While held, T goes to VSS through S3 in place of VIN through S1, with S4 on as in P1, so Cf is emptied. S1 goes
* off first and S3 follows two delay cells later, and the reverse on the way out.
Xrx_park PARK parked parked_b VIN VSS clk_receiver
Xdelaypa parked middlep VIN VSS clk_delay
Xdelaypb middlep parked_late VIN VSS clk_delay
Xpark_any parked parked_late VSS unparked VIN VSS clk_nor3
Xpark_both parked parked_late park_both VIN VSS clk_and2

* T-PLATE PHASES
Xdrive1t gate1 unparked P1T VIN VSS clk_and2
Xdrive3t gate3 P1 park_both P3T VIN VSS clk_or_and

.ends clkgen
