v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist ota"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -100 80 -100 100 {}
L 4 -60 80 -60 100 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 60 80 60 100 {}
L 4 0 -100 0 -80 {}
L 4 100 80 100 100 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=in1p dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=in1n dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=in2p dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=in2n dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -102.5 97.5 -97.5 102.5 {name=itail dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=vbp dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=vcasn dir=in}
B 5 17.5 97.5 22.5 102.5 {name=vcasp dir=in}
B 5 57.5 97.5 62.5 102.5 {name=vcm dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {@name} 125 -100 0 0 0.25 0.25 {}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {in1p} -115 -56 0 0 0.18 0.18 {layer=8}
T {in1n} -115 -36 0 0 0.18 0.18 {layer=8}
T {in2p} -115 24 0 0 0.18 0.18 {layer=8}
T {in2n} -115 44 0 0 0.18 0.18 {layer=8}
T {outp} 115 -26 0 1 0.18 0.18 {layer=8}
T {outn} 115 14 0 1 0.18 0.18 {layer=8}
T {vdd} 0 -76 0 0 0.18 0.18 {layer=8 hcenter=true}
T {itail} -100 62 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vbp} -60 62 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vcasn} -20 62 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vcasp} 20 62 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vcm} 60 62 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vss} 100 62 0 0 0.18 0.18 {layer=8 hcenter=true}
