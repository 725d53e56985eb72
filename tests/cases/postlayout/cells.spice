* resistor stand-in for the block: sa and sb at 0.5 V, vr at 1.0 V, vm at 0.5 V, 80 uA in the reference, 1.58 mA from the supply
.subckt gilbert_core VDD GND RFP RFN LOP LON IFP IFN VBP SA SB
R1 VDD IFP 1k
R2 VDD IFN 1k
R3 IFP SA 1k
R4 IFN SB 1k
R5 SA GND 1k
R6 SB GND 1k
R7 VBP GND 1k
C1 LOP SA 1p
C2 LON SB 1p
.ends gilbert_core
.subckt gilbert_mixer VDD VDDL VDDR GND RFP RFN LOP LON IFP IFN IBIAS SA SB
RREF VDDR IBIAS 8.75k
RI IBIAS GND 10k
RR VDDL VR 1k
RM VR VM 1k
xcore VDDL GND RFP RFN LOP LON IFP IFN VM SA SB gilbert_core
.ends gilbert_mixer
