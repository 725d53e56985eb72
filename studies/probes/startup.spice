* start-up of gilbert_mixer from a supply ramp
* probe for the characterisation: VDD, VDDL and VDDR rise from zero in 1 us with the LO running, and the reference current,
* the quad current per side and node A settle
xdut vdd vddl vddr 0 rfp rfn lop lon ifp ifn ibias sa sb gilbert_mixer
Vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
Vload vdd vddl 0
Vref vdd vddr 0
Vlop lo_emfp 0 sin(0 {a_lo} {f_lo})
Rlop lo_emfp lo_cp {rsrc_ohm}
Clop lo_cp lop 10p
Vlon lo_emfn 0 sin(0 {-a_lo} {f_lo})
Rlon lo_emfn lo_cn {rsrc_ohm}
Clon lo_cn lon 10p
Rrfp rf_cp 0 {rsrc_ohm}
Crfp rf_cp rfp 10p
Rrfn rf_cn 0 {rsrc_ohm}
Crfn rf_cn rfn 10p
Rload ifp ifn {rload_ohm}
Cifp ifp 0 {cload_f}
Cifn ifn 0 {cload_f}

.param a_lo={sqrt(8*2*rsrc_ohm*1e-3*pow(10, lo_dbm/10))/2}
.param t_ramp=1u t_step={1/(48*f_lo)} t_stop=4u
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1
save v(vdd) v(sa) v(sb) v(xdut.vbp) vref#branch
+ @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
run
linearize v(vdd) v(sa) v(sb) v(xdut.vbp) vref#branch @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]

* means over one LO period (48 steps) ending at each point, from the running integral
let side_a = (@m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let side_b = (@m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let node_a = v(sa)
let node_b = v(sb)
let vbp = v(xdut.vbp)
let reference = vref#branch * 1e6
let period = 48
let whole = 48 * 37
let count = length(side_a)
let step = time[1] - time[0]
let ends = time[period,count-1]
let index = vector(count - period)

* final value over the last 37 periods, the end of the last period whose mean is more than 1 % off it, and the peak
foreach signal reference side_a side_b node_a node_b vbp
  let charge = integ({$signal})
  let running = (charge[period,count-1] - charge[0,count-1-period]) / (period * step)
  let final = (charge[count-1] - charge[count-1-whole]) / (whole * step)
  let outside = abs(running / final - 1) gt 0.01
  let last = vecmax(outside * index)
  let settled = ends[last] * 1e9
  let peak = vecmax(running)
  echo {$signal}_final = $&final
  echo {$signal}_settled_ns = $&settled
  echo {$signal}_peak = $&peak
end

* the reference's least period mean once the supply has ramped (t_ramp, 1 us), which must stay far from zero
let charge = integ(reference)
let running = (charge[period,count-1] - charge[0,count-1-period]) / (period * step)
let ramped = ends gt 1e-6
let lowest = vecmin(running * ramped + (1 - ramped) * 1e6)
echo reference_lowest_after_ramp = $&lowest
.endc
.end
