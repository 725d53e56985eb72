* operating point of gilbert_mixer from a bad initial guess
* probe for the characterisation: .nodeset puts SA and SB near VDD and VBP near ground, and the solution the operating point reaches is printed
xdut vdd vddl vddr 0 rfp rfn lop lon ifp ifn ibias sa sb gilbert_mixer
Vsupply vdd 0 {vdd}
Vload vdd vddl 0
Vref vdd vddr 0
Vlop lo_emfp 0 0
Rlop lo_emfp lo_cp {rsrc_ohm}
Clop lo_cp lop 10p
Vlon lo_emfn 0 0
Rlon lo_emfn lo_cn {rsrc_ohm}
Clon lo_cn lon 10p
Rrfp rf_cp 0 {rsrc_ohm}
Crfp rf_cp rfp 10p
Rrfn rf_cn 0 {rsrc_ohm}
Crfn rf_cn rfn 10p
Rload ifp ifn {rload_ohm}
Cifp ifp 0 {cload_f}
Cifn ifn 0 {cload_f}

.nodeset v(sa)=1.4 v(sb)=1.4 v(xdut.vbp)=0.2

.control
set num_threads=1

* default DC iteration limit, then a higher one
* Newton from the guess fails at either limit. With 100 iterations ngspice ends in source stepping, which
* ramps the supplies from zero, and with 5000 it ends in gmin stepping, so both solutions are printed.
foreach limit 100 5000
  option itl1=$limit
  op

  * quad and bleeder currents per side
  let side_a = (@m.xdut.x1.xm3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm4.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  let side_b = (@m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.x1.xm6.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  let bleed_a = @m.xdut.x1.xm7.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let pair_a = @m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let startup = @m.xdut.xms.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
  let supply = -vsupply#branch * 1e3
  echo iqa_{$limit}_ua = $&side_a
  echo iqb_{$limit}_ua = $&side_b
  echo bleed_a_{$limit}_ua = $&bleed_a
  echo pair_a_{$limit}_ua = $&pair_a
  echo ms_{$limit}_ua = $&startup
  echo idd_{$limit}_ma = $&supply

  * nodes
  let level = v(sa)
  echo sa_{$limit}_v = $&level
  let level = v(sb)
  echo sb_{$limit}_v = $&level
  foreach net vbp vr vm vlo vbl vx ta na
    let level = v(xdut.{$net})
    echo {$net}_{$limit}_v = $&level
  end
end
.endc
.end
