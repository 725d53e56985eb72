* gm and drain current of the RF pair of gilbert_mixer at tt, with the bias nets and branch currents
* from the root: SPICE_USERINIT_DIR=FOLDER ngspice -b studies/probes/pair_gm.spice, FOLDER holding the kit's ngspice/spinit as .spiceinit

* The kit's spinit (ngbehavior=hsa) must be the start-up file, as in every signoff run.
* Without it node A reads about 1 mV off the dc bench.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "design/gilbert_mixer/gilbert_mixer.spice"
.temp 27

* conditions of the tt corner
.param vdd=1.5 f_lo=1.845e9 rsrc_ohm=50 lo_dbm=-3 rload_ohm=20e3 cload_f=1e-12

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

* LO off, from the operating point
op
let gm = @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let id = @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let vds = @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vgs = @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let gm_id = gm / id
echo gm_m1_off_ms = $&gm
echo id_m1_off_ma = $&id
echo gm_id_m1_off_per_v = $&gm_id
echo vds_m1_off_v = $&vds
echo vgs_m1_off_v = $&vgs
let level = v(ibias)
echo ibias_off_v = $&level
let current = @m.xdut.xmb4.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo id_mb4_off_ua = $&current
let current = @m.xdut.xmb6.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
echo id_mb6_off_ua = $&current
foreach net vm vbp vlo vx
  let level = v(xdut.{$net})
  echo {$net}_off_v = $&level
end

* LO running, means over the window without its closing point
save all @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmb4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmb6.msky130_fd_pr__pfet_01v8_lvt[id]
run
linearize v(ibias) v(xdut.vm) v(xdut.vbp) v(xdut.vlo) v(xdut.vx) @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmb4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmb6.msky130_fd_pr__pfet_01v8_lvt[id]
let last = length(v(ibias)) - 2
let gm = mean(@m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm][0,last]) * 1e3
let id = mean(@m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id][0,last]) * 1e3
echo gm_m1_on_ms = $&gm
echo id_m1_on_ma = $&id
let level = mean(v(ibias)[0,last])
echo ibias_on_v = $&level
let current = mean(@m.xdut.xmb4.msky130_fd_pr__nfet_01v8_lvt[id][0,last]) * 1e6
echo id_mb4_on_ua = $&current
let current = mean(@m.xdut.xmb6.msky130_fd_pr__pfet_01v8_lvt[id][0,last]) * 1e6
echo id_mb6_on_ua = $&current
foreach net vm vbp vlo vx
  let level = mean(v(xdut.{$net})[0,last])
  echo {$net}_on_v = $&level
end
.endc
.end
