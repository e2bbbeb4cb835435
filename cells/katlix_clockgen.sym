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
L 4 60 -10 60 270 {}
L 4 60 270 -60 270 {}
L 4 -60 270 -60 -10 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
T {@symname} -55 275 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {clk} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {pd} -55 24 0 0 0.15 0.15 {}
L 4 80 10 60 10 {}
T {az} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {azb} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
T {ref} 55 44 0 1 0.15 0.15 {}
L 4 80 70 60 70 {}
T {refb} 55 64 0 1 0.15 0.15 {}
L 4 80 90 60 90 {}
T {cmp} 55 84 0 1 0.15 0.15 {}
L 4 80 110 60 110 {}
T {cmpb} 55 104 0 1 0.15 0.15 {}
L 4 80 130 60 130 {}
T {trk} 55 124 0 1 0.15 0.15 {}
L 4 80 150 60 150 {}
T {trkb} 55 144 0 1 0.15 0.15 {}
L 4 80 170 60 170 {}
T {lat} 55 164 0 1 0.15 0.15 {}
L 4 80 190 60 190 {}
T {latb} 55 184 0 1 0.15 0.15 {}
L 4 80 210 60 210 {}
T {lclk} 55 204 0 1 0.15 0.15 {}
L 4 80 230 60 230 {}
T {vdd} 55 224 0 1 0.15 0.15 {}
L 4 80 250 60 250 {}
T {vss} 55 244 0 1 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=pd dir=in}
B 5 77.5 7.5 82.5 12.5 {name=az dir=out}
B 5 77.5 27.5 82.5 32.5 {name=azb dir=out}
B 5 77.5 47.5 82.5 52.5 {name=ref dir=out}
B 5 77.5 67.5 82.5 72.5 {name=refb dir=out}
B 5 77.5 87.5 82.5 92.5 {name=cmp dir=out}
B 5 77.5 107.5 82.5 112.5 {name=cmpb dir=out}
B 5 77.5 127.5 82.5 132.5 {name=trk dir=out}
B 5 77.5 147.5 82.5 152.5 {name=trkb dir=out}
B 5 77.5 167.5 82.5 172.5 {name=lat dir=out}
B 5 77.5 187.5 82.5 192.5 {name=latb dir=out}
B 5 77.5 207.5 82.5 212.5 {name=lclk dir=out}
B 5 77.5 227.5 82.5 232.5 {name=vdd dir=inout}
B 5 77.5 247.5 82.5 252.5 {name=vss dir=inout}
