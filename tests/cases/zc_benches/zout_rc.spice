* stand-in: Z is 20 Mohm parallel with 5 pF to VCM, and the DC current out of Z is
* 0.01 I(IREF) + 0.04 I(IB) + 10 nA/V times V(VCM). XP has 30 Mohm to VSS and XN 12 Mohm to VDD.
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RZ Z VCM 20meg
CZ Z VCM 5p

VSREF IREF IREF1 0
RIREF IREF1 VSS 1meg
FREF VSS Z VSREF 0.01
VSIB IB IB1 0
RIB IB1 VSS 1meg
FIB VSS Z VSIB 0.04
GCM VSS Z VCM VSS 10n

VSP P P1 0
RP P1 VSS 5k
FZP VSS Z VSP 1
VSN N N1 0
RN N1 VSS 5k
FZN Z VSS VSN 1
RXP XP VSS 30meg
RXN XN VDD 12meg
.ends
