* stand-in: IB into 1 Mohm. Out of XP, IB tanh((VZ - VCM - 5 mV) / 50 mV) + 3 nA, and out of
* XN, -(0.8 IB + 20 nA) tanh((VZ - VCM) / 30 mV) - 2 nA
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RIB IB VSS 1meg
RN N VDD 1meg
RIREF IREF VSS 1meg
BXP VSS XP I = V(IB) / 1meg * tanh((V(Z) - V(VCM) - 5m) / 50m) + 3n
BXN VSS XN I = -(0.8 * V(IB) / 1meg + 20n) * tanh((V(Z) - V(VCM)) / 30m) - 2n
RZ Z VCM 20meg
.ends
