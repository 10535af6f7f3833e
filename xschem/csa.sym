v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 0 -70 0 {}
L 4 70 0 90 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 -30 -20 -30 20 {}
L 4 -30 20 20 0 {}
L 4 -30 -20 20 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=IN dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=OUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDDA dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSSA dir=inout}
T {@symname} -25 55 0 0 0.2 0.2 {}
T {@name} 75 -65 0 0 0.2 0.2 {}
T {IN} -65 -7.5 0 0 0.15 0.15 {}
T {OUT} 65 -7.5 0 1 0.15 0.15 {}
T {VDDA} 5 -47.5 0 0 0.15 0.15 {}
T {VSSA} 5 35 0 0 0.15 0.15 {}
