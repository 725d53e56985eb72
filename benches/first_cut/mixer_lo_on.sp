* Whole mixer with the LO running, the first-cut check of doc/first_cut.md
.param f_lo=1.845e9 f_rf=1.85e9 rf_amp=0.005 lo_amp=0.316
vdd vdd 0 1.5
ibias vdd ibias 140u
vrfp rfp_s 0 sin(0 {rf_amp} {f_rf})
vrfn rfn_s 0 sin(0 {-rf_amp} {f_rf})
rrfp rfp_s rfp_c 50
rrfn rfn_s rfn_c 50
crfp rfp_c rfp 10p
crfn rfn_c rfn 10p
vlop lop_s 0 sin(0 {lo_amp} {f_lo})
vlon lon_s 0 sin(0 {-lo_amp} {f_lo})
rlop lop_s lop_c 50
rlon lon_s lon_c 50
clop lop_c lop 10p
clon lon_c lon 10p
rload ifp ifn 20k
cifp ifp 0 1p
cifn ifn 0 1p
xdut vdd 0 rfp rfn lop lon ifp ifn ibias sa sb gilbert_mixer
.tran {1/f_lo/48} 240n 0 {1/f_lo/48}
.control
set num_threads=1
op
print i(vdd) v(sa) v(ifp) v(ifn) v(xdut.vbp) v(xdut.vlo) v(rfp) v(xdut.vx)
run
meas tran idd0 avg i(vdd) from=40n to=240n
meas tran vsa0 avg v(sa) from=40n to=240n
meas tran vifp0 avg v(ifp) from=40n to=240n
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let vd = v(ifp)-v(ifn)
meas tran vdc avg vd from=40n to=240n
meas tran idd avg i(vdd) from=40n to=240n
meas tran vsa avg v(sa) from=40n to=240n
fourier 5e6 vd
.endc
.end
