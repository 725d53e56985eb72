* four devices on net A behind a small resistor network, and couplings to B and G1
.subckt cell A B G1 G2 G3 G4
X1 A__2 G1__1 B B__1 nfet w=1 l=0.35
X2 A__3 G2 B B__2 nfet w=1 l=0.35
X3 A__1 G3 B B__3 nfet w=1 l=0.35
X4 A G4 B B nfet w=1 l=0.35
R1 A A__1 10
R2 A__1 A__2 20
R3 A__1 A__3 40
R4 A__1 A__3 40
R5 A__9 A__8 5
C1 A B 1f
C2 A__2 B__1 2e-15
C3 B G1__1 0.5f
C4 A A__2 9f
.ends cell
