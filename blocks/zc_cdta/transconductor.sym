v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=Z dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=VCM dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=IB dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VCN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=XP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=XN dir=out}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {Z} -115 -46 0 0 0.2 0.2 {}
T {VCM} -115 -6 0 0 0.2 0.2 {}
T {IB} -115 34 0 0 0.2 0.2 {}
T {VCN} -115 54 0 0 0.2 0.2 {}
T {XP} 115 -26 0 1 0.2 0.2 {}
T {XN} 115 14 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} -120 -105 0 0 0.25 0.25 {}
