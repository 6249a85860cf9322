* transconductor of the ZC-CDTA, XP = gm (VZ - VCM), XN = -gm (VZ - VCM)
.subckt transconductor VDD VSS Z VCM IB VCN XP XN
XMIB_0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMIB_1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMIB_2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMIB_3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_0 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_1 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_2 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_3 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_4 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM5_0 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM5_1 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM5_2 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM5_3 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_0 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_1 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_2 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_3 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XMD5C_0 D5 VR VL5 VL5 sky130_fd_pr__pfet_01v8 W=10 L=0.5
XMD5_0 VL5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMD5C_1 D5 VR VL5 VL5 sky130_fd_pr__pfet_01v8 W=10 L=0.5
XMD5_1 VL5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMD6C_0 D6 VR VL6 VL6 sky130_fd_pr__pfet_01v8 W=10 L=0.5
XMD6_0 VL6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMD6C_1 D6 VR VL6 VL6 sky130_fd_pr__pfet_01v8 W=10 L=0.5
XMD6_1 VL6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMK5C K5 VR KL5 KL5 sky130_fd_pr__pfet_01v8 W=10 L=0.5
XMK5 KL5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMK6C K6 VR KL6 KL6 sky130_fd_pr__pfet_01v8 W=10 L=0.5
XMK6 KL6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXP_0 XP D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXP_1 XP D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXN_0 XN D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXN_1 XN D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMN5C K5 VCN KS5 VSS sky130_fd_pr__nfet_01v8 W=16 L=1
XMN5 KS5 K5 MN5_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMN5_s1 MN5_n1 K5 MN5_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMN5_s2 MN5_n2 K5 MN5_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMN5_s3 MN5_n3 K5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMN6C K6 VCN KS6 VSS sky130_fd_pr__nfet_01v8 W=16 L=1
XMN6 KS6 K6 MN6_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMN6_s1 MN6_n1 K6 MN6_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMN6_s2 MN6_n2 K6 MN6_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMN6_s3 MN6_n3 K6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSPC_0 XP VCN XPS VSS sky130_fd_pr__nfet_01v8 W=16 L=1
XMSP_0 XPS K6 MSP_0_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSP_0_s1 MSP_0_n1 K6 MSP_0_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSP_0_s2 MSP_0_n2 K6 MSP_0_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSP_0_s3 MSP_0_n3 K6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSPC_1 XP VCN XPS VSS sky130_fd_pr__nfet_01v8 W=16 L=1
XMSP_1 XPS K6 MSP_1_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSP_1_s1 MSP_1_n1 K6 MSP_1_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSP_1_s2 MSP_1_n2 K6 MSP_1_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSP_1_s3 MSP_1_n3 K6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSNC_0 XN VCN XNS VSS sky130_fd_pr__nfet_01v8 W=16 L=1
XMSN_0 XNS K5 MSN_0_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSN_0_s1 MSN_0_n1 K5 MSN_0_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSN_0_s2 MSN_0_n2 K5 MSN_0_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSN_0_s3 MSN_0_n3 K5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSNC_1 XN VCN XNS VSS sky130_fd_pr__nfet_01v8 W=16 L=1
XMSN_1 XNS K5 MSN_1_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSN_1_s1 MSN_1_n1 K5 MSN_1_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSN_1_s2 MSN_1_n2 K5 MSN_1_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSN_1_s3 MSN_1_n3 K5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMR VR VR MR_n1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s1 MR_n1 VR MR_n2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s2 MR_n2 VR MR_n3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s3 MR_n3 VR MR_n4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s4 MR_n4 VR MR_n5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s5 MR_n5 VR MR_n6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s6 MR_n6 VR MR_n7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s7 MR_n7 VR MR_n8 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s8 MR_n8 VR MR_n9 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s9 MR_n9 VR MR_n10 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s10 MR_n10 VR MR_n11 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s11 MR_n11 VR MR_n12 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMR_s12 MR_n12 VR VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XMRS VR IB MRS_n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMRS_s1 MRS_n1 IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
.ends
