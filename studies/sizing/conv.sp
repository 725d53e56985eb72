* Two-tone probe of the sizing attempts: one tone level, window of 400 ns after t_settle
.include attempt.sp
.include circuit.sp
.param f_lo=1.845e9 f_if=5e6 f_rf={f_lo+f_if} f_rf2={f_lo+1.5*f_if} rsrc=50
.param tone_dbm=-40 a_rf={sqrt(8*2*rsrc*1e-3*pow(10,tone_dbm/10))/2}
.param a_lo={sqrt(8*2*rsrc*1e-3*pow(10,-3/10))/2} cc=10p
.param t_step={1/(48*f_lo)} t_settle=300n t_stop={t_settle+400n}
vsupply vdd 0 1.5
vload vdd vddl 0
ibias vdd ibias {ibias_ua*1u}
v1p m1p 0 sin(0 {a_rf} {f_rf})
v2p emfp m1p sin(0 {a_rf} {f_rf2})
v1n m1n 0 sin(0 {-a_rf} {f_rf})
v2n emfn m1n sin(0 {-a_rf} {f_rf2})
rsp emfp rcp {rsrc}
rsn emfn rcn {rsrc}
ccp rcp rfp {cc}
ccn rcn rfn {cc}
vlop lemp 0 sin(0 {a_lo} {f_lo})
vlon lemn 0 sin(0 {-a_lo} {f_lo})
rlp lemp lcp {rsrc}
rln lemn lcn {rsrc}
clp lcp lop {cc}
cln lcn lon {cc}
rload ifp ifn 20k
cifp ifp 0 1p
cifn ifn 0 1p
x1 vdd vddl 0 rfp rfn lop lon ifp ifn ibias sa sb pmix
.tran {t_step} {t_stop} {t_settle} {t_step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(emfp) v(emfn) vload#branch vsupply#branch v(sa) v(sb)
wrdata upper.txt v(ifp)-v(ifn) v(rfp)-v(rfn) v(emfp)-v(emfn) vload#branch vsupply#branch v(sa) v(sb) v(ifp)+v(ifn)
.endc
.end
