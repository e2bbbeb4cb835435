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
L 4 60 -10 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -10 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
T {@symname} -55 75 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {vin} -55 4 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {vbus} 55 4 0 1 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {trk} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {trkb} -55 44 0 0 0.15 0.15 {}
L 4 80 30 60 30 {}
T {vdd} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
T {vss} 55 44 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vin dir=in}
B 5 77.5 7.5 82.5 12.5 {name=vbus dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=trk dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=trkb dir=in}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
