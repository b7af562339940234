v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -130 60 -130 60 130 -60 130 -60 -130 {}
T {@symname} 0 -155 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
L 4 80 -110 60 -110 {}
B 5 77.5 -112.5 82.5 -107.5 {name=vdd dir=inout}
T {vdd} 55 -116 0 1 0.2 0.2 {}
L 4 80 -90 60 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=vss dir=inout}
T {vss} 55 -96 0 1 0.2 0.2 {}
L 4 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=en0 dir=in}
T {en0} -55 -116 0 0 0.2 0.2 {}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=en1 dir=in}
T {en1} -55 -96 0 0 0.2 0.2 {}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=en2 dir=in}
T {en2} -55 -76 0 0 0.2 0.2 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=en3 dir=in}
T {en3} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ch0 dir=inout}
T {ch0} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ch1 dir=inout}
T {ch1} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ch2 dir=inout}
T {ch2} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ch3 dir=inout}
T {ch3} -55 24 0 0 0.2 0.2 {}
L 4 80 -70 60 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=vin dir=inout}
T {vin} 55 -76 0 1 0.2 0.2 {}
