v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=com dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=rf dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=g_ser dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=g_shi dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=g_sho dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
