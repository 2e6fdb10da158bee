v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota_bias"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 0 -120 0 {}
L 4 -140 60 -120 60 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ibias dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=vtune dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=vcm dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=itail1 dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=itail2 dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=itail3 dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=itail4 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=itail5 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=vbp dir=out}
B 5 137.5 57.5 142.5 62.5 {name=vcasn dir=out}
B 5 137.5 97.5 142.5 102.5 {name=vcasp dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@name} 125 -140 0 0 0.25 0.25 {}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {ibias} -115 -64 0 0 0.18 0.18 {layer=8}
T {vtune} -115 -4 0 0 0.18 0.18 {layer=8}
T {vcm} -115 56 0 0 0.18 0.18 {layer=8}
T {itail1} 115 -104 0 1 0.18 0.18 {layer=8}
T {itail2} 115 -84 0 1 0.18 0.18 {layer=8}
T {itail3} 115 -64 0 1 0.18 0.18 {layer=8}
T {itail4} 115 -44 0 1 0.18 0.18 {layer=8}
T {itail5} 115 -24 0 1 0.18 0.18 {layer=8}
T {vbp} 115 16 0 1 0.18 0.18 {layer=8}
T {vcasn} 115 56 0 1 0.18 0.18 {layer=8}
T {vcasp} 115 96 0 1 0.18 0.18 {layer=8}
T {vdd} 0 -116 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vss} 0 104 0 0 0.18 0.18 {layer=8 hcenter=true}
