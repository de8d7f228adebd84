Flying capacitor, plate strays and output capacitance with every phase low

* RAILS
vvin vin 0 {vin}
vvpos vpos 0 {vpos}
vvneg vneg 0 {vneg}
vlow low 0 0

* T DRIVEN
rp1_top low p1_top 1k
rp2_top low p2_top 1k
rp3_top low p3_top 1k
xtop vin 0 vpos vneg p1_top p2_top p3_top p1_top p3_top top_t pump_core
vtop_t top_t 0 dc {vin} ac 1
vtop_b xtop.b 0 dc 0 ac 0

* B DRIVEN
rp1_bottom low p1_bottom 1k
rp2_bottom low p2_bottom 1k
rp3_bottom low p3_bottom 1k
xbottom vin 0 vpos vneg p1_bottom p2_bottom p3_bottom p1_bottom p3_bottom bottom_t pump_core
vbottom_t bottom_t 0 dc {vin} ac 0
vbottom_b xbottom.b 0 dc 0 ac 1

* VPOS DRIVEN
* With EN low clkgen holds P1 high, so S1 and S4 are closed in both output instances.
rclk_pos low clk_pos 1k
ren_pos low en_pos 1k
xpump_pos vin 0 clk_pos en_pos low low out_pos_p out_pos_n pump
vpos_p out_pos_p 0 dc {vpos} ac 1
vpos_n out_pos_n 0 dc {vneg} ac 0

* VNEG DRIVEN
rclk_neg low clk_neg 1k
ren_neg low en_neg 1k
xpump_neg vin 0 clk_neg en_neg low low out_neg_p out_neg_n pump
vneg_p out_neg_p 0 dc {vpos} ac 0
vneg_n out_neg_n 0 dc {vneg} ac 1

.ac lin 1 {fclk} {fclk}

.control
save i(vtop_t) i(vtop_b) i(vbottom_t) i(vbottom_b) i(vpos_p) i(vneg_n)
run
let top_t_imag = imag(i(vtop_t))
let top_b_imag = imag(i(vtop_b))
let bottom_t_imag = imag(i(vbottom_t))
let bottom_b_imag = imag(i(vbottom_b))
let pos_imag = imag(i(vpos_p))
let neg_imag = imag(i(vneg_n))
let top_t_real = real(i(vtop_t))
let bottom_b_real = real(i(vbottom_b))
let pos_real = real(i(vpos_p))
let neg_real = real(i(vneg_n))
let caps_frequency = real(frequency)
print top_t_imag top_b_imag bottom_t_imag bottom_b_imag pos_imag neg_imag
print top_t_real bottom_b_real pos_real neg_real caps_frequency
quit
.endc
.end
