* stand-in: 1 Mohm from VDD to VSS, IREF and IB each into 1 Mohm, and 20 nA from VDD out of XP;
* XN sinks 30 nA to VSS, which the supply does not carry
.subckt zc_cdta VDD VSS P N Z ZC XP XN IREF IB VCM
RDD VDD VSS 1meg
RIREF IREF VSS 1meg
RIB IB VSS 1meg
IXP VDD XP 20n
IXN XN VSS 30n
.ends
