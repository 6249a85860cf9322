v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZC-CDTA transconductor, XP = gm (VZ - VCM) and XN = -gm (VZ - VCM), tail copied from IB} -160 -400 0 0 0.6 0.6 {}
T {IB diode, 4 units} -160 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MIB_0
W=2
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=IB}
N 20 0 50 0 {}
C {devices/lab_pin.sym} 50 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 -30 20 -60 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=IB}
N 20 30 20 60 {}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MIB_1
W=2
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=IB}
N 220 0 250 0 {}
C {devices/lab_pin.sym} 250 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 220 -30 220 -60 {}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l7 sig_type=std_logic lab=IB}
N 220 30 220 60 {}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIB_2
W=2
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=IB}
N 420 0 450 0 {}
C {devices/lab_pin.sym} 450 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 420 -30 420 -60 {}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l11 sig_type=std_logic lab=IB}
N 420 30 420 60 {}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MIB_3
W=2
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=IB}
N 620 0 650 0 {}
C {devices/lab_pin.sym} 650 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 620 -30 620 -60 {}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l15 sig_type=std_logic lab=IB}
N 620 30 620 60 {}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {tail, 4 units} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT_0
W=2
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 sig_type=std_logic lab=IB}
N 20 300 50 300 {}
C {devices/lab_pin.sym} 50 300 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 20 270 20 240 {}
C {devices/lab_pin.sym} 20 240 0 1 {name=l19 sig_type=std_logic lab=T}
N 20 330 20 360 {}
C {devices/lab_pin.sym} 20 360 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MT_1
W=2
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
C {devices/lab_pin.sym} 180 300 0 0 {name=l21 sig_type=std_logic lab=IB}
N 220 300 250 300 {}
C {devices/lab_pin.sym} 250 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 220 270 220 240 {}
C {devices/lab_pin.sym} 220 240 0 1 {name=l23 sig_type=std_logic lab=T}
N 220 330 220 360 {}
C {devices/lab_pin.sym} 220 360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MT_2
W=2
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
C {devices/lab_pin.sym} 380 300 0 0 {name=l25 sig_type=std_logic lab=IB}
N 420 300 450 300 {}
C {devices/lab_pin.sym} 450 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 420 270 420 240 {}
C {devices/lab_pin.sym} 420 240 0 1 {name=l27 sig_type=std_logic lab=T}
N 420 330 420 360 {}
C {devices/lab_pin.sym} 420 360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT_3
W=2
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
C {devices/lab_pin.sym} 580 300 0 0 {name=l29 sig_type=std_logic lab=IB}
N 620 300 650 300 {}
C {devices/lab_pin.sym} 650 300 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 620 270 620 240 {}
C {devices/lab_pin.sym} 620 240 0 1 {name=l31 sig_type=std_logic lab=T}
N 620 330 620 360 {}
C {devices/lab_pin.sym} 620 360 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {pair, Z side, 4 units} -160 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5_0
W=4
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
C {devices/lab_pin.sym} -20 600 0 0 {name=l33 sig_type=std_logic lab=Z}
N 20 600 50 600 {}
C {devices/lab_pin.sym} 50 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 20 570 20 540 {}
C {devices/lab_pin.sym} 20 540 0 1 {name=l35 sig_type=std_logic lab=D5}
N 20 630 20 660 {}
C {devices/lab_pin.sym} 20 660 0 1 {name=l36 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M5_1
W=4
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
C {devices/lab_pin.sym} 180 600 0 0 {name=l37 sig_type=std_logic lab=Z}
N 220 600 250 600 {}
C {devices/lab_pin.sym} 250 600 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 220 570 220 540 {}
C {devices/lab_pin.sym} 220 540 0 1 {name=l39 sig_type=std_logic lab=D5}
N 220 630 220 660 {}
C {devices/lab_pin.sym} 220 660 0 1 {name=l40 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M5_2
W=4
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
C {devices/lab_pin.sym} 380 600 0 0 {name=l41 sig_type=std_logic lab=Z}
N 420 600 450 600 {}
C {devices/lab_pin.sym} 450 600 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 420 570 420 540 {}
C {devices/lab_pin.sym} 420 540 0 1 {name=l43 sig_type=std_logic lab=D5}
N 420 630 420 660 {}
C {devices/lab_pin.sym} 420 660 0 1 {name=l44 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M5_3
W=4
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
C {devices/lab_pin.sym} 580 600 0 0 {name=l45 sig_type=std_logic lab=Z}
N 620 600 650 600 {}
C {devices/lab_pin.sym} 650 600 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 620 570 620 540 {}
C {devices/lab_pin.sym} 620 540 0 1 {name=l47 sig_type=std_logic lab=D5}
N 620 630 620 660 {}
C {devices/lab_pin.sym} 620 660 0 1 {name=l48 sig_type=std_logic lab=T}
T {pair, VCM side, 4 units} -160 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M6_0
W=4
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
C {devices/lab_pin.sym} -20 900 0 0 {name=l49 sig_type=std_logic lab=VCM}
N 20 900 50 900 {}
C {devices/lab_pin.sym} 50 900 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 20 870 20 840 {}
C {devices/lab_pin.sym} 20 840 0 1 {name=l51 sig_type=std_logic lab=D6}
N 20 930 20 960 {}
C {devices/lab_pin.sym} 20 960 0 1 {name=l52 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M6_1
W=4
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
C {devices/lab_pin.sym} 180 900 0 0 {name=l53 sig_type=std_logic lab=VCM}
N 220 900 250 900 {}
C {devices/lab_pin.sym} 250 900 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 220 870 220 840 {}
C {devices/lab_pin.sym} 220 840 0 1 {name=l55 sig_type=std_logic lab=D6}
N 220 930 220 960 {}
C {devices/lab_pin.sym} 220 960 0 1 {name=l56 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M6_2
W=4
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
C {devices/lab_pin.sym} 380 900 0 0 {name=l57 sig_type=std_logic lab=VCM}
N 420 900 450 900 {}
C {devices/lab_pin.sym} 450 900 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 420 870 420 840 {}
C {devices/lab_pin.sym} 420 840 0 1 {name=l59 sig_type=std_logic lab=D6}
N 420 930 420 960 {}
C {devices/lab_pin.sym} 420 960 0 1 {name=l60 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M6_3
W=4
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
C {devices/lab_pin.sym} 580 900 0 0 {name=l61 sig_type=std_logic lab=VCM}
N 620 900 650 900 {}
C {devices/lab_pin.sym} 650 900 0 1 {name=l62 sig_type=std_logic lab=VSS}
N 620 870 620 840 {}
C {devices/lab_pin.sym} 620 840 0 1 {name=l63 sig_type=std_logic lab=D6}
N 620 930 620 960 {}
C {devices/lab_pin.sym} 620 960 0 1 {name=l64 sig_type=std_logic lab=T}
T {MD5, 2 units} -160 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MD5_0
W=4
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l65 sig_type=std_logic lab=D5}
N 20 1200 50 1200 {}
C {devices/lab_pin.sym} 50 1200 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 20 1170 20 1140 {}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 20 1230 20 1260 {}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l68 sig_type=std_logic lab=D5}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MD5_1
W=4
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
C {devices/lab_pin.sym} 180 1200 0 0 {name=l69 sig_type=std_logic lab=D5}
N 220 1200 250 1200 {}
C {devices/lab_pin.sym} 250 1200 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 220 1170 220 1140 {}
C {devices/lab_pin.sym} 220 1140 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 220 1230 220 1260 {}
C {devices/lab_pin.sym} 220 1260 0 1 {name=l72 sig_type=std_logic lab=D5}
T {MD6, 2 units} -160 1370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MD6_0
W=4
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=l73 sig_type=std_logic lab=D6}
N 20 1500 50 1500 {}
C {devices/lab_pin.sym} 50 1500 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 20 1470 20 1440 {}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 20 1530 20 1560 {}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l76 sig_type=std_logic lab=D6}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MD6_1
W=4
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
C {devices/lab_pin.sym} 180 1500 0 0 {name=l77 sig_type=std_logic lab=D6}
N 220 1500 250 1500 {}
C {devices/lab_pin.sym} 250 1500 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 220 1470 220 1440 {}
C {devices/lab_pin.sym} 220 1440 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 220 1530 220 1560 {}
C {devices/lab_pin.sym} 220 1560 0 1 {name=l80 sig_type=std_logic lab=D6}
T {MXP, 2 units} -160 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MXP_0
W=4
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=l81 sig_type=std_logic lab=D5}
N 20 1800 50 1800 {}
C {devices/lab_pin.sym} 50 1800 0 1 {name=l82 sig_type=std_logic lab=VDD}
N 20 1770 20 1740 {}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 20 1830 20 1860 {}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l84 sig_type=std_logic lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MXP_1
W=4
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
C {devices/lab_pin.sym} 180 1800 0 0 {name=l85 sig_type=std_logic lab=D5}
N 220 1800 250 1800 {}
C {devices/lab_pin.sym} 250 1800 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 220 1770 220 1740 {}
C {devices/lab_pin.sym} 220 1740 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 220 1830 220 1860 {}
C {devices/lab_pin.sym} 220 1860 0 1 {name=l88 sig_type=std_logic lab=XP}
T {MXN, 2 units} -160 1970 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MXN_0
W=4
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
C {devices/lab_pin.sym} -20 2100 0 0 {name=l89 sig_type=std_logic lab=D6}
N 20 2100 50 2100 {}
C {devices/lab_pin.sym} 50 2100 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 20 2070 20 2040 {}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 20 2130 20 2160 {}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l92 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=MXN_1
W=4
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
C {devices/lab_pin.sym} 180 2100 0 0 {name=l93 sig_type=std_logic lab=D6}
N 220 2100 250 2100 {}
C {devices/lab_pin.sym} 250 2100 0 1 {name=l94 sig_type=std_logic lab=VDD}
N 220 2070 220 2040 {}
C {devices/lab_pin.sym} 220 2040 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 220 2130 220 2160 {}
C {devices/lab_pin.sym} 220 2160 0 1 {name=l96 sig_type=std_logic lab=XN}
T {MK5, 2 units} -160 2270 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MK5_0
W=4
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
C {devices/lab_pin.sym} -20 2400 0 0 {name=l97 sig_type=std_logic lab=D5}
N 20 2400 50 2400 {}
C {devices/lab_pin.sym} 50 2400 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 20 2370 20 2340 {}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 20 2430 20 2460 {}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l100 sig_type=std_logic lab=K5}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MK5_1
W=4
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
C {devices/lab_pin.sym} 180 2400 0 0 {name=l101 sig_type=std_logic lab=D5}
N 220 2400 250 2400 {}
C {devices/lab_pin.sym} 250 2400 0 1 {name=l102 sig_type=std_logic lab=VDD}
N 220 2370 220 2340 {}
C {devices/lab_pin.sym} 220 2340 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 220 2430 220 2460 {}
C {devices/lab_pin.sym} 220 2460 0 1 {name=l104 sig_type=std_logic lab=K5}
T {MK6, 2 units} -160 2570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MK6_0
W=4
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
C {devices/lab_pin.sym} -20 2700 0 0 {name=l105 sig_type=std_logic lab=D6}
N 20 2700 50 2700 {}
C {devices/lab_pin.sym} 50 2700 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 20 2670 20 2640 {}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 20 2730 20 2760 {}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l108 sig_type=std_logic lab=K6}
C {sky130_fd_pr/pfet_01v8.sym} 200 2700 0 0 {name=MK6_1
W=4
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
C {devices/lab_pin.sym} 180 2700 0 0 {name=l109 sig_type=std_logic lab=D6}
N 220 2700 250 2700 {}
C {devices/lab_pin.sym} 250 2700 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 220 2670 220 2640 {}
C {devices/lab_pin.sym} 220 2640 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 220 2730 220 2760 {}
C {devices/lab_pin.sym} 220 2760 0 1 {name=l112 sig_type=std_logic lab=K6}
T {MN5, 2 units} -160 2870 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MN5_0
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
C {devices/lab_pin.sym} -20 3000 0 0 {name=l113 sig_type=std_logic lab=K5}
N 20 3000 50 3000 {}
C {devices/lab_pin.sym} 50 3000 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 20 2970 20 2940 {}
C {devices/lab_pin.sym} 20 2940 0 1 {name=l115 sig_type=std_logic lab=K5}
N 20 3030 20 3060 {}
C {devices/lab_pin.sym} 20 3060 0 1 {name=l116 sig_type=std_logic lab=MN5_0_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 3000 0 0 {name=MN5_0_s1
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
C {devices/lab_pin.sym} 180 3000 0 0 {name=l117 sig_type=std_logic lab=K5}
N 220 3000 250 3000 {}
C {devices/lab_pin.sym} 250 3000 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 220 2970 220 2940 {}
C {devices/lab_pin.sym} 220 2940 0 1 {name=l119 sig_type=std_logic lab=MN5_0_n1}
N 220 3030 220 3060 {}
C {devices/lab_pin.sym} 220 3060 0 1 {name=l120 sig_type=std_logic lab=MN5_0_n2}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=MN5_0_s2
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
C {devices/lab_pin.sym} 380 3000 0 0 {name=l121 sig_type=std_logic lab=K5}
N 420 3000 450 3000 {}
C {devices/lab_pin.sym} 450 3000 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 420 2970 420 2940 {}
C {devices/lab_pin.sym} 420 2940 0 1 {name=l123 sig_type=std_logic lab=MN5_0_n2}
N 420 3030 420 3060 {}
C {devices/lab_pin.sym} 420 3060 0 1 {name=l124 sig_type=std_logic lab=MN5_0_n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MN5_0_s3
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
C {devices/lab_pin.sym} 580 3000 0 0 {name=l125 sig_type=std_logic lab=K5}
N 620 3000 650 3000 {}
C {devices/lab_pin.sym} 650 3000 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 620 2970 620 2940 {}
C {devices/lab_pin.sym} 620 2940 0 1 {name=l127 sig_type=std_logic lab=MN5_0_n3}
N 620 3030 620 3060 {}
C {devices/lab_pin.sym} 620 3060 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MN5_1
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
C {devices/lab_pin.sym} 780 3000 0 0 {name=l129 sig_type=std_logic lab=K5}
N 820 3000 850 3000 {}
C {devices/lab_pin.sym} 850 3000 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 820 2970 820 2940 {}
C {devices/lab_pin.sym} 820 2940 0 1 {name=l131 sig_type=std_logic lab=K5}
N 820 3030 820 3060 {}
C {devices/lab_pin.sym} 820 3060 0 1 {name=l132 sig_type=std_logic lab=MN5_1_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3000 0 0 {name=MN5_1_s1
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
C {devices/lab_pin.sym} 980 3000 0 0 {name=l133 sig_type=std_logic lab=K5}
N 1020 3000 1050 3000 {}
C {devices/lab_pin.sym} 1050 3000 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 1020 2970 1020 2940 {}
C {devices/lab_pin.sym} 1020 2940 0 1 {name=l135 sig_type=std_logic lab=MN5_1_n1}
N 1020 3030 1020 3060 {}
C {devices/lab_pin.sym} 1020 3060 0 1 {name=l136 sig_type=std_logic lab=MN5_1_n2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=MN5_1_s2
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
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l137 sig_type=std_logic lab=K5}
N 1220 3000 1250 3000 {}
C {devices/lab_pin.sym} 1250 3000 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 1220 2970 1220 2940 {}
C {devices/lab_pin.sym} 1220 2940 0 1 {name=l139 sig_type=std_logic lab=MN5_1_n2}
N 1220 3030 1220 3060 {}
C {devices/lab_pin.sym} 1220 3060 0 1 {name=l140 sig_type=std_logic lab=MN5_1_n3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3000 0 0 {name=MN5_1_s3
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
C {devices/lab_pin.sym} 1380 3000 0 0 {name=l141 sig_type=std_logic lab=K5}
N 1420 3000 1450 3000 {}
C {devices/lab_pin.sym} 1450 3000 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 1420 2970 1420 2940 {}
C {devices/lab_pin.sym} 1420 2940 0 1 {name=l143 sig_type=std_logic lab=MN5_1_n3}
N 1420 3030 1420 3060 {}
C {devices/lab_pin.sym} 1420 3060 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {MN6, 2 units} -160 3170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MN6_0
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
C {devices/lab_pin.sym} -20 3300 0 0 {name=l145 sig_type=std_logic lab=K6}
N 20 3300 50 3300 {}
C {devices/lab_pin.sym} 50 3300 0 1 {name=l146 sig_type=std_logic lab=VSS}
N 20 3270 20 3240 {}
C {devices/lab_pin.sym} 20 3240 0 1 {name=l147 sig_type=std_logic lab=K6}
N 20 3330 20 3360 {}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l148 sig_type=std_logic lab=MN6_0_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 3300 0 0 {name=MN6_0_s1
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
C {devices/lab_pin.sym} 180 3300 0 0 {name=l149 sig_type=std_logic lab=K6}
N 220 3300 250 3300 {}
C {devices/lab_pin.sym} 250 3300 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 220 3270 220 3240 {}
C {devices/lab_pin.sym} 220 3240 0 1 {name=l151 sig_type=std_logic lab=MN6_0_n1}
N 220 3330 220 3360 {}
C {devices/lab_pin.sym} 220 3360 0 1 {name=l152 sig_type=std_logic lab=MN6_0_n2}
C {sky130_fd_pr/nfet_01v8.sym} 400 3300 0 0 {name=MN6_0_s2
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
C {devices/lab_pin.sym} 380 3300 0 0 {name=l153 sig_type=std_logic lab=K6}
N 420 3300 450 3300 {}
C {devices/lab_pin.sym} 450 3300 0 1 {name=l154 sig_type=std_logic lab=VSS}
N 420 3270 420 3240 {}
C {devices/lab_pin.sym} 420 3240 0 1 {name=l155 sig_type=std_logic lab=MN6_0_n2}
N 420 3330 420 3360 {}
C {devices/lab_pin.sym} 420 3360 0 1 {name=l156 sig_type=std_logic lab=MN6_0_n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 3300 0 0 {name=MN6_0_s3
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
C {devices/lab_pin.sym} 580 3300 0 0 {name=l157 sig_type=std_logic lab=K6}
N 620 3300 650 3300 {}
C {devices/lab_pin.sym} 650 3300 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 620 3270 620 3240 {}
C {devices/lab_pin.sym} 620 3240 0 1 {name=l159 sig_type=std_logic lab=MN6_0_n3}
N 620 3330 620 3360 {}
C {devices/lab_pin.sym} 620 3360 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3300 0 0 {name=MN6_1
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
C {devices/lab_pin.sym} 780 3300 0 0 {name=l161 sig_type=std_logic lab=K6}
N 820 3300 850 3300 {}
C {devices/lab_pin.sym} 850 3300 0 1 {name=l162 sig_type=std_logic lab=VSS}
N 820 3270 820 3240 {}
C {devices/lab_pin.sym} 820 3240 0 1 {name=l163 sig_type=std_logic lab=K6}
N 820 3330 820 3360 {}
C {devices/lab_pin.sym} 820 3360 0 1 {name=l164 sig_type=std_logic lab=MN6_1_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3300 0 0 {name=MN6_1_s1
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
C {devices/lab_pin.sym} 980 3300 0 0 {name=l165 sig_type=std_logic lab=K6}
N 1020 3300 1050 3300 {}
C {devices/lab_pin.sym} 1050 3300 0 1 {name=l166 sig_type=std_logic lab=VSS}
N 1020 3270 1020 3240 {}
C {devices/lab_pin.sym} 1020 3240 0 1 {name=l167 sig_type=std_logic lab=MN6_1_n1}
N 1020 3330 1020 3360 {}
C {devices/lab_pin.sym} 1020 3360 0 1 {name=l168 sig_type=std_logic lab=MN6_1_n2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=MN6_1_s2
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
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l169 sig_type=std_logic lab=K6}
N 1220 3300 1250 3300 {}
C {devices/lab_pin.sym} 1250 3300 0 1 {name=l170 sig_type=std_logic lab=VSS}
N 1220 3270 1220 3240 {}
C {devices/lab_pin.sym} 1220 3240 0 1 {name=l171 sig_type=std_logic lab=MN6_1_n2}
N 1220 3330 1220 3360 {}
C {devices/lab_pin.sym} 1220 3360 0 1 {name=l172 sig_type=std_logic lab=MN6_1_n3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3300 0 0 {name=MN6_1_s3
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
C {devices/lab_pin.sym} 1380 3300 0 0 {name=l173 sig_type=std_logic lab=K6}
N 1420 3300 1450 3300 {}
C {devices/lab_pin.sym} 1450 3300 0 1 {name=l174 sig_type=std_logic lab=VSS}
N 1420 3270 1420 3240 {}
C {devices/lab_pin.sym} 1420 3240 0 1 {name=l175 sig_type=std_logic lab=MN6_1_n3}
N 1420 3330 1420 3360 {}
C {devices/lab_pin.sym} 1420 3360 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {MSP, 2 units} -160 3470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MSP_0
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
C {devices/lab_pin.sym} -20 3600 0 0 {name=l177 sig_type=std_logic lab=K6}
N 20 3600 50 3600 {}
C {devices/lab_pin.sym} 50 3600 0 1 {name=l178 sig_type=std_logic lab=VSS}
N 20 3570 20 3540 {}
C {devices/lab_pin.sym} 20 3540 0 1 {name=l179 sig_type=std_logic lab=XP}
N 20 3630 20 3660 {}
C {devices/lab_pin.sym} 20 3660 0 1 {name=l180 sig_type=std_logic lab=MSP_0_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 3600 0 0 {name=MSP_0_s1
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
C {devices/lab_pin.sym} 180 3600 0 0 {name=l181 sig_type=std_logic lab=K6}
N 220 3600 250 3600 {}
C {devices/lab_pin.sym} 250 3600 0 1 {name=l182 sig_type=std_logic lab=VSS}
N 220 3570 220 3540 {}
C {devices/lab_pin.sym} 220 3540 0 1 {name=l183 sig_type=std_logic lab=MSP_0_n1}
N 220 3630 220 3660 {}
C {devices/lab_pin.sym} 220 3660 0 1 {name=l184 sig_type=std_logic lab=MSP_0_n2}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=MSP_0_s2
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
C {devices/lab_pin.sym} 380 3600 0 0 {name=l185 sig_type=std_logic lab=K6}
N 420 3600 450 3600 {}
C {devices/lab_pin.sym} 450 3600 0 1 {name=l186 sig_type=std_logic lab=VSS}
N 420 3570 420 3540 {}
C {devices/lab_pin.sym} 420 3540 0 1 {name=l187 sig_type=std_logic lab=MSP_0_n2}
N 420 3630 420 3660 {}
C {devices/lab_pin.sym} 420 3660 0 1 {name=l188 sig_type=std_logic lab=MSP_0_n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=MSP_0_s3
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
C {devices/lab_pin.sym} 580 3600 0 0 {name=l189 sig_type=std_logic lab=K6}
N 620 3600 650 3600 {}
C {devices/lab_pin.sym} 650 3600 0 1 {name=l190 sig_type=std_logic lab=VSS}
N 620 3570 620 3540 {}
C {devices/lab_pin.sym} 620 3540 0 1 {name=l191 sig_type=std_logic lab=MSP_0_n3}
N 620 3630 620 3660 {}
C {devices/lab_pin.sym} 620 3660 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MSP_1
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
C {devices/lab_pin.sym} 780 3600 0 0 {name=l193 sig_type=std_logic lab=K6}
N 820 3600 850 3600 {}
C {devices/lab_pin.sym} 850 3600 0 1 {name=l194 sig_type=std_logic lab=VSS}
N 820 3570 820 3540 {}
C {devices/lab_pin.sym} 820 3540 0 1 {name=l195 sig_type=std_logic lab=XP}
N 820 3630 820 3660 {}
C {devices/lab_pin.sym} 820 3660 0 1 {name=l196 sig_type=std_logic lab=MSP_1_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3600 0 0 {name=MSP_1_s1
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
C {devices/lab_pin.sym} 980 3600 0 0 {name=l197 sig_type=std_logic lab=K6}
N 1020 3600 1050 3600 {}
C {devices/lab_pin.sym} 1050 3600 0 1 {name=l198 sig_type=std_logic lab=VSS}
N 1020 3570 1020 3540 {}
C {devices/lab_pin.sym} 1020 3540 0 1 {name=l199 sig_type=std_logic lab=MSP_1_n1}
N 1020 3630 1020 3660 {}
C {devices/lab_pin.sym} 1020 3660 0 1 {name=l200 sig_type=std_logic lab=MSP_1_n2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=MSP_1_s2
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
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l201 sig_type=std_logic lab=K6}
N 1220 3600 1250 3600 {}
C {devices/lab_pin.sym} 1250 3600 0 1 {name=l202 sig_type=std_logic lab=VSS}
N 1220 3570 1220 3540 {}
C {devices/lab_pin.sym} 1220 3540 0 1 {name=l203 sig_type=std_logic lab=MSP_1_n2}
N 1220 3630 1220 3660 {}
C {devices/lab_pin.sym} 1220 3660 0 1 {name=l204 sig_type=std_logic lab=MSP_1_n3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3600 0 0 {name=MSP_1_s3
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
C {devices/lab_pin.sym} 1380 3600 0 0 {name=l205 sig_type=std_logic lab=K6}
N 1420 3600 1450 3600 {}
C {devices/lab_pin.sym} 1450 3600 0 1 {name=l206 sig_type=std_logic lab=VSS}
N 1420 3570 1420 3540 {}
C {devices/lab_pin.sym} 1420 3540 0 1 {name=l207 sig_type=std_logic lab=MSP_1_n3}
N 1420 3630 1420 3660 {}
C {devices/lab_pin.sym} 1420 3660 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {MSN, 2 units} -160 3770 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=MSN_0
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
C {devices/lab_pin.sym} -20 3900 0 0 {name=l209 sig_type=std_logic lab=K5}
N 20 3900 50 3900 {}
C {devices/lab_pin.sym} 50 3900 0 1 {name=l210 sig_type=std_logic lab=VSS}
N 20 3870 20 3840 {}
C {devices/lab_pin.sym} 20 3840 0 1 {name=l211 sig_type=std_logic lab=XN}
N 20 3930 20 3960 {}
C {devices/lab_pin.sym} 20 3960 0 1 {name=l212 sig_type=std_logic lab=MSN_0_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 3900 0 0 {name=MSN_0_s1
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
C {devices/lab_pin.sym} 180 3900 0 0 {name=l213 sig_type=std_logic lab=K5}
N 220 3900 250 3900 {}
C {devices/lab_pin.sym} 250 3900 0 1 {name=l214 sig_type=std_logic lab=VSS}
N 220 3870 220 3840 {}
C {devices/lab_pin.sym} 220 3840 0 1 {name=l215 sig_type=std_logic lab=MSN_0_n1}
N 220 3930 220 3960 {}
C {devices/lab_pin.sym} 220 3960 0 1 {name=l216 sig_type=std_logic lab=MSN_0_n2}
C {sky130_fd_pr/nfet_01v8.sym} 400 3900 0 0 {name=MSN_0_s2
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
C {devices/lab_pin.sym} 380 3900 0 0 {name=l217 sig_type=std_logic lab=K5}
N 420 3900 450 3900 {}
C {devices/lab_pin.sym} 450 3900 0 1 {name=l218 sig_type=std_logic lab=VSS}
N 420 3870 420 3840 {}
C {devices/lab_pin.sym} 420 3840 0 1 {name=l219 sig_type=std_logic lab=MSN_0_n2}
N 420 3930 420 3960 {}
C {devices/lab_pin.sym} 420 3960 0 1 {name=l220 sig_type=std_logic lab=MSN_0_n3}
C {sky130_fd_pr/nfet_01v8.sym} 600 3900 0 0 {name=MSN_0_s3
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
C {devices/lab_pin.sym} 580 3900 0 0 {name=l221 sig_type=std_logic lab=K5}
N 620 3900 650 3900 {}
C {devices/lab_pin.sym} 650 3900 0 1 {name=l222 sig_type=std_logic lab=VSS}
N 620 3870 620 3840 {}
C {devices/lab_pin.sym} 620 3840 0 1 {name=l223 sig_type=std_logic lab=MSN_0_n3}
N 620 3930 620 3960 {}
C {devices/lab_pin.sym} 620 3960 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 3900 0 0 {name=MSN_1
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
C {devices/lab_pin.sym} 780 3900 0 0 {name=l225 sig_type=std_logic lab=K5}
N 820 3900 850 3900 {}
C {devices/lab_pin.sym} 850 3900 0 1 {name=l226 sig_type=std_logic lab=VSS}
N 820 3870 820 3840 {}
C {devices/lab_pin.sym} 820 3840 0 1 {name=l227 sig_type=std_logic lab=XN}
N 820 3930 820 3960 {}
C {devices/lab_pin.sym} 820 3960 0 1 {name=l228 sig_type=std_logic lab=MSN_1_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3900 0 0 {name=MSN_1_s1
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
C {devices/lab_pin.sym} 980 3900 0 0 {name=l229 sig_type=std_logic lab=K5}
N 1020 3900 1050 3900 {}
C {devices/lab_pin.sym} 1050 3900 0 1 {name=l230 sig_type=std_logic lab=VSS}
N 1020 3870 1020 3840 {}
C {devices/lab_pin.sym} 1020 3840 0 1 {name=l231 sig_type=std_logic lab=MSN_1_n1}
N 1020 3930 1020 3960 {}
C {devices/lab_pin.sym} 1020 3960 0 1 {name=l232 sig_type=std_logic lab=MSN_1_n2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3900 0 0 {name=MSN_1_s2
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
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l233 sig_type=std_logic lab=K5}
N 1220 3900 1250 3900 {}
C {devices/lab_pin.sym} 1250 3900 0 1 {name=l234 sig_type=std_logic lab=VSS}
N 1220 3870 1220 3840 {}
C {devices/lab_pin.sym} 1220 3840 0 1 {name=l235 sig_type=std_logic lab=MSN_1_n2}
N 1220 3930 1220 3960 {}
C {devices/lab_pin.sym} 1220 3960 0 1 {name=l236 sig_type=std_logic lab=MSN_1_n3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3900 0 0 {name=MSN_1_s3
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
C {devices/lab_pin.sym} 1380 3900 0 0 {name=l237 sig_type=std_logic lab=K5}
N 1420 3900 1450 3900 {}
C {devices/lab_pin.sym} 1450 3900 0 1 {name=l238 sig_type=std_logic lab=VSS}
N 1420 3870 1420 3840 {}
C {devices/lab_pin.sym} 1420 3840 0 1 {name=l239 sig_type=std_logic lab=MSN_1_n3}
N 1420 3930 1420 3960 {}
C {devices/lab_pin.sym} 1420 3960 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -600 0 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 40 0 1 {name=p1 lab=VSS}
C {devices/ipin.sym} -600 80 0 0 {name=p2 lab=Z}
C {devices/ipin.sym} -600 120 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=IB}
C {devices/opin.sym} -600 200 0 0 {name=p5 lab=XP}
C {devices/opin.sym} -600 240 0 0 {name=p6 lab=XN}
