* quad current per side and saturation margins of gilbert_mixer
* probe for the characterisation: M3+M4 and M5+M6 drain currents with the LO running and off, vds - vdsat of every device at the LO-off operating point
xdut vdd vddl vddr 0 rfp rfn lop lon ifp ifn ibias sa sb gilbert_mixer
Vsupply vdd 0 {vdd}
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

* same LO level, settling and window as the dc bench
.param lo_scale=1
.param a_lo={lo_scale*sqrt(8*2*rsrc_ohm*1e-3*pow(10, lo_dbm/10))/2}
.param t_step={1/(48*f_lo)} t_settle=300n t_stop={t_settle+37/f_lo}
.tran {t_step} {t_stop} {t_settle} {t_step}

.control
set num_threads=1

* LO running, then off
* the window is averaged over its whole intervals, without the closing point, as the dc bench does
* reset drops the saves, so they are given again before each run
set state = on
save all @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
run
linearize v(sa) v(sb) vload#branch @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
let side_a = @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
let side_b = @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
let last = length(side_a) - 2
let iqa = mean(side_a[0,last]) * 1e6
let iqb = mean(side_b[0,last]) * 1e6
let iql = mean(vload#branch[0,last]) / 2 * 1e6
let sa_mean = mean(v(sa)[0,last])
let sb_mean = mean(v(sb)[0,last])
echo iqa_{$state}_ua = $&iqa
echo iqb_{$state}_ua = $&iqb
echo iq_load_{$state}_ua = $&iql
echo sa_{$state}_v = $&sa_mean
echo sb_{$state}_v = $&sb_mean

set state = off
alterparam lo_scale=0
reset
save all @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
run
linearize v(sa) v(sb) vload#branch @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
let side_a = @m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
let side_b = @m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]
let last = length(side_a) - 2
let iqa = mean(side_a[0,last]) * 1e6
let iqb = mean(side_b[0,last]) * 1e6
let iql = mean(vload#branch[0,last]) / 2 * 1e6
let sa_mean = mean(v(sa)[0,last])
let sb_mean = mean(v(sb)[0,last])
echo iqa_{$state}_ua = $&iqa
echo iqb_{$state}_ua = $&iqb
echo iq_load_{$state}_ua = $&iql
echo sa_{$state}_v = $&sa_mean
echo sb_{$state}_v = $&sb_mean

* operating point with the LO off
op
set type = nfet
foreach device xm1 xm2 xm3 xm4 xm5 xm6
  set path = xdut.x1.$device
  let vds = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vds]
  let vdsat = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vdsat]
  let id = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[id] * 1e6
  let margin = (abs(vds) - abs(vdsat)) * 1e3
  echo vds_{$device}_v = $&vds
  echo vdsat_{$device}_v = $&vdsat
  echo id_{$device}_ua = $&id
  echo margin_{$device}_mv = $&margin
end
foreach device xmb1 xmb2 xmb4 xmb7 xma3 xma4 xms
  set path = xdut.$device
  let vds = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vds]
  let vdsat = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vdsat]
  let id = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[id] * 1e6
  let margin = (abs(vds) - abs(vdsat)) * 1e3
  echo vds_{$device}_v = $&vds
  echo vdsat_{$device}_v = $&vdsat
  echo id_{$device}_ua = $&id
  echo margin_{$device}_mv = $&margin
end
set type = pfet
foreach device xm7 xm8
  set path = xdut.x1.$device
  let vds = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vds]
  let vdsat = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vdsat]
  let id = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[id] * 1e6
  let margin = (abs(vds) - abs(vdsat)) * 1e3
  echo vds_{$device}_v = $&vds
  echo vdsat_{$device}_v = $&vdsat
  echo id_{$device}_ua = $&id
  echo margin_{$device}_mv = $&margin
end
foreach device xmb3 xmb5 xmb6 xma1 xma2 xma5
  set path = xdut.$device
  let vds = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vds]
  let vdsat = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[vdsat]
  let id = @m.{$path}.msky130_fd_pr__{$type}_01v8_lvt[id] * 1e6
  let margin = (abs(vds) - abs(vdsat)) * 1e3
  echo vds_{$device}_v = $&vds
  echo vdsat_{$device}_v = $&vdsat
  echo id_{$device}_ua = $&id
  echo margin_{$device}_mv = $&margin
end

* bias nets
foreach net vbp vr vm vlo vbl vx ta na
  let level = v(xdut.{$net})
  echo {$net}_v = $&level
end
let level = v(ibias)
echo ibias_v = $&level
.endc
.end
