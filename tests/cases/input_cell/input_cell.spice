* input cell with the M2 and M4 feedback pair
.subckt input_cell VDD VSS X Y VBP VBN VCN
XMI1_0 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_1 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_2 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_3 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_4 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_5 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_6 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_7 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_8 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_9 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_10 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_11 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_12 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_13 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XMI1_14 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2
XM1 Y W X X sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=16
XM3C_0 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_0 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_1 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_1 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_2 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_2 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_3 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_3 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_4 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_4 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_5 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_5 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_6 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_6 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_7 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_7 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_8 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_8 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_9 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_9 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM3C_10 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_10 Y3 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XMSYC_0 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_0 YS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSYC_1 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_1 YS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSYC_2 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_2 YS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSYC_3 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_3 YS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSYC_4 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_4 YS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSYC_5 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_5 YS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMSYC_6 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_6 YS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XM2 W W VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XM4C_0 W VCN Y4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM4_0 Y4 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XM4C_1 W VCN Y4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM4_1 Y4 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2
XMIE_0 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMIE_1 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMIE_2 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMIE_3 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMIE_4 W VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
XMCW_0 VSS W VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
XMCW_1 VSS W VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
XMCW_2 VSS W VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
XMCW_3 VSS W VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
.ends
