* Ideal mixer after a cubic stage with a weak memory term, with the ports of the gilbert_mixer symbol, for the hand check of the IM3 sidebands in conv
* x = v(rfp) - v(rfn), y = a1 x + a3 x^3 + b env xf, v(ifp) - v(ifn) = 2 y cos(2 pi f_lo t)
* env is x^2 through an RC low-pass with its pole at the 7.5 MHz tone spacing, as a bias loop would follow the envelope.
* xf is x through an RC low-pass with its pole at 1.85 GHz, 45 degrees at RF. Without that phase the two sidebands
* would read the same IIP3.
.subckt gilbert_mixer VDD VDDL VDDR GND RFP RFN LOP LON IFP IFN IBIAS SA SB
.param a1=4 a3=-16 b=10 rin=200 r_env=1000 c_env=21.22e-12 r_rf=1000 c_rf=86.03e-15
rinp RFP GND {rin}
rinn RFN GND {rin}
bsquare SQ GND v = v(RFP,RFN)*v(RFP,RFN)
renv SQ ENV {r_env}
cenv ENV GND {c_env}
bcopy XC GND v = v(RFP,RFN)
rrf XC XF {r_rf}
crf XF GND {c_rf}
bstage Y GND v = {a1}*v(RFP,RFN) + {a3}*v(RFP,RFN)*v(RFP,RFN)*v(RFP,RFN) + {b}*v(ENV)*v(XF)
bifp IFP GND v = v(Y,GND)*cos(2*pi*{f_lo}*time)
bifn IFN GND v = -v(Y,GND)*cos(2*pi*{f_lo}*time)
rlop LOP GND 1k
rlon LON GND 1k
rref VDDR IBIAS 1k
rbias IBIAS GND 1k
rsa SA GND 1k
rsb SB GND 1k
.ends
