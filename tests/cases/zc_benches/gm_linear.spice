* stand-in: XP and XN are linear in VZ - VCM (10 uS at every IB), so the slope never falls
* 10 % and the linear range has no edge
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RIB IB VSS 1meg
RN N VDD 1meg
RIREF IREF VSS 1meg
GXP XP VSS Z VCM 10u
GXN VSS XN Z VCM 10u
.ends
