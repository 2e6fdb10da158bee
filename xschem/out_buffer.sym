v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist out_buffer"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -60 80 -60 100 {}
L 4 0 80 0 100 {}
L 4 60 80 60 100 {}
L 4 0 -100 0 -80 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inp dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=inn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -62.5 97.5 -57.5 102.5 {name=vbn dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vcm dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
T {@name} 125 -100 0 0 0.25 0.25 {}
T {@symname} 0 -15 0 0 0.3 0.3 {hcenter=true}
T {inp} -115 -26 0 0 0.18 0.18 {layer=8}
T {inn} -115 14 0 0 0.18 0.18 {layer=8}
T {outp} 115 -26 0 1 0.18 0.18 {layer=8}
T {outn} 115 14 0 1 0.18 0.18 {layer=8}
T {vdd} 0 -76 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vbn} -60 62 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vcm} 0 62 0 0 0.18 0.18 {layer=8 hcenter=true}
T {vss} 60 62 0 0 0.18 0.18 {layer=8 hcenter=true}
