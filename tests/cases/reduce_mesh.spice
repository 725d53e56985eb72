* two devices on net A with a weak bypass between them, and one device on B behind a single weak resistor
.subckt cell A B G1 G2 G3
X1 A__2 G1 B B nfet w=1 l=0.35
X2 A__3 G2 B B nfet w=1 l=0.35
X3 B__1 G3 A A nfet w=1 l=0.35
R1 A A__1 5
R2 A__1 A__2 5
R3 A A__3 10
R4 A__2 A__3 1e5
R5 B B__1 1e6
C1 A__2 B 1f
.ends cell
