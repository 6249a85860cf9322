v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZC-CDTA input cell bias, VBP and VCN from the reference at IREF} -160 -1260 0 0 0.6 0.6 {}
T {reference diode, 4 units} 0 -400 0 0 0.4 0.4 {}
T {VBP diode, 2 units} 800 -1140 0 0 0.4 0.4 {}
T {VCN feed, 2 units} 1200 -1140 0 0 0.4 0.4 {}
N 20 -540 50 -540 {}
N 20 -740 20 -570 {}
N 20 -510 20 -460 {}
N 220 -540 250 -540 {}
N 220 -740 220 -570 {}
N 220 -510 220 -460 {}
N 420 -540 450 -540 {}
N 420 -740 420 -570 {}
N 420 -510 420 -460 {}
N 620 -540 650 -540 {}
N 620 -740 620 -570 {}
N 620 -510 620 -460 {}
N -120 -740 20 -740 {}
N 20 -740 220 -740 {}
N 220 -740 420 -740 {}
N 420 -740 620 -740 {}
N 820 -1000 850 -1000 {}
N 820 -540 850 -540 {}
N 820 -1080 820 -1030 {}
N 820 -970 820 -920 {}
N 820 -920 820 -570 {}
N 820 -510 820 -460 {}
N 1020 -1000 1050 -1000 {}
N 1020 -540 1050 -540 {}
N 1020 -1080 1020 -1030 {}
N 1020 -970 1020 -920 {}
N 1020 -920 1020 -570 {}
N 1020 -510 1020 -460 {}
N 1220 -1000 1250 -1000 {}
N 1220 -1080 1220 -1030 {}
N 1420 -1000 1450 -1000 {}
N 1420 -1080 1420 -1030 {}
N 1420 -970 1420 -920 {}
N 1220 -660 1250 -660 {}
N 1220 -540 1250 -540 {}
N 1220 -970 1220 -920 {}
N 1220 -920 1220 -690 {}
N 1220 -630 1220 -600 {}
N 1220 -600 1220 -570 {}
N 1220 -510 1220 -460 {}
N -120 -1080 820 -1080 {}
N 820 -1080 1020 -1080 {}
N 1020 -1080 1220 -1080 {}
N 1220 -1080 1420 -1080 {}
N -120 -460 20 -460 {}
N 20 -460 220 -460 {}
N 220 -460 420 -460 {}
N 420 -460 620 -460 {}
N 620 -460 820 -460 {}
N 820 -460 1020 -460 {}
N 1020 -460 1220 -460 {}
N 820 -920 1020 -920 {}
N 1020 -920 1080 -920 {}
N 1220 -920 1420 -920 {}
N 1420 -920 1600 -920 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=MNR_0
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
C {devices/lab_pin.sym} -20 -540 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 50 -540 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -540 0 0 {name=MNR_1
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
C {devices/lab_pin.sym} 180 -540 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 250 -540 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=MNR_2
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
C {devices/lab_pin.sym} 380 -540 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 450 -540 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -540 0 0 {name=MNR_3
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
C {devices/lab_pin.sym} 580 -540 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 650 -540 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MPR_0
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -540 0 0 {name=MNP_0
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
C {devices/lab_pin.sym} 780 -540 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 850 -540 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=MPR_1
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
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1050 -1000 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -540 0 0 {name=MNP_1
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
C {devices/lab_pin.sym} 980 -540 0 0 {name=l15 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1050 -540 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MPC_0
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
C {devices/lab_pin.sym} 1180 -1000 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1250 -1000 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=MPC_1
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
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1450 -1000 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -660 0 0 {name=MCT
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
C {devices/lab_pin.sym} 1180 -660 0 0 {name=l21 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1250 -660 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -540 0 0 {name=MCB
W=0.5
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
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l23 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1250 -540 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l25 sig_type=std_logic lab=VCB}
C {devices/iopin.sym} -120 -1080 0 1 {name=p26 lab=VDD}
C {devices/iopin.sym} -120 -460 0 1 {name=p27 lab=VSS}
C {devices/iopin.sym} -120 -740 0 1 {name=p28 lab=IREF}
C {devices/opin.sym} 1080 -920 0 0 {name=p29 lab=VBP}
C {devices/opin.sym} 1600 -920 0 0 {name=p30 lab=VCN}
