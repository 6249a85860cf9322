v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZC-CDTA bias, VBP, VCN and VCP from the reference at IREF} -160 -400 0 0 0.6 0.6 {}
T {reference diode, 4 units} -160 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR_0
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IREF}
N 20 0 50 0 {}
C {devices/lab_pin.sym} 50 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 -30 20 -60 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=IREF}
N 20 30 20 60 {}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=MNR_0_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNR_0_s1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=IREF}
N 220 0 250 0 {}
C {devices/lab_pin.sym} 250 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 220 -30 220 -60 {}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l7 sig_type=std_logic lab=MNR_0_n1}
N 220 30 220 60 {}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 sig_type=std_logic lab=MNR_0_n2}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNR_0_s2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=IREF}
N 420 0 450 0 {}
C {devices/lab_pin.sym} 450 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 420 -30 420 -60 {}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l11 sig_type=std_logic lab=MNR_0_n2}
N 420 30 420 60 {}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=MNR_0_n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNR_0_s3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=IREF}
N 620 0 650 0 {}
C {devices/lab_pin.sym} 650 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 620 -30 620 -60 {}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l15 sig_type=std_logic lab=MNR_0_n3}
N 620 30 620 60 {}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNR_1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=IREF}
N 820 0 850 0 {}
C {devices/lab_pin.sym} 850 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 820 -30 820 -60 {}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l19 sig_type=std_logic lab=IREF}
N 820 30 820 60 {}
C {devices/lab_pin.sym} 820 60 0 1 {name=l20 sig_type=std_logic lab=MNR_1_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNR_1_s1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=IREF}
N 1020 0 1050 0 {}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1020 -30 1020 -60 {}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l23 sig_type=std_logic lab=MNR_1_n1}
N 1020 30 1020 60 {}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l24 sig_type=std_logic lab=MNR_1_n2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNR_1_s2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=IREF}
N 1220 0 1250 0 {}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1220 -30 1220 -60 {}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l27 sig_type=std_logic lab=MNR_1_n2}
N 1220 30 1220 60 {}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l28 sig_type=std_logic lab=MNR_1_n3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNR_1_s3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=IREF}
N 1420 0 1450 0 {}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1420 -30 1420 -60 {}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l31 sig_type=std_logic lab=MNR_1_n3}
N 1420 30 1420 60 {}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNR_2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=IREF}
N 1620 0 1650 0 {}
C {devices/lab_pin.sym} 1650 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1620 -30 1620 -60 {}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l35 sig_type=std_logic lab=IREF}
N 1620 30 1620 60 {}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l36 sig_type=std_logic lab=MNR_2_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNR_2_s1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=IREF}
N 1820 0 1850 0 {}
C {devices/lab_pin.sym} 1850 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1820 -30 1820 -60 {}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l39 sig_type=std_logic lab=MNR_2_n1}
N 1820 30 1820 60 {}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l40 sig_type=std_logic lab=MNR_2_n2}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNR_2_s2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l41 sig_type=std_logic lab=IREF}
N 2020 0 2050 0 {}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 2020 -30 2020 -60 {}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l43 sig_type=std_logic lab=MNR_2_n2}
N 2020 30 2020 60 {}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l44 sig_type=std_logic lab=MNR_2_n3}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MNR_2_s3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l45 sig_type=std_logic lab=IREF}
N 2220 0 2250 0 {}
C {devices/lab_pin.sym} 2250 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 2220 -30 2220 -60 {}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l47 sig_type=std_logic lab=MNR_2_n3}
N 2220 30 2220 60 {}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNR_3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l49 sig_type=std_logic lab=IREF}
N 2420 0 2450 0 {}
C {devices/lab_pin.sym} 2450 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 2420 -30 2420 -60 {}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=l51 sig_type=std_logic lab=IREF}
N 2420 30 2420 60 {}
C {devices/lab_pin.sym} 2420 60 0 1 {name=l52 sig_type=std_logic lab=MNR_3_n1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MNR_3_s1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l53 sig_type=std_logic lab=IREF}
N 2620 0 2650 0 {}
C {devices/lab_pin.sym} 2650 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 2620 -30 2620 -60 {}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l55 sig_type=std_logic lab=MNR_3_n1}
N 2620 30 2620 60 {}
C {devices/lab_pin.sym} 2620 60 0 1 {name=l56 sig_type=std_logic lab=MNR_3_n2}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNR_3_s2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l57 sig_type=std_logic lab=IREF}
N 2820 0 2850 0 {}
C {devices/lab_pin.sym} 2850 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 2820 -30 2820 -60 {}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l59 sig_type=std_logic lab=MNR_3_n2}
N 2820 30 2820 60 {}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l60 sig_type=std_logic lab=MNR_3_n3}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MNR_3_s3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l61 sig_type=std_logic lab=IREF}
N 3020 0 3050 0 {}
C {devices/lab_pin.sym} 3050 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 3020 -30 3020 -60 {}
C {devices/lab_pin.sym} 3020 -60 0 1 {name=l63 sig_type=std_logic lab=MNR_3_n3}
N 3020 30 3020 60 {}
C {devices/lab_pin.sym} 3020 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {VBP feed and diode} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNP
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 300 0 0 {name=l65 sig_type=std_logic lab=IREF}
N 20 300 50 300 {}
C {devices/lab_pin.sym} 50 300 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 20 270 20 240 {}
C {devices/lab_pin.sym} 20 240 0 1 {name=l67 sig_type=std_logic lab=VBP}
N 20 330 20 360 {}
C {devices/lab_pin.sym} 20 360 0 1 {name=l68 sig_type=std_logic lab=MNP_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MNP_s1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 300 0 0 {name=l69 sig_type=std_logic lab=IREF}
N 220 300 250 300 {}
C {devices/lab_pin.sym} 250 300 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 220 270 220 240 {}
C {devices/lab_pin.sym} 220 240 0 1 {name=l71 sig_type=std_logic lab=MNP_n1}
N 220 330 220 360 {}
C {devices/lab_pin.sym} 220 360 0 1 {name=l72 sig_type=std_logic lab=MNP_n2}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNP_s2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 300 0 0 {name=l73 sig_type=std_logic lab=IREF}
N 420 300 450 300 {}
C {devices/lab_pin.sym} 450 300 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 420 270 420 240 {}
C {devices/lab_pin.sym} 420 240 0 1 {name=l75 sig_type=std_logic lab=MNP_n2}
N 420 330 420 360 {}
C {devices/lab_pin.sym} 420 360 0 1 {name=l76 sig_type=std_logic lab=MNP_n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNP_s3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 300 0 0 {name=l77 sig_type=std_logic lab=IREF}
N 620 300 650 300 {}
C {devices/lab_pin.sym} 650 300 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 620 270 620 240 {}
C {devices/lab_pin.sym} 620 240 0 1 {name=l79 sig_type=std_logic lab=MNP_n3}
N 620 330 620 360 {}
C {devices/lab_pin.sym} 620 360 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {} -160 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPR
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 600 0 0 {name=l81 sig_type=std_logic lab=VBP}
N 20 600 50 600 {}
C {devices/lab_pin.sym} 50 600 0 1 {name=l82 sig_type=std_logic lab=VDD}
N 20 570 20 540 {}
C {devices/lab_pin.sym} 20 540 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 20 630 20 660 {}
C {devices/lab_pin.sym} 20 660 0 1 {name=l84 sig_type=std_logic lab=VBP}
T {VCN feed} -160 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPC
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 900 0 0 {name=l85 sig_type=std_logic lab=VBP}
N 20 900 50 900 {}
C {devices/lab_pin.sym} 50 900 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 20 870 20 840 {}
C {devices/lab_pin.sym} 20 840 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 20 930 20 960 {}
C {devices/lab_pin.sym} 20 960 0 1 {name=l88 sig_type=std_logic lab=VCN}
T {VCN stack} -160 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MCT
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l89 sig_type=std_logic lab=VCN}
N 20 1200 50 1200 {}
C {devices/lab_pin.sym} 50 1200 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 20 1170 20 1140 {}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l91 sig_type=std_logic lab=VCN}
N 20 1230 20 1260 {}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l92 sig_type=std_logic lab=VCB}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MCB
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l93 sig_type=std_logic lab=VCN}
N 420 1200 450 1200 {}
C {devices/lab_pin.sym} 450 1200 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 420 1170 420 1140 {}
C {devices/lab_pin.sym} 420 1140 0 1 {name=l95 sig_type=std_logic lab=VCB}
N 420 1230 420 1260 {}
C {devices/lab_pin.sym} 420 1260 0 1 {name=l96 sig_type=std_logic lab=MCB_n1}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MCB_s1
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l97 sig_type=std_logic lab=VCN}
N 620 1200 650 1200 {}
C {devices/lab_pin.sym} 650 1200 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 620 1170 620 1140 {}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l99 sig_type=std_logic lab=MCB_n1}
N 620 1230 620 1260 {}
C {devices/lab_pin.sym} 620 1260 0 1 {name=l100 sig_type=std_logic lab=MCB_n2}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MCB_s2
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l101 sig_type=std_logic lab=VCN}
N 820 1200 850 1200 {}
C {devices/lab_pin.sym} 850 1200 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 820 1170 820 1140 {}
C {devices/lab_pin.sym} 820 1140 0 1 {name=l103 sig_type=std_logic lab=MCB_n2}
N 820 1230 820 1260 {}
C {devices/lab_pin.sym} 820 1260 0 1 {name=l104 sig_type=std_logic lab=MCB_n3}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MCB_s3
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l105 sig_type=std_logic lab=VCN}
N 1020 1200 1050 1200 {}
C {devices/lab_pin.sym} 1050 1200 0 1 {name=l106 sig_type=std_logic lab=VSS}
N 1020 1170 1020 1140 {}
C {devices/lab_pin.sym} 1020 1140 0 1 {name=l107 sig_type=std_logic lab=MCB_n3}
N 1020 1230 1020 1260 {}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {VCP feed} -160 1370 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNC
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l109 sig_type=std_logic lab=IREF}
N 20 1500 50 1500 {}
C {devices/lab_pin.sym} 50 1500 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 20 1470 20 1440 {}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l111 sig_type=std_logic lab=VCP}
N 20 1530 20 1560 {}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l112 sig_type=std_logic lab=MNC_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNC_s1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l113 sig_type=std_logic lab=IREF}
N 220 1500 250 1500 {}
C {devices/lab_pin.sym} 250 1500 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 220 1470 220 1440 {}
C {devices/lab_pin.sym} 220 1440 0 1 {name=l115 sig_type=std_logic lab=MNC_n1}
N 220 1530 220 1560 {}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l116 sig_type=std_logic lab=MNC_n2}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNC_s2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l117 sig_type=std_logic lab=IREF}
N 420 1500 450 1500 {}
C {devices/lab_pin.sym} 450 1500 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 420 1470 420 1440 {}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l119 sig_type=std_logic lab=MNC_n2}
N 420 1530 420 1560 {}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l120 sig_type=std_logic lab=MNC_n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNC_s3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l121 sig_type=std_logic lab=IREF}
N 620 1500 650 1500 {}
C {devices/lab_pin.sym} 650 1500 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 620 1470 620 1440 {}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l123 sig_type=std_logic lab=MNC_n3}
N 620 1530 620 1560 {}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {VCP stack} -160 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPT
W=0.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l125 sig_type=std_logic lab=VCP}
N 20 1800 50 1800 {}
C {devices/lab_pin.sym} 50 1800 0 1 {name=l126 sig_type=std_logic lab=VDD}
N 20 1770 20 1740 {}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l127 sig_type=std_logic lab=VPB}
N 20 1830 20 1860 {}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l128 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MPB
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l129 sig_type=std_logic lab=VCP}
N 420 1800 450 1800 {}
C {devices/lab_pin.sym} 450 1800 0 1 {name=l130 sig_type=std_logic lab=VDD}
N 420 1770 420 1740 {}
C {devices/lab_pin.sym} 420 1740 0 1 {name=l131 sig_type=std_logic lab=VDD}
N 420 1830 420 1860 {}
C {devices/lab_pin.sym} 420 1860 0 1 {name=l132 sig_type=std_logic lab=VPB}
C {devices/iopin.sym} -600 0 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 40 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} -600 80 0 1 {name=p2 lab=IREF}
C {devices/opin.sym} -600 120 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -600 160 0 0 {name=p4 lab=VCN}
C {devices/opin.sym} -600 200 0 0 {name=p5 lab=VCP}
