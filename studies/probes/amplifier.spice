* saturation margins of the VBP amplifier of gilbert_mixer
* probe for the amplifier's range: vds - vdsat of its devices and VR - VM at the LO-off operating point, and as means over the dc bench's window with the LO running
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

* same LO level, start, settling and window as the dc bench
.param a_lo={sqrt(8*2*rsrc_ohm*1e-3*pow(10, lo_dbm/10))/2}
.nodeset v(sa)=0.35 v(sb)=0.35 v(ifp)=1.07 v(ifn)=1.07 v(xdut.vr)=0.35
.param t_step={1/(48*f_lo)} t_settle=332n t_stop={t_settle+37/f_lo}
.tran {t_step} {t_stop} {t_settle} {t_step}

.control
set num_threads=1
set nfets = ( xma3 xma4 xma6 xma9 xms )
set pfets = ( xma1 xma2 xma5 xma7 xma8 )
set nets = ( vbp vr vm ta na ao tb )

* LO off, from the operating point
op
foreach device $nfets
  set path = xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt
  let vds = @m.{$path}[vds]
  let vdsat = @m.{$path}[vdsat]
  let id = @m.{$path}[id] * 1e6
  let margin = (abs(vds) - abs(vdsat)) * 1e3
  echo vds_{$device}_off_v = $&vds
  echo vdsat_{$device}_off_v = $&vdsat
  echo id_{$device}_off_ua = $&id
  echo margin_{$device}_off_mv = $&margin
end
foreach device $pfets
  set path = xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt
  let vds = @m.{$path}[vds]
  let vdsat = @m.{$path}[vdsat]
  let id = @m.{$path}[id] * 1e6
  let margin = (abs(vds) - abs(vdsat)) * 1e3
  echo vds_{$device}_off_v = $&vds
  echo vdsat_{$device}_off_v = $&vdsat
  echo id_{$device}_off_ua = $&id
  echo margin_{$device}_off_mv = $&margin
end
foreach net $nets
  let level = v(xdut.{$net})
  echo {$net}_off_v = $&level
end
let error = (v(xdut.vr) - v(xdut.vm)) * 1e3
echo vr_vm_off_mv = $&error
let capacitance = @m.xdut.xmc.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e12
echo mc_off_pf = $&capacitance

* LO running, as time-weighted means over the dc bench's window
foreach device $nfets
  set path = xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt
  save @m.{$path}[vds] @m.{$path}[vdsat]
end
foreach device $pfets
  set path = xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt
  save @m.{$path}[vds] @m.{$path}[vdsat]
end
foreach net $nets
  save v(xdut.{$net})
end
run
let window = time[length(time) - 1] - time[0]
foreach device $nfets
  set path = xdut.{$device}.msky130_fd_pr__nfet_01v8_lvt
  let trace = abs(@m.{$path}[vds]) - abs(@m.{$path}[vdsat])
  let total = integ(trace)
  let margin = total[length(total) - 1] / window * 1e3
  let least = vecmin(trace) * 1e3
  echo margin_{$device}_on_mv = $&margin
  echo least_{$device}_on_mv = $&least
end
foreach device $pfets
  set path = xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt
  let trace = abs(@m.{$path}[vds]) - abs(@m.{$path}[vdsat])
  let total = integ(trace)
  let margin = total[length(total) - 1] / window * 1e3
  let least = vecmin(trace) * 1e3
  echo margin_{$device}_on_mv = $&margin
  echo least_{$device}_on_mv = $&least
end
foreach net $nets
  let total = integ(v(xdut.{$net}))
  let level = total[length(total) - 1] / window
  echo {$net}_on_v = $&level
end
let total = integ(v(xdut.vr) - v(xdut.vm))
let error = total[length(total) - 1] / window * 1e3
echo vr_vm_on_mv = $&error
.endc
.end
