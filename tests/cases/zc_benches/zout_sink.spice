* stand-in: Z is 4.7 Mohm to VCM and sinks 7 nA, XP has 2.5 Mohm and XN 6 Mohm to VSS
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RZ Z VCM 4.7meg
IZ Z VSS 7n

RP P VSS 5k
RN N VSS 5k
RIREF IREF VSS 1meg
RIB IB VSS 1meg
RXP XP VSS 2.5meg
RXN XN VSS 6meg
.ends
