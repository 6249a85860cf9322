* stand-in: Iz = Ip - In with no pole below 10 GHz, so the gain never falls by 3 dB
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
RP P1 VSS 10
FZP VSS Z VSP 1
FZCP VSS ZC VSP 1

VSN N N1 0
RN N1 VSS 10
FZN Z VSS VSN 1
FZCN ZC VSS VSN 1

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
