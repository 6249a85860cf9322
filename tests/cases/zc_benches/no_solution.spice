* stand-in: the P input is a diode-like element that sinks at most 0.3 uA, so the DC point at
* -0.35 uA has no solution, and the paths to Z are those of gain_one_pole
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
BP P1 VSS I = 0.3u * (exp(v(P1) / 25m) - 1)
CP P1 VSS 1p
FA VSS A VSP 1
RA A VSS 20k
CA A VSS 2.5p
GZP VSS Z A VSS 50u
GZCP VSS ZC A VSS 45u

VSN N N1 0
RN N1 VSS 5k
FZN Z VSS VSN 1
FZCN ZC VSS VSN 0.8

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
