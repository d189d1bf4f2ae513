* ota stand-in: ideal amplifier, gain 1e5, poles at 1 kHz, 5 MHz and 10 MHz, zero output impedance

.subckt ota INP INN OUT IB IB2 VDD VSS
Rib IB VSS 100k
Rib2 IB2 VSS 100k
G1 VSS P1 INP INN 1m
R1 P1 VSS 100meg
C1 P1 VSS 1.5915494309e-12
E2 Q2 VSS P1 VSS 1
R2 Q2 P2 1k
C2 P2 VSS 3.1830988618e-11
E3 Q3 VSS P2 VSS 1
R3 Q3 P3 1k
C3 P3 VSS 1.5915494309e-11
E4 OUT VSS P3 VSS 1
.ends ota
