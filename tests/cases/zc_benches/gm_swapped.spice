* stand-in: as gm_other with no 25 nA, but XP turns the wrong way, IB tanh((VCM - VZ) / 50 mV)
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RIB IB VSS 1meg
RN N VDD 1meg
RIREF IREF VSS 1meg
BXP VSS XP I = V(IB) / 1meg * tanh((V(VCM) - V(Z)) / 50m)
BXN VSS XN I = -0.8 * V(IB) / 1meg * tanh((V(Z) - V(VCM)) / 30m)
.ends
