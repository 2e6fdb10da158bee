v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist gmc_filter"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vinp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vinn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=voutp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=voutn dir=out}
B 5 -142.5 17.5 -137.5 22.5 {name=vtune dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=vcm dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=ibias dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} 125 -100 0 0 0.25 0.25 {}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {vinp} -115 -66 0 0 0.18 0.18 {layer=8}
T {vinn} -115 -46 0 0 0.18 0.18 {layer=8}
T {voutp} 115 -26 0 1 0.18 0.18 {layer=8}
T {voutn} 115 14 0 1 0.18 0.18 {layer=8}
T {vtune} -115 14 0 0 0.18 0.18 {layer=8}
T {vcm} -115 34 0 0 0.18 0.18 {layer=8}
T {ibias} -115 54 0 0 0.18 0.18 {layer=8}
T {vdd} 0 -76 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vss} 0 64 0 0 0.18 0.18 {layer=8 hcenter=true}
