v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 60 -10 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -10 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
T {@symname} -55 135 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {pd} -55 4 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {vdd} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {vddc} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
T {reflo_pin} 55 44 0 1 0.15 0.15 {}
L 4 80 70 60 70 {}
T {reflo} 55 64 0 1 0.15 0.15 {}
L 4 80 90 60 90 {}
T {vss} 55 84 0 1 0.15 0.15 {}
L 4 80 110 60 110 {}
T {clock_hold} 55 104 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pd dir=in}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=vddc dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=reflo_pin dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=reflo dir=inout}
B 5 77.5 87.5 82.5 92.5 {name=vss dir=inout}
B 5 77.5 107.5 82.5 112.5 {name=clock_hold dir=out}
