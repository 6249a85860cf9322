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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IREF}
N 20 0 50 0 {}
C {devices/lab_pin.sym} 50 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 -30 20 -60 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=IREF}
N 20 30 20 60 {}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNR_1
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=IREF}
N 220 0 250 0 {}
C {devices/lab_pin.sym} 250 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 220 -30 220 -60 {}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l7 sig_type=std_logic lab=IREF}
N 220 30 220 60 {}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNR_2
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=IREF}
N 420 0 450 0 {}
C {devices/lab_pin.sym} 450 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 420 -30 420 -60 {}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l11 sig_type=std_logic lab=IREF}
N 420 30 420 60 {}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNR_3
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=IREF}
N 620 0 650 0 {}
C {devices/lab_pin.sym} 650 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 620 -30 620 -60 {}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l15 sig_type=std_logic lab=IREF}
N 620 30 620 60 {}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {VBP feed and diode} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNP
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 sig_type=std_logic lab=IREF}
N 20 300 50 300 {}
C {devices/lab_pin.sym} 50 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 20 270 20 240 {}
C {devices/lab_pin.sym} 20 240 0 1 {name=l19 sig_type=std_logic lab=VBP}
N 20 330 20 360 {}
C {devices/lab_pin.sym} 20 360 0 1 {name=l20 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=VBP}
N 20 600 50 600 {}
C {devices/lab_pin.sym} 50 600 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 20 570 20 540 {}
C {devices/lab_pin.sym} 20 540 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 20 630 20 660 {}
C {devices/lab_pin.sym} 20 660 0 1 {name=l24 sig_type=std_logic lab=VBP}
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
C {devices/lab_pin.sym} -20 900 0 0 {name=l25 sig_type=std_logic lab=VBP}
N 20 900 50 900 {}
C {devices/lab_pin.sym} 50 900 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 20 870 20 840 {}
C {devices/lab_pin.sym} 20 840 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 20 930 20 960 {}
C {devices/lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VCN}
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l29 sig_type=std_logic lab=VCN}
N 20 1200 50 1200 {}
C {devices/lab_pin.sym} 50 1200 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 20 1170 20 1140 {}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l31 sig_type=std_logic lab=VCN}
N 20 1230 20 1260 {}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l32 sig_type=std_logic lab=VCB}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MCB
W=0.5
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=l33 sig_type=std_logic lab=VCN}
N 420 1200 450 1200 {}
C {devices/lab_pin.sym} 450 1200 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 420 1170 420 1140 {}
C {devices/lab_pin.sym} 420 1140 0 1 {name=l35 sig_type=std_logic lab=VCB}
N 420 1230 420 1260 {}
C {devices/lab_pin.sym} 420 1260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {VCP feed} -160 1370 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNC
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=l37 sig_type=std_logic lab=IREF}
N 20 1500 50 1500 {}
C {devices/lab_pin.sym} 50 1500 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 20 1470 20 1440 {}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l39 sig_type=std_logic lab=VCP}
N 20 1530 20 1560 {}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l40 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=l41 sig_type=std_logic lab=VCP}
N 20 1800 50 1800 {}
C {devices/lab_pin.sym} 50 1800 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 20 1770 20 1740 {}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l43 sig_type=std_logic lab=VPB}
N 20 1830 20 1860 {}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l44 sig_type=std_logic lab=VCP}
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=l45 sig_type=std_logic lab=VCP}
N 420 1800 450 1800 {}
C {devices/lab_pin.sym} 450 1800 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 420 1770 420 1740 {}
C {devices/lab_pin.sym} 420 1740 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 420 1830 420 1860 {}
C {devices/lab_pin.sym} 420 1860 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {devices/iopin.sym} -600 0 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 40 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} -600 80 0 1 {name=p2 lab=IREF}
C {devices/opin.sym} -600 120 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -600 160 0 0 {name=p4 lab=VCN}
C {devices/opin.sym} -600 200 0 0 {name=p5 lab=VCP}
