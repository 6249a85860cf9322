v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZC-CDTA input cell, plain common gate with W held by the Ie sink} -160 -400 0 0 0.6 0.6 {}
T {I1, 15 units} -160 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1_0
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=VBP}
N 20 0 50 0 {}
C {devices/lab_pin.sym} 50 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -30 20 -60 {}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 30 20 60 {}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MI1_1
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=VBP}
N 220 0 250 0 {}
C {devices/lab_pin.sym} 250 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 220 -30 220 -60 {}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 220 30 220 60 {}
C {devices/lab_pin.sym} 220 60 0 1 {name=l8 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI1_2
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=VBP}
N 420 0 450 0 {}
C {devices/lab_pin.sym} 450 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 420 -30 420 -60 {}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 420 30 420 60 {}
C {devices/lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MI1_3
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=VBP}
N 620 0 650 0 {}
C {devices/lab_pin.sym} 650 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 620 -30 620 -60 {}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 620 30 620 60 {}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MI1_4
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=VBP}
N 820 0 850 0 {}
C {devices/lab_pin.sym} 850 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 820 -30 820 -60 {}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 820 30 820 60 {}
C {devices/lab_pin.sym} 820 60 0 1 {name=l20 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MI1_5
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
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=VBP}
N 1020 0 1050 0 {}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 1020 -30 1020 -60 {}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1020 30 1020 60 {}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l24 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MI1_6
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=VBP}
N 1220 0 1250 0 {}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1220 -30 1220 -60 {}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1220 30 1220 60 {}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l28 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MI1_7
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
C {devices/lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=VBP}
N 1420 0 1450 0 {}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 1420 -30 1420 -60 {}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1420 30 1420 60 {}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l32 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MI1_8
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
C {devices/lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=VBP}
N 1620 0 1650 0 {}
C {devices/lab_pin.sym} 1650 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 1620 -30 1620 -60 {}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 1620 30 1620 60 {}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l36 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MI1_9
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
C {devices/lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=VBP}
N 1820 0 1850 0 {}
C {devices/lab_pin.sym} 1850 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 1820 -30 1820 -60 {}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 1820 30 1820 60 {}
C {devices/lab_pin.sym} 1820 60 0 1 {name=l40 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MI1_10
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
C {devices/lab_pin.sym} 1980 0 0 0 {name=l41 sig_type=std_logic lab=VBP}
N 2020 0 2050 0 {}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 2020 -30 2020 -60 {}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 2020 30 2020 60 {}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l44 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MI1_11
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
C {devices/lab_pin.sym} 2180 0 0 0 {name=l45 sig_type=std_logic lab=VBP}
N 2220 0 2250 0 {}
C {devices/lab_pin.sym} 2250 0 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 2220 -30 2220 -60 {}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 2220 30 2220 60 {}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l48 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MI1_12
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
C {devices/lab_pin.sym} 2380 0 0 0 {name=l49 sig_type=std_logic lab=VBP}
N 2420 0 2450 0 {}
C {devices/lab_pin.sym} 2450 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 2420 -30 2420 -60 {}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 2420 30 2420 60 {}
C {devices/lab_pin.sym} 2420 60 0 1 {name=l52 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MI1_13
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
C {devices/lab_pin.sym} 2580 0 0 0 {name=l53 sig_type=std_logic lab=VBP}
N 2620 0 2650 0 {}
C {devices/lab_pin.sym} 2650 0 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 2620 -30 2620 -60 {}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 2620 30 2620 60 {}
C {devices/lab_pin.sym} 2620 60 0 1 {name=l56 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MI1_14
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
C {devices/lab_pin.sym} 2780 0 0 0 {name=l57 sig_type=std_logic lab=VBP}
N 2820 0 2850 0 {}
C {devices/lab_pin.sym} 2850 0 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 2820 -30 2820 -60 {}
C {devices/lab_pin.sym} 2820 -60 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 2820 30 2820 60 {}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l60 sig_type=std_logic lab=X}
T {M1, own n-well on X, and M2} -160 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1
W=160
L=0.5
nf=16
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l61 sig_type=std_logic lab=W}
N 20 300 50 300 {}
C {devices/lab_pin.sym} 50 300 0 1 {name=l62 sig_type=std_logic lab=X}
N 20 270 20 240 {}
C {devices/lab_pin.sym} 20 240 0 1 {name=l63 sig_type=std_logic lab=X}
N 20 330 20 360 {}
C {devices/lab_pin.sym} 20 360 0 1 {name=l64 sig_type=std_logic lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M2
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 380 300 0 0 {name=l65 sig_type=std_logic lab=W}
N 420 300 450 300 {}
C {devices/lab_pin.sym} 450 300 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 420 270 420 240 {}
C {devices/lab_pin.sym} 420 240 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 420 330 420 360 {}
C {devices/lab_pin.sym} 420 360 0 1 {name=l68 sig_type=std_logic lab=W}
T {M3, 11 units, low-voltage cascode} -160 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3C_0
W=0.5
L=0.5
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
C {devices/lab_pin.sym} -20 600 0 0 {name=l69 sig_type=std_logic lab=VCN}
N 20 600 50 600 {}
C {devices/lab_pin.sym} 50 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 20 570 20 540 {}
C {devices/lab_pin.sym} 20 540 0 1 {name=l71 sig_type=std_logic lab=Y}
N 20 630 20 660 {}
C {devices/lab_pin.sym} 20 660 0 1 {name=l72 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M3_0
W=0.5
L=3.5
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
C {devices/lab_pin.sym} -20 750 0 0 {name=l73 sig_type=std_logic lab=Y}
N 20 750 50 750 {}
C {devices/lab_pin.sym} 50 750 0 1 {name=l74 sig_type=std_logic lab=VSS}
N 20 720 20 690 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 sig_type=std_logic lab=Y3}
N 20 780 20 810 {}
C {devices/lab_pin.sym} 20 810 0 1 {name=l76 sig_type=std_logic lab=M3_0_n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=M3_0_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 180 750 0 0 {name=l77 sig_type=std_logic lab=Y}
N 220 750 250 750 {}
C {devices/lab_pin.sym} 250 750 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 220 720 220 690 {}
C {devices/lab_pin.sym} 220 690 0 1 {name=l79 sig_type=std_logic lab=M3_0_n1}
N 220 780 220 810 {}
C {devices/lab_pin.sym} 220 810 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M3C_1
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 380 600 0 0 {name=l81 sig_type=std_logic lab=VCN}
N 420 600 450 600 {}
C {devices/lab_pin.sym} 450 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 420 570 420 540 {}
C {devices/lab_pin.sym} 420 540 0 1 {name=l83 sig_type=std_logic lab=Y}
N 420 630 420 660 {}
C {devices/lab_pin.sym} 420 660 0 1 {name=l84 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M3_1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 380 750 0 0 {name=l85 sig_type=std_logic lab=Y}
N 420 750 450 750 {}
C {devices/lab_pin.sym} 450 750 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 420 720 420 690 {}
C {devices/lab_pin.sym} 420 690 0 1 {name=l87 sig_type=std_logic lab=Y3}
N 420 780 420 810 {}
C {devices/lab_pin.sym} 420 810 0 1 {name=l88 sig_type=std_logic lab=M3_1_n1}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M3_1_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 580 750 0 0 {name=l89 sig_type=std_logic lab=Y}
N 620 750 650 750 {}
C {devices/lab_pin.sym} 650 750 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 620 720 620 690 {}
C {devices/lab_pin.sym} 620 690 0 1 {name=l91 sig_type=std_logic lab=M3_1_n1}
N 620 780 620 810 {}
C {devices/lab_pin.sym} 620 810 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M3C_2
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 780 600 0 0 {name=l93 sig_type=std_logic lab=VCN}
N 820 600 850 600 {}
C {devices/lab_pin.sym} 850 600 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 820 570 820 540 {}
C {devices/lab_pin.sym} 820 540 0 1 {name=l95 sig_type=std_logic lab=Y}
N 820 630 820 660 {}
C {devices/lab_pin.sym} 820 660 0 1 {name=l96 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M3_2
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 780 750 0 0 {name=l97 sig_type=std_logic lab=Y}
N 820 750 850 750 {}
C {devices/lab_pin.sym} 850 750 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 820 720 820 690 {}
C {devices/lab_pin.sym} 820 690 0 1 {name=l99 sig_type=std_logic lab=Y3}
N 820 780 820 810 {}
C {devices/lab_pin.sym} 820 810 0 1 {name=l100 sig_type=std_logic lab=M3_2_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=M3_2_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 980 750 0 0 {name=l101 sig_type=std_logic lab=Y}
N 1020 750 1050 750 {}
C {devices/lab_pin.sym} 1050 750 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 1020 720 1020 690 {}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l103 sig_type=std_logic lab=M3_2_n1}
N 1020 780 1020 810 {}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M3C_3
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1180 600 0 0 {name=l105 sig_type=std_logic lab=VCN}
N 1220 600 1250 600 {}
C {devices/lab_pin.sym} 1250 600 0 1 {name=l106 sig_type=std_logic lab=VSS}
N 1220 570 1220 540 {}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l107 sig_type=std_logic lab=Y}
N 1220 630 1220 660 {}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l108 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M3_3
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 1180 750 0 0 {name=l109 sig_type=std_logic lab=Y}
N 1220 750 1250 750 {}
C {devices/lab_pin.sym} 1250 750 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 1220 720 1220 690 {}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l111 sig_type=std_logic lab=Y3}
N 1220 780 1220 810 {}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l112 sig_type=std_logic lab=M3_3_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=M3_3_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 1380 750 0 0 {name=l113 sig_type=std_logic lab=Y}
N 1420 750 1450 750 {}
C {devices/lab_pin.sym} 1450 750 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 1420 720 1420 690 {}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l115 sig_type=std_logic lab=M3_3_n1}
N 1420 780 1420 810 {}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M3C_4
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1580 600 0 0 {name=l117 sig_type=std_logic lab=VCN}
N 1620 600 1650 600 {}
C {devices/lab_pin.sym} 1650 600 0 1 {name=l118 sig_type=std_logic lab=VSS}
N 1620 570 1620 540 {}
C {devices/lab_pin.sym} 1620 540 0 1 {name=l119 sig_type=std_logic lab=Y}
N 1620 630 1620 660 {}
C {devices/lab_pin.sym} 1620 660 0 1 {name=l120 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=M3_4
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 1580 750 0 0 {name=l121 sig_type=std_logic lab=Y}
N 1620 750 1650 750 {}
C {devices/lab_pin.sym} 1650 750 0 1 {name=l122 sig_type=std_logic lab=VSS}
N 1620 720 1620 690 {}
C {devices/lab_pin.sym} 1620 690 0 1 {name=l123 sig_type=std_logic lab=Y3}
N 1620 780 1620 810 {}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l124 sig_type=std_logic lab=M3_4_n1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=M3_4_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 1780 750 0 0 {name=l125 sig_type=std_logic lab=Y}
N 1820 750 1850 750 {}
C {devices/lab_pin.sym} 1850 750 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 1820 720 1820 690 {}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l127 sig_type=std_logic lab=M3_4_n1}
N 1820 780 1820 810 {}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M3C_5
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 1980 600 0 0 {name=l129 sig_type=std_logic lab=VCN}
N 2020 600 2050 600 {}
C {devices/lab_pin.sym} 2050 600 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 2020 570 2020 540 {}
C {devices/lab_pin.sym} 2020 540 0 1 {name=l131 sig_type=std_logic lab=Y}
N 2020 630 2020 660 {}
C {devices/lab_pin.sym} 2020 660 0 1 {name=l132 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=M3_5
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 1980 750 0 0 {name=l133 sig_type=std_logic lab=Y}
N 2020 750 2050 750 {}
C {devices/lab_pin.sym} 2050 750 0 1 {name=l134 sig_type=std_logic lab=VSS}
N 2020 720 2020 690 {}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l135 sig_type=std_logic lab=Y3}
N 2020 780 2020 810 {}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l136 sig_type=std_logic lab=M3_5_n1}
C {sky130_fd_pr/nfet_01v8.sym} 2200 750 0 0 {name=M3_5_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 2180 750 0 0 {name=l137 sig_type=std_logic lab=Y}
N 2220 750 2250 750 {}
C {devices/lab_pin.sym} 2250 750 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 2220 720 2220 690 {}
C {devices/lab_pin.sym} 2220 690 0 1 {name=l139 sig_type=std_logic lab=M3_5_n1}
N 2220 780 2220 810 {}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M3C_6
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 2380 600 0 0 {name=l141 sig_type=std_logic lab=VCN}
N 2420 600 2450 600 {}
C {devices/lab_pin.sym} 2450 600 0 1 {name=l142 sig_type=std_logic lab=VSS}
N 2420 570 2420 540 {}
C {devices/lab_pin.sym} 2420 540 0 1 {name=l143 sig_type=std_logic lab=Y}
N 2420 630 2420 660 {}
C {devices/lab_pin.sym} 2420 660 0 1 {name=l144 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=M3_6
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 2380 750 0 0 {name=l145 sig_type=std_logic lab=Y}
N 2420 750 2450 750 {}
C {devices/lab_pin.sym} 2450 750 0 1 {name=l146 sig_type=std_logic lab=VSS}
N 2420 720 2420 690 {}
C {devices/lab_pin.sym} 2420 690 0 1 {name=l147 sig_type=std_logic lab=Y3}
N 2420 780 2420 810 {}
C {devices/lab_pin.sym} 2420 810 0 1 {name=l148 sig_type=std_logic lab=M3_6_n1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 750 0 0 {name=M3_6_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 2580 750 0 0 {name=l149 sig_type=std_logic lab=Y}
N 2620 750 2650 750 {}
C {devices/lab_pin.sym} 2650 750 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 2620 720 2620 690 {}
C {devices/lab_pin.sym} 2620 690 0 1 {name=l151 sig_type=std_logic lab=M3_6_n1}
N 2620 780 2620 810 {}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M3C_7
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 2780 600 0 0 {name=l153 sig_type=std_logic lab=VCN}
N 2820 600 2850 600 {}
C {devices/lab_pin.sym} 2850 600 0 1 {name=l154 sig_type=std_logic lab=VSS}
N 2820 570 2820 540 {}
C {devices/lab_pin.sym} 2820 540 0 1 {name=l155 sig_type=std_logic lab=Y}
N 2820 630 2820 660 {}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l156 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 2800 750 0 0 {name=M3_7
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 2780 750 0 0 {name=l157 sig_type=std_logic lab=Y}
N 2820 750 2850 750 {}
C {devices/lab_pin.sym} 2850 750 0 1 {name=l158 sig_type=std_logic lab=VSS}
N 2820 720 2820 690 {}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l159 sig_type=std_logic lab=Y3}
N 2820 780 2820 810 {}
C {devices/lab_pin.sym} 2820 810 0 1 {name=l160 sig_type=std_logic lab=M3_7_n1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=M3_7_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 2980 750 0 0 {name=l161 sig_type=std_logic lab=Y}
N 3020 750 3050 750 {}
C {devices/lab_pin.sym} 3050 750 0 1 {name=l162 sig_type=std_logic lab=VSS}
N 3020 720 3020 690 {}
C {devices/lab_pin.sym} 3020 690 0 1 {name=l163 sig_type=std_logic lab=M3_7_n1}
N 3020 780 3020 810 {}
C {devices/lab_pin.sym} 3020 810 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=M3C_8
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 3180 600 0 0 {name=l165 sig_type=std_logic lab=VCN}
N 3220 600 3250 600 {}
C {devices/lab_pin.sym} 3250 600 0 1 {name=l166 sig_type=std_logic lab=VSS}
N 3220 570 3220 540 {}
C {devices/lab_pin.sym} 3220 540 0 1 {name=l167 sig_type=std_logic lab=Y}
N 3220 630 3220 660 {}
C {devices/lab_pin.sym} 3220 660 0 1 {name=l168 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 3200 750 0 0 {name=M3_8
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 3180 750 0 0 {name=l169 sig_type=std_logic lab=Y}
N 3220 750 3250 750 {}
C {devices/lab_pin.sym} 3250 750 0 1 {name=l170 sig_type=std_logic lab=VSS}
N 3220 720 3220 690 {}
C {devices/lab_pin.sym} 3220 690 0 1 {name=l171 sig_type=std_logic lab=Y3}
N 3220 780 3220 810 {}
C {devices/lab_pin.sym} 3220 810 0 1 {name=l172 sig_type=std_logic lab=M3_8_n1}
C {sky130_fd_pr/nfet_01v8.sym} 3400 750 0 0 {name=M3_8_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 3380 750 0 0 {name=l173 sig_type=std_logic lab=Y}
N 3420 750 3450 750 {}
C {devices/lab_pin.sym} 3450 750 0 1 {name=l174 sig_type=std_logic lab=VSS}
N 3420 720 3420 690 {}
C {devices/lab_pin.sym} 3420 690 0 1 {name=l175 sig_type=std_logic lab=M3_8_n1}
N 3420 780 3420 810 {}
C {devices/lab_pin.sym} 3420 810 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=M3C_9
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 3580 600 0 0 {name=l177 sig_type=std_logic lab=VCN}
N 3620 600 3650 600 {}
C {devices/lab_pin.sym} 3650 600 0 1 {name=l178 sig_type=std_logic lab=VSS}
N 3620 570 3620 540 {}
C {devices/lab_pin.sym} 3620 540 0 1 {name=l179 sig_type=std_logic lab=Y}
N 3620 630 3620 660 {}
C {devices/lab_pin.sym} 3620 660 0 1 {name=l180 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 3600 750 0 0 {name=M3_9
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 3580 750 0 0 {name=l181 sig_type=std_logic lab=Y}
N 3620 750 3650 750 {}
C {devices/lab_pin.sym} 3650 750 0 1 {name=l182 sig_type=std_logic lab=VSS}
N 3620 720 3620 690 {}
C {devices/lab_pin.sym} 3620 690 0 1 {name=l183 sig_type=std_logic lab=Y3}
N 3620 780 3620 810 {}
C {devices/lab_pin.sym} 3620 810 0 1 {name=l184 sig_type=std_logic lab=M3_9_n1}
C {sky130_fd_pr/nfet_01v8.sym} 3800 750 0 0 {name=M3_9_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 3780 750 0 0 {name=l185 sig_type=std_logic lab=Y}
N 3820 750 3850 750 {}
C {devices/lab_pin.sym} 3850 750 0 1 {name=l186 sig_type=std_logic lab=VSS}
N 3820 720 3820 690 {}
C {devices/lab_pin.sym} 3820 690 0 1 {name=l187 sig_type=std_logic lab=M3_9_n1}
N 3820 780 3820 810 {}
C {devices/lab_pin.sym} 3820 810 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=M3C_10
W=0.5
L=0.5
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
C {devices/lab_pin.sym} 3980 600 0 0 {name=l189 sig_type=std_logic lab=VCN}
N 4020 600 4050 600 {}
C {devices/lab_pin.sym} 4050 600 0 1 {name=l190 sig_type=std_logic lab=VSS}
N 4020 570 4020 540 {}
C {devices/lab_pin.sym} 4020 540 0 1 {name=l191 sig_type=std_logic lab=Y}
N 4020 630 4020 660 {}
C {devices/lab_pin.sym} 4020 660 0 1 {name=l192 sig_type=std_logic lab=Y3}
C {sky130_fd_pr/nfet_01v8.sym} 4000 750 0 0 {name=M3_10
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 3980 750 0 0 {name=l193 sig_type=std_logic lab=Y}
N 4020 750 4050 750 {}
C {devices/lab_pin.sym} 4050 750 0 1 {name=l194 sig_type=std_logic lab=VSS}
N 4020 720 4020 690 {}
C {devices/lab_pin.sym} 4020 690 0 1 {name=l195 sig_type=std_logic lab=Y3}
N 4020 780 4020 810 {}
C {devices/lab_pin.sym} 4020 810 0 1 {name=l196 sig_type=std_logic lab=M3_10_n1}
C {sky130_fd_pr/nfet_01v8.sym} 4200 750 0 0 {name=M3_10_s1
W=0.5
L=3.5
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
C {devices/lab_pin.sym} 4180 750 0 0 {name=l197 sig_type=std_logic lab=Y}
N 4220 750 4250 750 {}
C {devices/lab_pin.sym} 4250 750 0 1 {name=l198 sig_type=std_logic lab=VSS}
N 4220 720 4220 690 {}
C {devices/lab_pin.sym} 4220 690 0 1 {name=l199 sig_type=std_logic lab=M3_10_n1}
N 4220 780 4220 810 {}
C {devices/lab_pin.sym} 4220 810 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {Y sink, 7 units} -160 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSYC_0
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l201 sig_type=std_logic lab=VCN}
N 20 1200 50 1200 {}
C {devices/lab_pin.sym} 50 1200 0 1 {name=l202 sig_type=std_logic lab=VSS}
N 20 1170 20 1140 {}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l203 sig_type=std_logic lab=Y}
N 20 1230 20 1260 {}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l204 sig_type=std_logic lab=YS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MSY_0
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
C {devices/lab_pin.sym} -20 1350 0 0 {name=l205 sig_type=std_logic lab=VBN}
N 20 1350 50 1350 {}
C {devices/lab_pin.sym} 50 1350 0 1 {name=l206 sig_type=std_logic lab=VSS}
N 20 1320 20 1290 {}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l207 sig_type=std_logic lab=YS}
N 20 1380 20 1410 {}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MSYC_1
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
C {devices/lab_pin.sym} 180 1200 0 0 {name=l209 sig_type=std_logic lab=VCN}
N 220 1200 250 1200 {}
C {devices/lab_pin.sym} 250 1200 0 1 {name=l210 sig_type=std_logic lab=VSS}
N 220 1170 220 1140 {}
C {devices/lab_pin.sym} 220 1140 0 1 {name=l211 sig_type=std_logic lab=Y}
N 220 1230 220 1260 {}
C {devices/lab_pin.sym} 220 1260 0 1 {name=l212 sig_type=std_logic lab=YS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1350 0 0 {name=MSY_1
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
C {devices/lab_pin.sym} 180 1350 0 0 {name=l213 sig_type=std_logic lab=VBN}
N 220 1350 250 1350 {}
C {devices/lab_pin.sym} 250 1350 0 1 {name=l214 sig_type=std_logic lab=VSS}
N 220 1320 220 1290 {}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l215 sig_type=std_logic lab=YS}
N 220 1380 220 1410 {}
C {devices/lab_pin.sym} 220 1410 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MSYC_2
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
C {devices/lab_pin.sym} 380 1200 0 0 {name=l217 sig_type=std_logic lab=VCN}
N 420 1200 450 1200 {}
C {devices/lab_pin.sym} 450 1200 0 1 {name=l218 sig_type=std_logic lab=VSS}
N 420 1170 420 1140 {}
C {devices/lab_pin.sym} 420 1140 0 1 {name=l219 sig_type=std_logic lab=Y}
N 420 1230 420 1260 {}
C {devices/lab_pin.sym} 420 1260 0 1 {name=l220 sig_type=std_logic lab=YS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=MSY_2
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
C {devices/lab_pin.sym} 380 1350 0 0 {name=l221 sig_type=std_logic lab=VBN}
N 420 1350 450 1350 {}
C {devices/lab_pin.sym} 450 1350 0 1 {name=l222 sig_type=std_logic lab=VSS}
N 420 1320 420 1290 {}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l223 sig_type=std_logic lab=YS}
N 420 1380 420 1410 {}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MSYC_3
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
C {devices/lab_pin.sym} 580 1200 0 0 {name=l225 sig_type=std_logic lab=VCN}
N 620 1200 650 1200 {}
C {devices/lab_pin.sym} 650 1200 0 1 {name=l226 sig_type=std_logic lab=VSS}
N 620 1170 620 1140 {}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l227 sig_type=std_logic lab=Y}
N 620 1230 620 1260 {}
C {devices/lab_pin.sym} 620 1260 0 1 {name=l228 sig_type=std_logic lab=YS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MSY_3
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
C {devices/lab_pin.sym} 580 1350 0 0 {name=l229 sig_type=std_logic lab=VBN}
N 620 1350 650 1350 {}
C {devices/lab_pin.sym} 650 1350 0 1 {name=l230 sig_type=std_logic lab=VSS}
N 620 1320 620 1290 {}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l231 sig_type=std_logic lab=YS}
N 620 1380 620 1410 {}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSYC_4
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
C {devices/lab_pin.sym} 780 1200 0 0 {name=l233 sig_type=std_logic lab=VCN}
N 820 1200 850 1200 {}
C {devices/lab_pin.sym} 850 1200 0 1 {name=l234 sig_type=std_logic lab=VSS}
N 820 1170 820 1140 {}
C {devices/lab_pin.sym} 820 1140 0 1 {name=l235 sig_type=std_logic lab=Y}
N 820 1230 820 1260 {}
C {devices/lab_pin.sym} 820 1260 0 1 {name=l236 sig_type=std_logic lab=YS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1350 0 0 {name=MSY_4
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
C {devices/lab_pin.sym} 780 1350 0 0 {name=l237 sig_type=std_logic lab=VBN}
N 820 1350 850 1350 {}
C {devices/lab_pin.sym} 850 1350 0 1 {name=l238 sig_type=std_logic lab=VSS}
N 820 1320 820 1290 {}
C {devices/lab_pin.sym} 820 1290 0 1 {name=l239 sig_type=std_logic lab=YS}
N 820 1380 820 1410 {}
C {devices/lab_pin.sym} 820 1410 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MSYC_5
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
C {devices/lab_pin.sym} 980 1200 0 0 {name=l241 sig_type=std_logic lab=VCN}
N 1020 1200 1050 1200 {}
C {devices/lab_pin.sym} 1050 1200 0 1 {name=l242 sig_type=std_logic lab=VSS}
N 1020 1170 1020 1140 {}
C {devices/lab_pin.sym} 1020 1140 0 1 {name=l243 sig_type=std_logic lab=Y}
N 1020 1230 1020 1260 {}
C {devices/lab_pin.sym} 1020 1260 0 1 {name=l244 sig_type=std_logic lab=YS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1350 0 0 {name=MSY_5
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
C {devices/lab_pin.sym} 980 1350 0 0 {name=l245 sig_type=std_logic lab=VBN}
N 1020 1350 1050 1350 {}
C {devices/lab_pin.sym} 1050 1350 0 1 {name=l246 sig_type=std_logic lab=VSS}
N 1020 1320 1020 1290 {}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l247 sig_type=std_logic lab=YS}
N 1020 1380 1020 1410 {}
C {devices/lab_pin.sym} 1020 1410 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MSYC_6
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
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l249 sig_type=std_logic lab=VCN}
N 1220 1200 1250 1200 {}
C {devices/lab_pin.sym} 1250 1200 0 1 {name=l250 sig_type=std_logic lab=VSS}
N 1220 1170 1220 1140 {}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l251 sig_type=std_logic lab=Y}
N 1220 1230 1220 1260 {}
C {devices/lab_pin.sym} 1220 1260 0 1 {name=l252 sig_type=std_logic lab=YS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=MSY_6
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
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l253 sig_type=std_logic lab=VBN}
N 1220 1350 1250 1350 {}
C {devices/lab_pin.sym} 1250 1350 0 1 {name=l254 sig_type=std_logic lab=VSS}
N 1220 1320 1220 1290 {}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l255 sig_type=std_logic lab=YS}
N 1220 1380 1220 1410 {}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {Ie, 6 units} -160 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MIE_0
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=l257 sig_type=std_logic lab=VBN}
N 20 1800 50 1800 {}
C {devices/lab_pin.sym} 50 1800 0 1 {name=l258 sig_type=std_logic lab=VSS}
N 20 1770 20 1740 {}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l259 sig_type=std_logic lab=W}
N 20 1830 20 1860 {}
C {devices/lab_pin.sym} 20 1860 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MIE_1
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
C {devices/lab_pin.sym} 180 1800 0 0 {name=l261 sig_type=std_logic lab=VBN}
N 220 1800 250 1800 {}
C {devices/lab_pin.sym} 250 1800 0 1 {name=l262 sig_type=std_logic lab=VSS}
N 220 1770 220 1740 {}
C {devices/lab_pin.sym} 220 1740 0 1 {name=l263 sig_type=std_logic lab=W}
N 220 1830 220 1860 {}
C {devices/lab_pin.sym} 220 1860 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MIE_2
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
C {devices/lab_pin.sym} 380 1800 0 0 {name=l265 sig_type=std_logic lab=VBN}
N 420 1800 450 1800 {}
C {devices/lab_pin.sym} 450 1800 0 1 {name=l266 sig_type=std_logic lab=VSS}
N 420 1770 420 1740 {}
C {devices/lab_pin.sym} 420 1740 0 1 {name=l267 sig_type=std_logic lab=W}
N 420 1830 420 1860 {}
C {devices/lab_pin.sym} 420 1860 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MIE_3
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
C {devices/lab_pin.sym} 580 1800 0 0 {name=l269 sig_type=std_logic lab=VBN}
N 620 1800 650 1800 {}
C {devices/lab_pin.sym} 650 1800 0 1 {name=l270 sig_type=std_logic lab=VSS}
N 620 1770 620 1740 {}
C {devices/lab_pin.sym} 620 1740 0 1 {name=l271 sig_type=std_logic lab=W}
N 620 1830 620 1860 {}
C {devices/lab_pin.sym} 620 1860 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MIE_4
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
C {devices/lab_pin.sym} 780 1800 0 0 {name=l273 sig_type=std_logic lab=VBN}
N 820 1800 850 1800 {}
C {devices/lab_pin.sym} 850 1800 0 1 {name=l274 sig_type=std_logic lab=VSS}
N 820 1770 820 1740 {}
C {devices/lab_pin.sym} 820 1740 0 1 {name=l275 sig_type=std_logic lab=W}
N 820 1830 820 1860 {}
C {devices/lab_pin.sym} 820 1860 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MIE_5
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
C {devices/lab_pin.sym} 980 1800 0 0 {name=l277 sig_type=std_logic lab=VBN}
N 1020 1800 1050 1800 {}
C {devices/lab_pin.sym} 1050 1800 0 1 {name=l278 sig_type=std_logic lab=VSS}
N 1020 1770 1020 1740 {}
C {devices/lab_pin.sym} 1020 1740 0 1 {name=l279 sig_type=std_logic lab=W}
N 1020 1830 1020 1860 {}
C {devices/lab_pin.sym} 1020 1860 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {damping capacitors on W, 0 units} -160 1970 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 0 0 1 {name=p0 lab=VDD}
C {devices/iopin.sym} -600 40 0 1 {name=p1 lab=VSS}
C {devices/iopin.sym} -600 80 0 1 {name=p2 lab=X}
C {devices/iopin.sym} -600 120 0 1 {name=p3 lab=Y}
C {devices/ipin.sym} -600 160 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -600 200 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -600 240 0 0 {name=p6 lab=VCN}
