v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 320 -80 320 -80 -20 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} -60 325 0 0 0.3 0.3 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDD dir=inout}
L 4 -100 10 -80 10 {}
T {VDD} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=IREF dir=inout}
L 4 -100 50 -80 50 {}
T {IREF} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TRIM4 dir=in}
L 4 -100 70 -80 70 {}
T {TRIM4} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=TRIM3 dir=in}
L 4 -100 90 -80 90 {}
T {TRIM3} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=TRIM2 dir=in}
L 4 -100 110 -80 110 {}
T {TRIM2} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=TRIM1 dir=in}
L 4 -100 130 -80 130 {}
T {TRIM1} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=TRIM0 dir=in}
L 4 -100 150 -80 150 {}
T {TRIM0} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=VG dir=out}
L 4 -100 170 -80 170 {}
T {VG} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=VB dir=out}
L 4 -100 190 -80 190 {}
T {VB} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=VREF dir=out}
L 4 -100 210 -80 210 {}
T {VREF} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=VCLAMP dir=out}
L 4 -100 230 -80 230 {}
T {VCLAMP} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=VBN dir=out}
L 4 -100 250 -80 250 {}
T {VBN} -75 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=VLOW dir=out}
L 4 -100 270 -80 270 {}
T {VLOW} -75 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=VBP dir=out}
L 4 -100 290 -80 290 {}
T {VBP} -75 284 0 0 0.2 0.2 {}
