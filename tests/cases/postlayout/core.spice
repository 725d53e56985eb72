* the stand-in core as if extracted, with R5 and R6 at 2k, so sa and sb sit at 0.75 V
.subckt gilbert_core VDD GND RFP RFN LOP LON IFP IFN VBP SA SB
R1 VDD IFP 1k
R2 VDD IFN 1k
R3 IFP SA 1k
R4 IFN SB 1k
R5 SA GND 2k
R6 SB GND 2k
R7 VBP GND 1k
C1 LOP SA 1p
C2 LON SB 1p
.ends gilbert_core
