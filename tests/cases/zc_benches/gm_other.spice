* stand-in: IB into 1 Mohm. Out of XP, (IB + 25 nA) tanh((VZ - VCM + 5 mV) / 50 mV), and out of
* XN, -0.8 IB tanh((VZ - VCM) / 30 mV)
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RIB IB VSS 1meg
RN N VDD 1meg
RIREF IREF VSS 1meg
BXP VSS XP I = (V(IB) / 1meg + 25n) * tanh((V(Z) - V(VCM) + 5m) / 50m)
BXN VSS XN I = -0.8 * V(IB) / 1meg * tanh((V(Z) - V(VCM)) / 30m)
.ends
