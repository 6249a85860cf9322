* stand-in: out of XP, (IB - 0.1 uA) tanh((VZ - VCM) / 50 mV), which turns the wrong way at the
* bottom of the IB range only, and XN as in gm_other
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RIB IB VSS 1meg
RN N VDD 1meg
RIREF IREF VSS 1meg
BXP VSS XP I = (V(IB) / 1meg - 0.1u) * tanh((V(Z) - V(VCM)) / 50m)
BXN VSS XN I = -0.8 * V(IB) / 1meg * tanh((V(Z) - V(VCM)) / 30m)
.ends
