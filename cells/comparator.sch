v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INT}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VREF}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VBN}
C {opin.sym} -200 240 0 0 {name=p7 lab=DEC}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MT l=4u w=1u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail; 5x the VBN diode, 0.25 uA} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 sig_type=std_logic lab=INT}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=PA}
C {lab_pin.sym} 380 30 0 0 {name=l8 sig_type=std_logic lab=TAIL}
T {preamplifier pair} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l9 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -30 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 640 30 0 0 {name=l12 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MLA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l13 sig_type=std_logic lab=PA}
C {lab_pin.sym} 900 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l16 sig_type=std_logic lab=PA}
T {diode loads} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MLB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1160 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 30 0 0 {name=l20 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MC l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1420 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 sig_type=std_logic lab=S}
C {lab_pin.sym} 1420 30 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {latch tail, clocked} 1360 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MIA l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l25 sig_type=std_logic lab=PA}
C {lab_pin.sym} 120 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 170 0 0 {name=l27 sig_type=std_logic lab=DA}
C {lab_pin.sym} 120 230 0 0 {name=l28 sig_type=std_logic lab=S}
T {latch input pair} 60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MIB l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l29 sig_type=std_logic lab=PB}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 170 0 0 {name=l31 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 230 0 0 {name=l32 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MNA l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l33 sig_type=std_logic lab=OB}
C {lab_pin.sym} 640 200 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 170 0 0 {name=l35 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 230 0 0 {name=l36 sig_type=std_logic lab=DA}
T {cross-coupled nMOS} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=MNB l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l37 sig_type=std_logic lab=OA}
C {lab_pin.sym} 900 200 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 170 0 0 {name=l39 sig_type=std_logic lab=OB}
C {lab_pin.sym} 900 230 0 0 {name=l40 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 200 0 0 {name=MPA l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 0 {name=l41 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1160 200 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 230 0 0 {name=l44 sig_type=std_logic lab=OA}
T {cross-coupled pMOS} 1100 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MPB l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l45 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1420 200 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 230 0 0 {name=l48 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=MRA l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l49 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 400 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 430 0 0 {name=l52 sig_type=std_logic lab=OA}
T {reset while CLK low} 60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 400 0 0 {name=MRB l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 400 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 430 0 0 {name=l56 sig_type=std_logic lab=OB}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 400 0 0 {name=MSP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 400 0 0 {name=l57 sig_type=std_logic lab=OA}
C {lab_pin.sym} 640 400 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 430 0 0 {name=l60 sig_type=std_logic lab=SET}
T {output inverters, equal loads} 580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 400 0 0 {name=MSN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 400 0 0 {name=l61 sig_type=std_logic lab=OA}
C {lab_pin.sym} 900 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 370 0 0 {name=l63 sig_type=std_logic lab=SET}
C {lab_pin.sym} 900 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 400 0 0 {name=MRP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 0 {name=l65 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1160 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 370 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 430 0 0 {name=l68 sig_type=std_logic lab=RESET}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MRN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l69 sig_type=std_logic lab=OB}
C {lab_pin.sym} 1420 400 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 370 0 0 {name=l71 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1420 430 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 600 0 0 {name=MQ1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l73 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 120 600 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 570 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 630 0 0 {name=l76 sig_type=std_logic lab=Q1}
T {NOR SR latch, DEC side} 60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=MQ2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 600 0 0 {name=l77 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 570 0 0 {name=l79 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 380 630 0 0 {name=l80 sig_type=std_logic lab=DEC}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MQ3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 600 0 0 {name=l81 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 640 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 570 0 0 {name=l83 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 640 630 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 600 0 0 {name=MQ4 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=l85 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 900 600 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 570 0 0 {name=l87 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 900 630 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 600 0 0 {name=MQ5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 600 0 0 {name=l89 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1160 600 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 570 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 630 0 0 {name=l92 sig_type=std_logic lab=Q2}
T {NOR SR latch, DECB side} 1100 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MQ6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l93 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1420 600 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 570 0 0 {name=l95 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1420 630 0 0 {name=l96 sig_type=std_logic lab=DECB}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=MQ7 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 800 0 0 {name=l97 sig_type=std_logic lab=SET}
C {lab_pin.sym} 120 800 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 770 0 0 {name=l99 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 120 830 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 800 0 0 {name=MQ8 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 800 0 0 {name=l101 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 770 0 0 {name=l103 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 380 830 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Junction areas are left at 0, so the kit subcircuits fill as, ad, ps and pd from w and ng.} -220 -120 0 0 0.25 0.25 {}
T {OA falls when INT is below VREF, which sets DEC. The SR latch holds DEC while CLK is low and both latch outputs are reset high.} -220 -150 0 0 0.25 0.25 {}
T {The preamplifier keeps the latch kickback off INT.} -220 -180 0 0 0.25 0.25 {}
