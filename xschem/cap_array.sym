v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cap_array"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 0 80 0 100 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=c1a dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=c1b dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=c2a dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=c2b dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=c3a dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=c3b dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@name} 105 -100 0 0 0.25 0.25 {}
T {@symname} 20 -15 0 0 0.3 0.3 {hcenter=true}
T {c1a} -95 -56 0 0 0.18 0.18 {layer=8}
T {c1b} -95 -36 0 0 0.18 0.18 {layer=8}
T {c2a} -95 -16 0 0 0.18 0.18 {layer=8}
T {c2b} -95 4 0 0 0.18 0.18 {layer=8}
T {c3a} -95 24 0 0 0.18 0.18 {layer=8}
T {c3b} -95 44 0 0 0.18 0.18 {layer=8}
T {vss} 0 62 0 0 0.18 0.18 {layer=8 hcenter=true}
