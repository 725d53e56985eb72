* Resistors and sources with the ports of gilbert_mixer, for a hand check of the dc chain
* IF: 1.5 kohm from VDDL to each IF net and sinks of 300 and 340 uA, so VDDL carries 640 uA and the
* IF common mode is 1.5 - 1.5k * 320u = 1.02 V whatever the bench's load between IFP and IFN.
* SA and SB: dividers from VDD of 2k over 1k (0.5 V, 0.5 mA) and 3k over 1k (0.375 V, 0.375 mA).
* VM: 200k over 100k from VDD (0.5 V, 5 uA). VR: 199.4012k over 100k (0.501 V, 5.01 uA), so VR - VM is +1 mV.
* IBIAS: 13.75k from VDDR over 5k, so the reference carries 80 uA.
* VDD then supplies 0.64 + 0.5 + 0.375 + 0.005 + 0.00501 + 0.08 mA = 1.60501 mA.
.subckt gilbert_mixer VDD VDDL VDDR GND RFP RFN LOP LON IFP IFN IBIAS SA SB
rlp VDDL IFP 1.5k
rln VDDL IFN 1.5k
iqp IFP GND 300u
iqn IFN GND 340u
rsa1 VDD SA 2k
rsa2 SA GND 1k
rsb1 VDD SB 3k
rsb2 SB GND 1k
rvm1 VDD VM 200k
rvm2 VM GND 100k
rvr1 VDD VR 199.4012k
rvr2 VR GND 100k
rref VDDR IBIAS 13.75k
rbias IBIAS GND 5k
rrfp RFP GND 1k
rrfn RFN GND 1k
rlop LOP GND 1k
rlon LON GND 1k
.ends
