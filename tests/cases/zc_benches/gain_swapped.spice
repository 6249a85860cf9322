* stand-in: every sense swapped, Iz = -Ip through one pole at 39.8 MHz, Iz = +In with the
* 1 pF source and the 8 kohm N input setting 19.9 MHz, and Izc = -Iz
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
VSP P P1 0
RP P1 VSS 100
FA VSS A VSP 1
RA A VSS 20k
CA A VSS 0.2p
GZP Z VSS A VSS 50u
GZCP VSS ZC A VSS 50u

VSN N N1 0
RN N1 VSS 8k
FZN VSS Z VSN 1
FZCN ZC VSS VSN 1

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
