* run at tt, 1.5 V, 27 C
.temp 27
.param vdd=1.5
.param f_rf=38000000.0
.param f_lo=37000000.0
.param rsrc_ohm=50
.include cells.spice
xdut vdd vddl vddr 0 rfp rfn lop lon ifp ifn ibias sa sb gilbert_mixer
Vsupply vdd 0 {vdd}
Vload vdd vddl 0
Vref vdd vddr 0
Vlop lop 0 sin(0 0.1 {f_lo})
Vlon lon 0 sin(0 -0.1 {f_lo})
Rrfp rfp 0 {rsrc_ohm}
Rrfn rfn 0 {rsrc_ohm}
.param t_step={1/(8*f_lo)} t_settle=10n t_stop={t_settle+37/f_lo}
.tran {t_step} {t_stop} {t_settle} {t_step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata dc_off.txt vsupply#branch vload#branch vref#branch v(sa) v(sb) v(ifp) v(ifn) v(xdut.vr) v(xdut.vm)
run
linearize vsupply#branch vload#branch vref#branch v(sa) v(sb) v(ifp) v(ifn) v(xdut.vr) v(xdut.vm)
wrdata dc_on.txt vsupply#branch vload#branch vref#branch v(sa) v(sb) v(ifp) v(ifn) v(xdut.vr) v(xdut.vm)
.endc
.end
