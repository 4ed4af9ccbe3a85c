v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 165 0 0 0.3 0.3 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CLK dir=in}
L 4 -100 50 -80 50 {}
T {CLK} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=DEC dir=in}
L 4 -100 70 -80 70 {}
T {DEC} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VG dir=in}
L 4 -100 90 -80 90 {}
T {VG} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=VLOW dir=in}
L 4 -100 110 -80 110 {}
T {VLOW} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=INT dir=inout}
L 4 -100 130 -80 130 {}
T {INT} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=VBP dir=in}
L 4 -100 150 -80 150 {}
T {VBP} -75 144 0 0 0.2 0.2 {}
