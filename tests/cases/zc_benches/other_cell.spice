* a netlist without zc_cdta
.subckt zc_cdtb VDD VSS P N Z ZC XP XN IREF IB VCM
RP P VSS 5k
RN N VSS 5k
.ends
