* stand-in: each input is 1 kohm in series with -2 kohm, which is shunted by 64 uH at P and
* by 5 uF at N, so Re Zin is negative above about 5 MHz at P and below about 16 Hz at N
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RP P P1 1k
GP P1 VSS P1 VSS -0.5m
LP P1 VSS 64u

RN N N1 1k
GN N1 VSS N1 VSS -0.5m
CN N1 VSS 5u

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
