* stand-in: out of XP, IB tanh((VZ - VCM) / 50 mV) through a lag of 0.5 pF on a conductance of
* 1 uS x IB / 0.35 uA, so 0.5 us at IB = 0.35 uA. Out of XN, -0.8 IB tanh((VZ - VCM) / 30 mV)
* through 1 Mohm and 0.2 pF. N sits at 1.5 V behind 1 Mohm, and there XP carries 5.05 nA more and
* XN 5.05 nA less, each 20 nA/V less for every volt the pin is held above 1.5 V.
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RIB IB VSS 1meg
RIREF IREF VSS 1meg
VNL NL VSS 1.5
RN N NL 1meg

BAP VSS AP I = V(IB) / 1meg * tanh((V(Z) - V(VCM)) / 50m)
BGP AP VSS I = V(AP) * V(IB) / 0.35 * 1u
CAP AP VSS 0.5p
BXP VSS XP I = V(AP) * V(IB) / 0.35 * 1u + 5.05n - 20n * (V(XP) - 1.5)

BAN VSS AN I = -0.8 * V(IB) / 1meg * tanh((V(Z) - V(VCM)) / 30m)
RAN AN VSS 1meg
CAN AN VSS 0.2p
BXN VSS XN I = V(AN) * 1u - 5.05n - 20n * (V(XN) - 1.5)
.ends
