* Ideal mixer after a cubic input stage, with the ports of the gilbert_mixer symbol, for the hand check of conv
* x = v(rfp) - v(rfn), y = a1 x + a3 x^3, v(ifp) - v(ifn) = 2 y cos(2 pi f_lo t)
* Each RF pin sees rin to ground, so the pins take a known share of the source EMF.
* The other pins have resistors to ground only to give every node a DC path.
.subckt gilbert_mixer VDD VDDL VDDR GND RFP RFN LOP LON IFP IFN IBIAS SA SB
.param a1=4 a3=-16 rin=200
rinp RFP GND {rin}
rinn RFN GND {rin}
bstage Y GND v = {a1}*v(RFP,RFN) + {a3}*v(RFP,RFN)*v(RFP,RFN)*v(RFP,RFN)
bifp IFP GND v = v(Y,GND)*cos(2*pi*{f_lo}*time)
bifn IFN GND v = -v(Y,GND)*cos(2*pi*{f_lo}*time)
rlop LOP GND 1k
rlon LON GND 1k
rref VDDR IBIAS 1k
rbias IBIAS GND 1k
rsa SA GND 1k
rsb SB GND 1k
.ends
