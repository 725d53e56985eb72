* gilbert_core with the LO running: ideal loads and bias, settling plus 37 LO periods
.param vdd=1.5 f_lo=1.845e9 f_rf=1.85e9 rsrc=50 rl=1.6k
.param v_rf_bias=0.67 v_lo_bias=1.0 v_bp=0.73
.param lo_amp=0.316 rf_amp=0.01
.param t_lo={1/f_lo} t_settle=40n t_stop={t_settle + 37/f_lo}

vdd vdd 0 {vdd}
vbp vbp 0 {v_bp}

* RF: differential 50 ohm sides on an ideal gate bias
vrfp rfp_src rf_mid sin(0 {rf_amp} {f_rf})
vrfn rfn_src rf_mid sin(0 {-rf_amp} {f_rf})
vrfb rf_mid 0 {v_rf_bias}
rrfp rfp_src rfp {rsrc}
rrfn rfn_src rfn {rsrc}

* LO: sine from 50 ohm sides on the quad bias
vlop lop_src lo_mid sin(0 {lo_amp} {f_lo})
vlon lon_src lo_mid sin(0 {-lo_amp} {f_lo})
vlob lo_mid 0 {v_lo_bias}
rlop lop_src lop {rsrc}
rlon lon_src lon {rsrc}

* ideal loads
rlp vdd ifp {rl}
rln vdd ifn {rl}
cifp ifp 0 1p
cifn ifn 0 1p

xdut vdd 0 rfp rfn lop lon ifp ifn vbp sa sb gilbert_core

.tran {t_lo/48} {t_stop} 0 {t_lo/48}
.meas tran idd avg i(vdd) from={t_settle} to={t_stop}
.meas tran vif avg par('v(ifp)-v(ifn)') from={t_settle} to={t_stop}
.meas tran va avg v(sa) from={t_settle} to={t_stop}

.control
set num_threads=1
run
rusage totaltime
.endc
.end
