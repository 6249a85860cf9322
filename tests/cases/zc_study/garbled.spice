* a device line cut short after its first net
.subckt broken VDD VSS D
XM D
.ends
