* stand-in: gain_resonant with the R of each tank replaced by a diode-like element of
* 50 mV / (2.5 uA + I) at P and 50 mV / (2.5 uA - I) at N, so Q follows the DC input I
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
RP P1 VSS 100
FPB VSS B VSP 1
CB B VSS 1p
LB B B1 1.6m
VLB B1 B2 0
BB B2 VSS I = 2.5u * (exp(v(B2) / 50m) - 1)
FZP VSS Z VLB 1
FZCP VSS ZC VLB 1

VSN N N1 0
RN N1 VSS 100
FNB VSS D VSN 1
CD D VSS 1p
LD D D1 2.5m
VLD D1 D2 0
BD D2 VSS I = -2.5u * (exp(-v(D2) / 50m) - 1)
FZN Z VSS VLD 1
FZCN ZC VSS VLD 1

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
