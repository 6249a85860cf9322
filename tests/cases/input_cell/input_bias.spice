* bias of the input cells
.subckt input_bias VDD VSS IREF VBP VCN
XMNR_0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNR_1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNR_2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNR_3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNP_0 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMNP_1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMPR_0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XMPR_1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XMPC_0 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XMPC_1 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8
XMCT VCN VCN VCB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB VCB VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8
.ends
