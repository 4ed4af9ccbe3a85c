v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=INT}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VB}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VCLAMP}
C {ipin.sym} -200 240 0 0 {name=p7 lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=INT}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=IN}
T {input device; IN near 0.15 V at 40 nA on VB} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CINT model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=INT}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {100 fF integrator} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MCL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l7 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 640 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=INT}
T {lower clamp; replica of the VCLAMP diode} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MCU l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l11 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=INT}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=INT}
C {lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {upper clamp; well tied to INT} 840 45 0 0 0.2 0.2 {}
T {Junction areas are left at 0, so the kit subcircuits fill as, ad, ps and pd from w and ng.} -220 -120 0 0 0.25 0.25 {}
T {MCU starts to sink current from INT about 0.2 V above VREF (fast corner, 70 C) and leaks under 0.2 pA at VREF.} -220 -150 0 0 0.25 0.25 {}
