v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -120 140 -120 {}
L 4 140 -120 140 120 {}
L 4 -140 120 140 120 {}
L 4 -140 -120 -140 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -40 -140 -40 {}
L 4 160 -60 140 -60 {}
L 4 160 -20 140 -20 {}
L 4 160 20 140 20 {}
L 4 160 60 140 60 {}
L 4 -160 0 -140 0 {}
L 4 -160 40 -140 40 {}
L 4 -160 80 -140 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -162.5 -82.5 -157.5 -77.5 {name=P dir=inout}
B 5 -162.5 -42.5 -157.5 -37.5 {name=N dir=inout}
B 5 157.5 -62.5 162.5 -57.5 {name=Z dir=out}
B 5 157.5 -22.5 162.5 -17.5 {name=ZC dir=out}
B 5 157.5 17.5 162.5 22.5 {name=XP dir=out}
B 5 157.5 57.5 162.5 62.5 {name=XN dir=out}
B 5 -162.5 -2.5 -157.5 2.5 {name=IREF dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=IB dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=VCM dir=in}
T {VDD} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 104 0 0 0.2 0.2 {hcenter=true}
T {P} -135 -86 0 0 0.2 0.2 {}
T {N} -135 -46 0 0 0.2 0.2 {}
T {Z} 135 -66 0 1 0.2 0.2 {}
T {ZC} 135 -26 0 1 0.2 0.2 {}
T {XP} 135 14 0 1 0.2 0.2 {}
T {XN} 135 54 0 1 0.2 0.2 {}
T {IREF} -135 -6 0 0 0.2 0.2 {}
T {IB} -135 34 0 0 0.2 0.2 {}
T {VCM} -135 74 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} -140 -145 0 0 0.25 0.25 {}
