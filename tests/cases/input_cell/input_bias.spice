* bias of the input cells
.subckt input_bias VDD VSS IREF VBP VCN VCP
XMNR_0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNR_1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNR_2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNR_3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNP VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMPR VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMPC VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMCT VCN VCN VCB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB VCB VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=16
XMNC VCP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMPT VCP VCP VPB VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2
XMPB VPB VCP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4
.ends
