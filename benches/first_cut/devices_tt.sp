* Current density and gm/ID of the two lvt devices at tt, for the hand calculation
vgn gn 0 0.65
vdn dn 0 0.4
vgp gp 0 0.75
vdp dp 0 0
vsp sp 0 1.5
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1
xp dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1

.control
set num_threads=1
dc vgn 0.5 0.8 0.025
let id_per_um = -i(vdn) / 10
let gm_id = deriv(-i(vdn)) / -i(vdn)
print v(gn) id_per_um gm_id
dc vgp 1.0 0.6 -0.025
let id_per_um = i(vdp) / 10
let gm_id = -deriv(i(vdp)) / i(vdp)
print v(gp) id_per_um gm_id
.endc
.end
