v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZC-CDTA input cell, plain common gate (W held by M2 and Ie)} -160 -1260 0 0 0.6 0.6 {}
T {I1, 12 units} 0 -1140 0 0 0.4 0.4 {}
T {M1, own n-well on X} 1080 -900 0 0 0.4 0.4 {}
T {M3, 6 units} 0 -400 0 0 0.4 0.4 {}
T {Y sink, 4 units} 1200 -400 0 0 0.4 0.4 {}
T {M2} 2520 -1080 0 0 0.4 0.4 {}
T {Ie, 4 units} 2440 -400 0 0 0.4 0.4 {}
N 20 -1000 50 -1000 {}
N 20 -1080 20 -1030 {}
N 20 -970 20 -920 {}
N 220 -1000 250 -1000 {}
N 220 -1080 220 -1030 {}
N 220 -970 220 -920 {}
N 420 -1000 450 -1000 {}
N 420 -1080 420 -1030 {}
N 420 -970 420 -920 {}
N 620 -1000 650 -1000 {}
N 620 -1080 620 -1030 {}
N 620 -970 620 -920 {}
N 820 -1000 850 -1000 {}
N 820 -1080 820 -1030 {}
N 820 -970 820 -920 {}
N 1020 -1000 1050 -1000 {}
N 1020 -1080 1020 -1030 {}
N 1020 -970 1020 -920 {}
N 1220 -1000 1250 -1000 {}
N 1220 -1080 1220 -1030 {}
N 1220 -970 1220 -920 {}
N 1420 -1000 1450 -1000 {}
N 1420 -1080 1420 -1030 {}
N 1420 -970 1420 -920 {}
N 1620 -1000 1650 -1000 {}
N 1620 -1080 1620 -1030 {}
N 1620 -970 1620 -920 {}
N 1820 -1000 1850 -1000 {}
N 1820 -1080 1820 -1030 {}
N 1820 -970 1820 -920 {}
N 2020 -1000 2050 -1000 {}
N 2020 -1080 2020 -1030 {}
N 2020 -970 2020 -920 {}
N 2220 -1000 2250 -1000 {}
N 2220 -1080 2220 -1030 {}
N 2220 -970 2220 -920 {}
N 1020 -840 1050 -840 {}
N 1020 -920 1020 -870 {}
N 1020 -810 1020 -740 {}
N 20 -660 50 -660 {}
N 20 -540 50 -540 {}
N 20 -740 20 -690 {}
N 20 -630 20 -600 {}
N 20 -600 20 -570 {}
N 20 -510 20 -460 {}
N 220 -660 250 -660 {}
N 220 -540 250 -540 {}
N 220 -740 220 -690 {}
N 220 -630 220 -600 {}
N 220 -600 220 -570 {}
N 220 -510 220 -460 {}
N 420 -660 450 -660 {}
N 420 -540 450 -540 {}
N 420 -740 420 -690 {}
N 420 -630 420 -600 {}
N 420 -600 420 -570 {}
N 420 -510 420 -460 {}
N 620 -660 650 -660 {}
N 620 -540 650 -540 {}
N 620 -740 620 -690 {}
N 620 -630 620 -600 {}
N 620 -600 620 -570 {}
N 620 -510 620 -460 {}
N 820 -660 850 -660 {}
N 820 -540 850 -540 {}
N 820 -740 820 -690 {}
N 820 -630 820 -600 {}
N 820 -600 820 -570 {}
N 820 -510 820 -460 {}
N 1020 -660 1050 -660 {}
N 1020 -540 1050 -540 {}
N 1020 -740 1020 -690 {}
N 1020 -630 1020 -600 {}
N 1020 -600 1020 -570 {}
N 1020 -510 1020 -460 {}
N 20 -600 220 -600 {}
N 220 -600 420 -600 {}
N 420 -600 620 -600 {}
N 620 -600 820 -600 {}
N 820 -600 1020 -600 {}
N 1220 -660 1250 -660 {}
N 1220 -540 1250 -540 {}
N 1220 -740 1220 -690 {}
N 1220 -630 1220 -600 {}
N 1220 -600 1220 -570 {}
N 1220 -510 1220 -460 {}
N 1420 -660 1450 -660 {}
N 1420 -540 1450 -540 {}
N 1420 -740 1420 -690 {}
N 1420 -630 1420 -600 {}
N 1420 -600 1420 -570 {}
N 1420 -510 1420 -460 {}
N 1620 -660 1650 -660 {}
N 1620 -540 1650 -540 {}
N 1620 -740 1620 -690 {}
N 1620 -630 1620 -600 {}
N 1620 -600 1620 -570 {}
N 1620 -510 1620 -460 {}
N 1820 -660 1850 -660 {}
N 1820 -540 1850 -540 {}
N 1820 -740 1820 -690 {}
N 1820 -630 1820 -600 {}
N 1820 -600 1820 -570 {}
N 1820 -510 1820 -460 {}
N 1220 -600 1420 -600 {}
N 1420 -600 1620 -600 {}
N 1620 -600 1820 -600 {}
N 2460 -1000 2490 -1000 {}
N 2460 -1080 2460 -1030 {}
N 2400 -1000 2420 -1000 {}
N 2400 -1000 2400 -920 {}
N 2400 -920 2460 -920 {}
N 2460 -970 2460 -920 {}
N 2460 -920 2460 -740 {}
N 2460 -540 2490 -540 {}
N 2460 -740 2460 -570 {}
N 2460 -510 2460 -460 {}
N 2660 -540 2690 -540 {}
N 2660 -740 2660 -570 {}
N 2660 -510 2660 -460 {}
N 2860 -540 2890 -540 {}
N 2860 -740 2860 -570 {}
N 2860 -510 2860 -460 {}
N 3060 -540 3090 -540 {}
N 3060 -740 3060 -570 {}
N 3060 -510 3060 -460 {}
N -120 -1080 20 -1080 {}
N 20 -1080 220 -1080 {}
N 220 -1080 420 -1080 {}
N 420 -1080 620 -1080 {}
N 620 -1080 820 -1080 {}
N 820 -1080 1020 -1080 {}
N 1020 -1080 1220 -1080 {}
N 1220 -1080 1420 -1080 {}
N 1420 -1080 1620 -1080 {}
N 1620 -1080 1820 -1080 {}
N 1820 -1080 2020 -1080 {}
N 2020 -1080 2220 -1080 {}
N 2220 -1080 2460 -1080 {}
N -120 -920 20 -920 {}
N 20 -920 220 -920 {}
N 220 -920 420 -920 {}
N 420 -920 620 -920 {}
N 620 -920 820 -920 {}
N 820 -920 1020 -920 {}
N 1020 -920 1220 -920 {}
N 1220 -920 1420 -920 {}
N 1420 -920 1620 -920 {}
N 1620 -920 1820 -920 {}
N 1820 -920 2020 -920 {}
N 2020 -920 2220 -920 {}
N -120 -740 20 -740 {}
N 20 -740 220 -740 {}
N 220 -740 420 -740 {}
N 420 -740 620 -740 {}
N 620 -740 820 -740 {}
N 820 -740 1020 -740 {}
N 1020 -740 1220 -740 {}
N 1220 -740 1420 -740 {}
N 1420 -740 1620 -740 {}
N 1620 -740 1820 -740 {}
N 2380 -740 2460 -740 {}
N 2460 -740 2660 -740 {}
N 2660 -740 2860 -740 {}
N 2860 -740 3060 -740 {}
N -120 -460 20 -460 {}
N 20 -460 220 -460 {}
N 220 -460 420 -460 {}
N 420 -460 620 -460 {}
N 620 -460 820 -460 {}
N 820 -460 1020 -460 {}
N 1020 -460 1220 -460 {}
N 1220 -460 1420 -460 {}
N 1420 -460 1620 -460 {}
N 1620 -460 1820 -460 {}
N 1820 -460 2460 -460 {}
N 2460 -460 2660 -460 {}
N 2660 -460 2860 -460 {}
N 2860 -460 3060 -460 {}
N -120 -320 40 -320 {}
N -120 -280 40 -280 {}
N -120 -240 40 -240 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MI1_0
W=2
L=8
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
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 50 -1000 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MI1_1
W=2
L=8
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
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 250 -1000 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=MI1_2
W=2
L=8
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
C {devices/lab_pin.sym} 380 -1000 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 450 -1000 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=MI1_3
W=2
L=8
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
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 650 -1000 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MI1_4
W=2
L=8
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
C {devices/lab_pin.sym} 780 -1000 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 850 -1000 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=MI1_5
W=2
L=8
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
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1050 -1000 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MI1_6
W=2
L=8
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
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1250 -1000 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=MI1_7
W=2
L=8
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
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1450 -1000 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=MI1_8
W=2
L=8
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
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1650 -1000 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MI1_9
W=2
L=8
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
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1850 -1000 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1000 0 0 {name=MI1_10
W=2
L=8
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
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2050 -1000 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1000 0 0 {name=MI1_11
W=2
L=8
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
C {devices/lab_pin.sym} 2180 -1000 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2250 -1000 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -840 0 0 {name=M1
W=160
L=1
nf=8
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
C {devices/lab_pin.sym} 980 -840 0 0 {name=l25 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 1050 -840 0 1 {name=l26 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -660 0 0 {name=M3C_0
W=2
L=1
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
C {devices/lab_pin.sym} -20 -660 0 0 {name=l27 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 50 -660 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=M3_0
W=2
L=8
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
C {devices/lab_pin.sym} -20 -540 0 0 {name=l29 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 50 -540 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -660 0 0 {name=M3C_1
W=2
L=1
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
C {devices/lab_pin.sym} 180 -660 0 0 {name=l31 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 250 -660 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -540 0 0 {name=M3_1
W=2
L=8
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
C {devices/lab_pin.sym} 180 -540 0 0 {name=l33 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 250 -540 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -660 0 0 {name=M3C_2
W=2
L=1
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
C {devices/lab_pin.sym} 380 -660 0 0 {name=l35 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 450 -660 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=M3_2
W=2
L=8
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
C {devices/lab_pin.sym} 380 -540 0 0 {name=l37 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 450 -540 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -660 0 0 {name=M3C_3
W=2
L=1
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
C {devices/lab_pin.sym} 580 -660 0 0 {name=l39 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 650 -660 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -540 0 0 {name=M3_3
W=2
L=8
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
C {devices/lab_pin.sym} 580 -540 0 0 {name=l41 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 650 -540 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -660 0 0 {name=M3C_4
W=2
L=1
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
C {devices/lab_pin.sym} 780 -660 0 0 {name=l43 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 850 -660 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -540 0 0 {name=M3_4
W=2
L=8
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
C {devices/lab_pin.sym} 780 -540 0 0 {name=l45 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 850 -540 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=M3C_5
W=2
L=1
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
C {devices/lab_pin.sym} 980 -660 0 0 {name=l47 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1050 -660 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -540 0 0 {name=M3_5
W=2
L=8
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
C {devices/lab_pin.sym} 980 -540 0 0 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1050 -540 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l51 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -660 0 0 {name=MSYC_0
W=1
L=1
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
C {devices/lab_pin.sym} 1180 -660 0 0 {name=l52 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1250 -660 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -540 0 0 {name=MSY_0
W=1
L=16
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
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1250 -540 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -660 0 0 {name=MSYC_1
W=1
L=1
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
C {devices/lab_pin.sym} 1380 -660 0 0 {name=l56 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1450 -660 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -540 0 0 {name=MSY_1
W=1
L=16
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
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1450 -540 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -660 0 0 {name=MSYC_2
W=1
L=1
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
C {devices/lab_pin.sym} 1580 -660 0 0 {name=l60 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1650 -660 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -540 0 0 {name=MSY_2
W=1
L=16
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
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1650 -540 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -660 0 0 {name=MSYC_3
W=1
L=1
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
C {devices/lab_pin.sym} 1780 -660 0 0 {name=l64 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1850 -660 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -540 0 0 {name=MSY_3
W=1
L=16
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
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1850 -540 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l68 sig_type=std_logic lab=YS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -1000 0 0 {name=M2
W=0.52
L=1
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
C {devices/lab_pin.sym} 2420 -1000 0 0 {name=l69 sig_type=std_logic lab=W}
C {devices/lab_pin.sym} 2490 -1000 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -740 0 0 {name=l71 sig_type=std_logic lab=W}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -540 0 0 {name=MIE_0
W=1
L=16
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
C {devices/lab_pin.sym} 2420 -540 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2490 -540 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -540 0 0 {name=MIE_1
W=1
L=16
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
C {devices/lab_pin.sym} 2620 -540 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2690 -540 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2840 -540 0 0 {name=MIE_2
W=1
L=16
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
C {devices/lab_pin.sym} 2820 -540 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2890 -540 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -540 0 0 {name=MIE_3
W=1
L=16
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
C {devices/lab_pin.sym} 3020 -540 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 3090 -540 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -120 -1080 0 1 {name=p80 lab=VDD}
C {devices/iopin.sym} -120 -460 0 1 {name=p81 lab=VSS}
C {devices/iopin.sym} -120 -920 0 1 {name=p82 lab=X}
C {devices/iopin.sym} -120 -740 0 1 {name=p83 lab=Y}
C {devices/ipin.sym} -120 -320 0 0 {name=p84 lab=VBP}
C {devices/lab_pin.sym} 40 -320 0 1 {name=l85 sig_type=std_logic lab=VBP}
C {devices/ipin.sym} -120 -280 0 0 {name=p86 lab=VBN}
C {devices/lab_pin.sym} 40 -280 0 1 {name=l87 sig_type=std_logic lab=VBN}
C {devices/ipin.sym} -120 -240 0 0 {name=p88 lab=VCN}
C {devices/lab_pin.sym} 40 -240 0 1 {name=l89 sig_type=std_logic lab=VCN}
