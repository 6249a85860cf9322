* transconductor of the ZC-CDTA, XP = gm (VZ - VCM), XN = -gm (VZ - VCM)
.subckt transconductor VDD VSS Z VCM IB XP XN
XMIB_0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMIB_1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMIB_2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMIB_3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_0 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_1 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_2 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XMT_3 T IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
XM5_0 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM5_1 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM5_2 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM5_3 D5 Z T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_0 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_1 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_2 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XM6_3 D6 VCM T VSS sky130_fd_pr__nfet_01v8 W=4 L=1
XMD5_0 D5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMD5_1 D5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMD6_0 D6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMD6_1 D6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXP_0 XP D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXP_1 XP D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXN_0 XN D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMXN_1 XN D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMK5_0 K5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMK5_1 K5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMK6_0 K6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMK6_1 K6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMN5_0 K5 K5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMN5_1 K5 K5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMN6_0 K6 K6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMN6_1 K6 K6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSP_0 XP K6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSP_1 XP K6 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSN_0 XN K5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSN_1 XN K5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
.ends
