* stand-in: one-pole paths whose pole is set by a diode-like element of 50 mV / (2.5 uA + I)
* at P and 50 mV / (2.5 uA - I) at N in parallel with 2.5 pF, I being the DC input
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
RP P1 VSS 100
FA VSS A VSP 1
BA A VSS I = 2.5u * (exp(v(A) / 50m) - 1)
CA A VSS 2.5p
GZP VSS Z A VSS 50u
GZCP VSS ZC A VSS 50u

VSN N N1 0
RN N1 VSS 100
FB VSS B VSN 1
BB B VSS I = -2.5u * (exp(-v(B) / 50m) - 1)
CB B VSS 2.5p
GZN Z VSS B VSS 50u
GZCN ZC VSS B VSS 50u

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
