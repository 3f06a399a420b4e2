v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {============================================================
tgsw.sym -- transmission gate symbol
============================================================} -60 -120 0 0 0.2 0.2 {hide=true}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=CK dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=CKB dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=VDDA dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=VSSA dir=inout}
L 4 -20 -40 -20 -10 {}
L 4 20 10 20 40 {}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {tgsw} -12 -6 0 0 0.2 0.2 {}
T {A} -38 -14 0 0 0.15 0.15 {}
T {B} 30 -14 0 0 0.15 0.15 {}
T {CK} 4 -38 0 0 0.15 0.15 {}
T {CKB} 4 28 0 0 0.15 0.15 {}
T {VDDA} -45 -38 0 1 0.15 0.15 {}
T {VSSA} 24 28 0 0 0.15 0.15 {}
