v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 120 0 0 {name=p4 lab=CLK}
C {ipin.sym} -200 160 0 0 {name=p5 lab=DEC}
C {opin.sym} -200 200 0 0 {name=p6 lab=CLKL}
C {opin.sym} -200 240 0 0 {name=p7 lab=DECL}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=CLKB}
T {HV inverter on VDDL; wide, VSG is only VDDL} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MN1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 380 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {gate takes 3.3 V} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 640 0 0 0 {name=l10 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 640 -30 0 0 {name=l11 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 640 30 0 0 {name=l12 sig_type=std_logic lab=CLKL}
T {long, slows the early rising edge} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l13 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 900 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -30 0 0 {name=l15 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 900 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l17 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 120 200 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 170 0 0 {name=l19 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 120 230 0 0 {name=l20 sig_type=std_logic lab=DECB}
T {DEC channel, same sizes} 60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MN3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l21 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 170 0 0 {name=l23 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 380 230 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 200 0 0 {name=MP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l25 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 640 200 0 0 {name=l26 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 640 170 0 0 {name=l27 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 640 230 0 0 {name=l28 sig_type=std_logic lab=DECL}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l29 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 900 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 170 0 0 {name=l31 sig_type=std_logic lab=DECL}
C {lab_pin.sym} 900 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {capa.sym} 100 400 0 0 {name=CW1 m=1 value=0.5f}
C {lab_pin.sym} 100 370 0 0 {name=l33 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 100 430 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 445 0 0 0.2 0.2 {}
C {capa.sym} 360 400 0 0 {name=CW2 m=1 value=0.5f}
C {lab_pin.sym} 360 370 0 0 {name=l35 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 360 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {estimated wire load} 320 445 0 0 0.2 0.2 {}
T {Junction areas are left at 0, so the kit subcircuits fill as, ad, ps and pd from w and ng.} -220 -120 0 0 0.25 0.25 {}
T {Only HV gates see the 3.3 V inputs. The LV devices sit on VDDL and are driven from VDDL nodes.} -220 -150 0 0 0.25 0.25 {}
T {The HV input stage switches early on a rising input and late on a falling one, so the LV pull-up is made long to even out the two edges.} -220 -180 0 0 0.25 0.25 {}
