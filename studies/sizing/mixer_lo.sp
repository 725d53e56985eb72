* The same mixer with the faster quad gate bias of attempts W and X (RO and RX in res_high_po, four times the stack current)
.subckt pmix vdd vddl gnd rfp rfn lop lon ifp ifn ibias sa sb
XM1 sa rfp gnd gnd sky130_fd_pr__nfet_01v8_lvt L=0.35 W={w1} nf={nf1}
XM2 sb rfn gnd gnd sky130_fd_pr__nfet_01v8_lvt L=0.35 W={w1} nf={nf1}
XM3 ifp lop sa gnd sky130_fd_pr__nfet_01v8_lvt L={lq} W={wq} nf={nfq}
XM4 ifn lon sa gnd sky130_fd_pr__nfet_01v8_lvt L={lq} W={wq} nf={nfq}
XM5 ifp lon sb gnd sky130_fd_pr__nfet_01v8_lvt L={lq} W={wq} nf={nfq}
XM6 ifn lop sb gnd sky130_fd_pr__nfet_01v8_lvt L={lq} W={wq} nf={nfq}
XM7 sa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L={l7} W={w7} nf={nf7}
XM8 sb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L={l7} W={w7} nf={nf7}
XRL1a ifp vddl gnd sky130_fd_pr__res_high_po W=2.85 L={lrl}
XRL1b ifp vddl gnd sky130_fd_pr__res_high_po W=2.85 L={lrl}
XRL2a ifn vddl gnd sky130_fd_pr__res_high_po W=2.85 L={lrl}
XRL2b ifn vddl gnd sky130_fd_pr__res_high_po W=2.85 L={lrl}
XMB1 ibias ibias gnd gnd sky130_fd_pr__nfet_01v8_lvt L=0.35 W={wb1} nf=1
XRB1 rfp ibias gnd sky130_fd_pr__res_high_po W=0.69 L={lrb}
XRB2 rfn ibias gnd sky130_fd_pr__res_high_po W=0.69 L={lrb}
XMB2 vbl ibias gnd gnd sky130_fd_pr__nfet_01v8_lvt L=0.35 W={wb2} nf=1
XMB3 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L={l7} W={wb3} nf=1
XMB4 vlo vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L={l7} W={wb4} nf=1
XMB5 vlo vlo vx gnd sky130_fd_pr__nfet_01v8_lvt L={lq} W={wb5} nf=4
XRX vx gnd gnd sky130_fd_pr__res_high_po W=0.69 L={lrx}
XRO1 lop vlo gnd sky130_fd_pr__res_high_po W=0.69 L={lro}
XRO2 lon vlo gnd sky130_fd_pr__res_high_po W=0.69 L={lro}
XMR2 vr ibias gnd gnd sky130_fd_pr__nfet_01v8_lvt L=0.35 W={wr2} nf=1
XMR3 vr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L={l7} W={wr3} nf=1
XRS1 sa vm gnd sky130_fd_pr__res_xhigh_po W=0.69 L={lrs}
XRS2 sb vm gnd sky130_fd_pr__res_xhigh_po W=0.69 L={lrs}
XMA1 na vr ta vdd sky130_fd_pr__pfet_01v8_lvt L={la} W={wa} nf=1
XMA2 vbp vm ta vdd sky130_fd_pr__pfet_01v8_lvt L={la} W={wa} nf=1
XMA3 na na gnd gnd sky130_fd_pr__nfet_01v8_lvt L={lan} W={wan} nf=1
XMA4 vbp na gnd gnd sky130_fd_pr__nfet_01v8_lvt L={lan} W={wan} nf=1
XMA5 ta vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L={l7} W={wat} nf=1
XMS vdd vm vbp gnd sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1
.ends
