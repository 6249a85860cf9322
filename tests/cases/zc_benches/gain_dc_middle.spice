* stand-in: a one-pole P path whose element follows a sinh (20 mV, 1 uA), so its pole is lowest
* at zero DC input, and a resonant N path whose element follows a tanh (20 mV, 1 uA), so its Q
* is highest there
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
RP P1 VSS 100
FA VSS A VSP 1
BA A VSS I = 1u * sinh(v(A) / 20m)
CA A VSS 2.5p
GZP VSS Z A VSS 50u
GZCP VSS ZC A VSS 50u

VSN N N1 0
RN N1 VSS 100
FNB VSS D VSN 1
CD D VSS 1p
LD D D1 2.5m
VLD D1 D2 0
BD D2 VSS I = 1u * tanh(v(D2) / 20m)
FZN Z VSS VLD 1
FZCN ZC VSS VLD 1

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
