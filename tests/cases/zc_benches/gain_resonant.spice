* stand-in: Iz = Ip and Iz = -In through second-order low-passes, the current in the L of a
* parallel C and series L-R, with f0 = 3.98 MHz and Q = 2 at P and f0 = 3.18 MHz and Q = 1 at N
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
RP P1 VSS 100
FPB VSS B VSP 1
CB B VSS 1p
LB B B1 1.6m
VLB B1 B2 0
RB B2 VSS 20k
FZP VSS Z VLB 1
FZCP VSS ZC VLB 1

VSN N N1 0
RN N1 VSS 100
FNB VSS D VSN 1
CD D VSS 1p
LD D D1 2.5m
VLD D1 D2 0
RD D2 VSS 50k
FZN Z VSS VLD 1
FZCN ZC VSS VLD 1

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
