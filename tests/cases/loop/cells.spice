* a two-pole loop broken at XMA6's gate: 40 dB at DC, poles at 1 MHz and 100 MHz
* Rin gives the gate a finite input, as a MOS gate has, which loads the 1 kohm source by 0.1 %
.subckt transconductor out in
Rin in 0 1meg
G1 out 0 in 0 1m
R1 out 0 100k
C1 out 0 1.5915p
.ends transconductor
.subckt gilbert_mixer ref
XMA6 VBP AO transconductor
E1 X 0 VBP 0 1
R2 X AO 1k
C2 AO 0 1.5915p
.ends gilbert_mixer
