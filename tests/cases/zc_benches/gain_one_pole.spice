* stand-in: Iz = Ip through one pole at 3.18 MHz and Iz = -In flat, so the 1 pF source
* and the 80 kohm N input set the N bandwidth, Izc = 0.9 Iz from P and 0.8 Iz from N
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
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

RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
