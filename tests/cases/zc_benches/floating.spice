* stand-in: gain_one_pole with an inner node that is fed 1 nA and has only a capacitor to
* VSS, so no DC point exists
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
IF VSS F 1n
CF F VSS 1p

VSP P P1 0
RP P1 VSS 100
FA VSS A VSP 1
RA A VSS 20k
CA A VSS 2.5p
GZP VSS Z A VSS 50u
GZCP VSS ZC A VSS 45u

VSN N N1 0
RN N1 VSS 80k
FZN Z VSS VSN 1
FZCN ZC VSS VSN 0.8

RZ Z VCM 20meg
RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
