* plain common-gate input cell
.subckt input_cell_cg VDD VSS X Y VBP VBN VCN
XMI1_0 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_1 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_2 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_3 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_4 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_5 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_6 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_7 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_8 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_9 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_10 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_11 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_12 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_13 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XMI1_14 X VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
XM1 Y W X X sky130_fd_pr__pfet_01v8 W=160 L=0.5 nf=16
XM2 W W VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
XM3C_0 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_0 Y3 Y M3_0_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_0_s1 M3_0_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_1 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_1 Y3 Y M3_1_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_1_s1 M3_1_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_2 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_2 Y3 Y M3_2_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_2_s1 M3_2_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_3 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_3 Y3 Y M3_3_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_3_s1 M3_3_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_4 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_4 Y3 Y M3_4_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_4_s1 M3_4_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_5 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_5 Y3 Y M3_5_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_5_s1 M3_5_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_6 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_6 Y3 Y M3_6_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_6_s1 M3_6_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_7 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_7 Y3 Y M3_7_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_7_s1 M3_7_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_8 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_8 Y3 Y M3_8_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_8_s1 M3_8_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_9 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_9 Y3 Y M3_9_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_9_s1 M3_9_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3C_10 Y VCN Y3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5
XM3_10 Y3 Y M3_10_n1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XM3_10_s1 M3_10_n1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=3.5
XMSYC_0 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_0 YS VBN MSY_0_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_0_s1 MSY_0_n1 VBN MSY_0_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_0_s2 MSY_0_n2 VBN MSY_0_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_0_s3 MSY_0_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSYC_1 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_1 YS VBN MSY_1_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_1_s1 MSY_1_n1 VBN MSY_1_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_1_s2 MSY_1_n2 VBN MSY_1_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_1_s3 MSY_1_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSYC_2 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_2 YS VBN MSY_2_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_2_s1 MSY_2_n1 VBN MSY_2_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_2_s2 MSY_2_n2 VBN MSY_2_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_2_s3 MSY_2_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSYC_3 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_3 YS VBN MSY_3_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_3_s1 MSY_3_n1 VBN MSY_3_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_3_s2 MSY_3_n2 VBN MSY_3_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_3_s3 MSY_3_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSYC_4 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_4 YS VBN MSY_4_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_4_s1 MSY_4_n1 VBN MSY_4_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_4_s2 MSY_4_n2 VBN MSY_4_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_4_s3 MSY_4_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSYC_5 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_5 YS VBN MSY_5_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_5_s1 MSY_5_n1 VBN MSY_5_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_5_s2 MSY_5_n2 VBN MSY_5_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_5_s3 MSY_5_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSYC_6 Y VCN YS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
XMSY_6 YS VBN MSY_6_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_6_s1 MSY_6_n1 VBN MSY_6_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_6_s2 MSY_6_n2 VBN MSY_6_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMSY_6_s3 MSY_6_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_0 W VBN MIE_0_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_0_s1 MIE_0_n1 VBN MIE_0_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_0_s2 MIE_0_n2 VBN MIE_0_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_0_s3 MIE_0_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_1 W VBN MIE_1_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_1_s1 MIE_1_n1 VBN MIE_1_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_1_s2 MIE_1_n2 VBN MIE_1_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_1_s3 MIE_1_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_2 W VBN MIE_2_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_2_s1 MIE_2_n1 VBN MIE_2_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_2_s2 MIE_2_n2 VBN MIE_2_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_2_s3 MIE_2_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_3 W VBN MIE_3_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_3_s1 MIE_3_n1 VBN MIE_3_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_3_s2 MIE_3_n2 VBN MIE_3_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_3_s3 MIE_3_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_4 W VBN MIE_4_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_4_s1 MIE_4_n1 VBN MIE_4_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_4_s2 MIE_4_n2 VBN MIE_4_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_4_s3 MIE_4_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_5 W VBN MIE_5_n1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_5_s1 MIE_5_n1 VBN MIE_5_n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_5_s2 MIE_5_n2 VBN MIE_5_n3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
XMIE_5_s3 MIE_5_n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
.ends
