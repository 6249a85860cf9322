* stand-in: P is 5 kohm in series with 50 uH, N is 8 kohm parallel with 2 pF
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RP P P1 5k
LP P1 VSS 50u
RN N VSS 8k
CN N VSS 2p
RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
