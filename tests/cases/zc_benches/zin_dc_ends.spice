* stand-in: each input is a diode-like element in series with 50 uH at P and 80 uH at N,
* with a small-signal resistance of 2.5 mV / (0.5 uA + I) at P and 2.5 mV / (0.5 uA - I)
* at N, I being the DC input
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
BP P P1 I = 0.5u * (exp(v(P, P1) / 2.5m) - 1)
LP P1 VSS 50u

BN N N1 I = -0.5u * (exp(-v(N, N1) / 2.5m) - 1)
LN N1 VSS 80u

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
