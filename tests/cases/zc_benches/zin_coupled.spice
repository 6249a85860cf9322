* stand-in: P is 4 kohm and N is 6 kohm to VSS, with 10 kohm between them, so a source
* left on at the other input changes the reading
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RP P VSS 4k
RN N VSS 6k
RPN P N 10k
RIREF IREF VSS 1meg
RIB IB VSS 1meg
.ends
