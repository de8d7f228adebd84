Switch on-resistance at each phase's own bias, plates held a small drop off their rails

.param width=150n gap=20n start=20n slot={width + gap}
.param p1_end={start + width} p2_end={start + slot + width} p3_end={start + 2*slot + width}
.param window=20n

* RAILS
vvin vin 0 {vin}
vvpos vpos 0 {vpos}
vvneg vneg 0 {vneg}

* PHASES, EACH ALONE
vp1 p1_source 0 pwl(0 0 {start} 0 {start + 1n} {vin} {p1_end} {vin} {p1_end + 1n} 0)
vp2 p2_source 0 pwl(0 0 {start + slot} 0 {start + slot + 1n} {vin} {p2_end} {vin} {p2_end + 1n} 0)
vp3 p3_source 0 pwl(0 0 {start + 2*slot} 0 {start + 2*slot + 1n} {vin} {p3_end} {vin} {p3_end + 1n} 0)
rp1 p1_source p1 1k
rp2 p2_source p2 1k
rp3 p3_source p3 1k

xcore vin 0 vpos vneg p1 p2 p3 p1 p3 top pump_core

* PLATES
* T and B move to the next phase's levels in the middle of each gap, after the gates have turned off.
vt top 0 pwl(0 {vin - drop} {p1_end + 8n} {vin - drop} {p1_end + 13n} {vpos + drop}
+ {p2_end + 8n} {vpos + drop} {p2_end + 13n} {drop})
vb xcore.b 0 pwl(0 {drop} {p1_end + 8n} {drop} {p1_end + 13n} {vin - drop}
+ {p2_end + 8n} {vin - drop} {p2_end + 13n} {vneg + drop})

.ic v(xcore.vhi)={vpos}
.tran 0.1n {p3_end + gap}
.save i(vt) i(vb)

* LAST 20 NS OF EACH PHASE, WHOLE AND IN HALVES
.meas tran s1_current avg i(vt) from={p1_end - window} to={p1_end}
.meas tran s1_early avg i(vt) from={p1_end - window} to={p1_end - window/2}
.meas tran s1_late avg i(vt) from={p1_end - window/2} to={p1_end}
.meas tran s4_current avg i(vb) from={p1_end - window} to={p1_end}
.meas tran s4_early avg i(vb) from={p1_end - window} to={p1_end - window/2}
.meas tran s4_late avg i(vb) from={p1_end - window/2} to={p1_end}
.meas tran s2_current avg i(vt) from={p2_end - window} to={p2_end}
.meas tran s2_early avg i(vt) from={p2_end - window} to={p2_end - window/2}
.meas tran s2_late avg i(vt) from={p2_end - window/2} to={p2_end}
.meas tran s5_current avg i(vb) from={p2_end - window} to={p2_end}
.meas tran s5_early avg i(vb) from={p2_end - window} to={p2_end - window/2}
.meas tran s5_late avg i(vb) from={p2_end - window/2} to={p2_end}
.meas tran s3_current avg i(vt) from={p3_end - window} to={p3_end}
.meas tran s3_early avg i(vt) from={p3_end - window} to={p3_end - window/2}
.meas tran s3_late avg i(vt) from={p3_end - window/2} to={p3_end}
.meas tran s6_current avg i(vb) from={p3_end - window} to={p3_end}
.meas tran s6_early avg i(vb) from={p3_end - window} to={p3_end - window/2}
.meas tran s6_late avg i(vb) from={p3_end - window/2} to={p3_end}
.end
