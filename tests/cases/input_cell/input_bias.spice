* bias of the input cells
.subckt input_bias VDD VSS IREF VBP VCN VCP
XMNR_0 IREF IREF MNR_0_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_0_s1 MNR_0_n1 IREF MNR_0_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_0_s2 MNR_0_n2 IREF MNR_0_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_0_s3 MNR_0_n3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_1 IREF IREF MNR_1_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_1_s1 MNR_1_n1 IREF MNR_1_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_1_s2 MNR_1_n2 IREF MNR_1_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_1_s3 MNR_1_n3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_2 IREF IREF MNR_2_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_2_s1 MNR_2_n1 IREF MNR_2_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_2_s2 MNR_2_n2 IREF MNR_2_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_2_s3 MNR_2_n3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_3 IREF IREF MNR_3_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_3_s1 MNR_3_n1 IREF MNR_3_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_3_s2 MNR_3_n2 IREF MNR_3_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNR_3_s3 MNR_3_n3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNP VBP IREF MNP_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNP_s1 MNP_n1 IREF MNP_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNP_s2 MNP_n2 IREF MNP_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNP_s3 MNP_n3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMPR VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMPC VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMCT VCN VCN VCB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB VCB VCN MCB_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB_s1 MCB_n1 VCN MCB_n2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB_s2 MCB_n2 VCN MCB_n3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB_s3 MCB_n3 VCN MCB_n4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB_s4 MCB_n4 VCN MCB_n5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB_s5 MCB_n5 VCN MCB_n6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB_s6 MCB_n6 VCN MCB_n7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMCB_s7 MCB_n7 VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4
XMNC VCP IREF MNC_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNC_s1 MNC_n1 IREF MNC_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNC_s2 MNC_n2 IREF MNC_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMNC_s3 MNC_n3 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMPT VCP VCP VPB VDD sky130_fd_pr__pfet_01v8 W=0.5 L=2
XMPB VPB VCP MPB_n1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4
XMPB_s1 MPB_n1 VCP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=4
.ends
