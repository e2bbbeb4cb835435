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
L 4 60 -10 60 210 {}
L 4 60 210 -60 210 {}
L 4 -60 210 -60 -10 {}
T {@name} -55 -30 0 0 0.2 0.2 {}
T {@symname} -55 215 0 0 0.2 0.2 {}
L 4 80 10 60 10 {}
T {vbus} 55 4 0 1 0.15 0.15 {}
L 4 80 30 60 30 {}
T {bot} 55 24 0 1 0.15 0.15 {}
L 4 80 50 60 50 {}
T {top} 55 44 0 1 0.15 0.15 {}
L 4 -80 10 -60 10 {}
T {az} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
T {azb} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
T {ref} -55 44 0 0 0.15 0.15 {}
L 4 -80 70 -60 70 {}
T {refb} -55 64 0 0 0.15 0.15 {}
L 4 -80 90 -60 90 {}
T {cmp} -55 84 0 0 0.15 0.15 {}
L 4 -80 110 -60 110 {}
T {cmpb} -55 104 0 0 0.15 0.15 {}
L 4 -80 130 -60 130 {}
T {lat} -55 124 0 0 0.15 0.15 {}
L 4 -80 150 -60 150 {}
T {latb} -55 144 0 0 0.15 0.15 {}
L 4 80 70 60 70 {}
T {q1} 55 64 0 1 0.15 0.15 {}
L 4 80 90 60 90 {}
T {q2} 55 84 0 1 0.15 0.15 {}
L 4 80 110 60 110 {}
T {q3} 55 104 0 1 0.15 0.15 {}
L 4 80 130 60 130 {}
T {q4} 55 124 0 1 0.15 0.15 {}
L 4 80 150 60 150 {}
T {vddc} 55 144 0 1 0.15 0.15 {}
L 4 80 170 60 170 {}
T {vdd} 55 164 0 1 0.15 0.15 {}
L 4 80 190 60 190 {}
T {vss} 55 184 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vbus dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=bot dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=top dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=az dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=azb dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=ref dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=refb dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=cmp dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=cmpb dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=lat dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=latb dir=in}
B 5 77.5 67.5 82.5 72.5 {name=q1 dir=out}
B 5 77.5 87.5 82.5 92.5 {name=q2 dir=out}
B 5 77.5 107.5 82.5 112.5 {name=q3 dir=out}
B 5 77.5 127.5 82.5 132.5 {name=q4 dir=out}
B 5 77.5 147.5 82.5 152.5 {name=vddc dir=inout}
B 5 77.5 167.5 82.5 172.5 {name=vdd dir=inout}
B 5 77.5 187.5 82.5 192.5 {name=vss dir=inout}
