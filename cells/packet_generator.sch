v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 120 0 0 {name=p4 lab=DEC}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VG}
C {ipin.sym} -200 200 0 0 {name=p6 lab=VLOW}
C {iopin.sym} -200 240 0 0 {name=p7 lab=INT}
C {ipin.sym} -200 280 0 0 {name=p8 lab=VBP}
T {Junction areas are left at 0, so the kit subcircuits fill as, ad, ps and pd from w and ng.} -220 -160 0 0 0.25 0.25 {}
T {AB is high from before S2 closes until after it opens. Through CK it lifts S for the spill and drops it by about 0.7 V between packets, which turns M2 off so that S keeps its charge however long the gap. M2 sits in its own n-well W, which the follower MF holds at S's end-of-spill level. S2 is split at M, which SH ties to W while S1 fills X, so S2's off-current goes to W and not to S.} -220 -130 0 0 0.25 0.25 {}
T {SPILL REQUEST} 60 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MI1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {DEC inverter} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MI2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MN1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {P = CLK low and DEC} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 0 0 0 {name=MN2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=P}
C {lab_pin.sym} 860 0 0 0 {name=l14 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 900 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=MN3 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 30 0 0 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1120 0 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1160 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MN4 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l21 sig_type=std_logic lab=P}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {NON-OVERLAP} 60 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MA1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l25 sig_type=std_logic lab=A1}
C {lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {AB high: S1 off} 60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MA2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l29 sig_type=std_logic lab=AB}
C {lab_pin.sym} 340 200 0 0 {name=l30 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 380 170 0 0 {name=l31 sig_type=std_logic lab=A1}
C {lab_pin.sym} 380 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MA3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l33 sig_type=std_logic lab=AB}
C {lab_pin.sym} 600 200 0 0 {name=l34 sig_type=std_logic lab=BB}
C {lab_pin.sym} 640 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 200 0 0 {name=MA4 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l37 sig_type=std_logic lab=AB}
C {lab_pin.sym} 860 200 0 0 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 900 230 0 0 {name=l39 sig_type=std_logic lab=A2}
C {lab_pin.sym} 900 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 200 0 0 {name=MA5 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l41 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1120 200 0 0 {name=l42 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1160 230 0 0 {name=l43 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1160 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MA6 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l45 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1380 200 0 0 {name=l46 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1420 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {long L: S1 waits for S2} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=MB1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l49 sig_type=std_logic lab=BB}
C {lab_pin.sym} 80 400 0 0 {name=l50 sig_type=std_logic lab=P}
C {lab_pin.sym} 120 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {BB low: S2 on} 60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 400 0 0 {name=MB2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l53 sig_type=std_logic lab=BB}
C {lab_pin.sym} 340 400 0 0 {name=l54 sig_type=std_logic lab=AB}
C {lab_pin.sym} 380 370 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MB3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l57 sig_type=std_logic lab=BB}
C {lab_pin.sym} 600 400 0 0 {name=l58 sig_type=std_logic lab=P}
C {lab_pin.sym} 640 430 0 0 {name=l59 sig_type=std_logic lab=B1}
C {lab_pin.sym} 640 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 400 0 0 {name=MB4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l61 sig_type=std_logic lab=B1}
C {lab_pin.sym} 860 400 0 0 {name=l62 sig_type=std_logic lab=AB}
C {lab_pin.sym} 900 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {long L: S2 waits for S1} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 400 0 0 {name=MC1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=l65 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 400 0 0 {name=l66 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1160 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {edge restore} 1100 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MC2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l69 sig_type=std_logic lab=A}
C {lab_pin.sym} 1380 400 0 0 {name=l70 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1420 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 400 0 0 {name=MC3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l73 sig_type=std_logic lab=B}
C {lab_pin.sym} 1640 400 0 0 {name=l74 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1680 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 400 0 0 {name=MC4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 430 0 0 {name=l77 sig_type=std_logic lab=B}
C {lab_pin.sym} 1900 400 0 0 {name=l78 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1940 370 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {SWITCH DRIVERS, VDD TO VLOW} 60 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MD1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l81 sig_type=std_logic lab=G1}
C {lab_pin.sym} 80 600 0 0 {name=l82 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 630 0 0 {name=l83 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 120 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {S1 gate} 60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 600 0 0 {name=MD2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l85 sig_type=std_logic lab=G1}
C {lab_pin.sym} 340 600 0 0 {name=l86 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 570 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MD3 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l89 sig_type=std_logic lab=G2}
C {lab_pin.sym} 600 600 0 0 {name=l90 sig_type=std_logic lab=B}
C {lab_pin.sym} 640 630 0 0 {name=l91 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 640 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {S2 gate} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 600 0 0 {name=MD4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l93 sig_type=std_logic lab=G2}
C {lab_pin.sym} 860 600 0 0 {name=l94 sig_type=std_logic lab=B}
C {lab_pin.sym} 900 570 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {PACKET} 60 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=S1 l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=l201 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 800 0 0 {name=l202 sig_type=std_logic lab=G1}
C {lab_pin.sym} 120 770 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 800 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {fill; minimum for injection} 60 845 0 0 0.2 0.2 {}
T {drawn with G1 beside X, 0.17 fF: see layout/packet_generator.py} 60 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 800 0 0 {name=S2A l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 0 {name=l205 sig_type=std_logic lab=M}
C {lab_pin.sym} 340 800 0 0 {name=l206 sig_type=std_logic lab=G2}
C {lab_pin.sym} 380 770 0 0 {name=l207 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 800 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {spill, X half; minimum} 320 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=S2B l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l209 sig_type=std_logic lab=S}
C {lab_pin.sym} 600 800 0 0 {name=l210 sig_type=std_logic lab=G2}
C {lab_pin.sym} 640 770 0 0 {name=l211 sig_type=std_logic lab=M}
C {lab_pin.sym} 640 800 0 0 {name=l212 sig_type=std_logic lab=W}
T {spill, S half; in the W well} 580 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 800 0 0 {name=SH l=0.45u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 830 0 0 {name=l213 sig_type=std_logic lab=W}
C {lab_pin.sym} 860 800 0 0 {name=l214 sig_type=std_logic lab=G1}
C {lab_pin.sym} 900 770 0 0 {name=l215 sig_type=std_logic lab=M}
C {lab_pin.sym} 900 800 0 0 {name=l216 sig_type=std_logic lab=W}
T {holds M at W while S1 fills} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 800 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 830 0 0 {name=l217 sig_type=std_logic lab=INT}
C {lab_pin.sym} 1120 800 0 0 {name=l218 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1160 770 0 0 {name=l219 sig_type=std_logic lab=S}
C {lab_pin.sym} 1160 800 0 0 {name=l220 sig_type=std_logic lab=W}
T {8 units of 4/2; 64 um2 for 1/f} 1100 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=C0 model=cap_cmim w=2.37u l=2.37u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l221 sig_type=std_logic lab=X}
C {lab_pin.sym} 1400 830 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {8.8 fF; with the drawn wiring it centres the trim range} 1360 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 800 0 0 {name=CK model=cap_cmim w=1.55u l=1.55u m=1 spiceprefix=X}
C {lab_pin.sym} 1660 770 0 0 {name=l223 sig_type=std_logic lab=S}
C {lab_pin.sym} 1660 830 0 0 {name=l224 sig_type=std_logic lab=AB}
T {4 fF kick} 1620 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 800 0 0 {name=CVG model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l225 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1920 830 0 0 {name=l226 sig_type=std_logic lab=VDD}
T {2 pF; holds VG against S} 1880 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2180 800 0 0 {name=CC model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2180 770 0 0 {name=l250 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2180 830 0 0 {name=l251 sig_type=std_logic lab=A}
T {2.4 fF from A; cancels the kick of S on VG through M2's gate} 2140 845 0 0 0.2 0.2 {}
T {WELL FOLLOWER} 60 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MF l=2u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1000 0 0 {name=l228 sig_type=std_logic lab=VG}
C {lab_pin.sym} 120 970 0 0 {name=l229 sig_type=std_logic lab=W}
C {lab_pin.sym} 120 1000 0 0 {name=l230 sig_type=std_logic lab=W}
T {M2 unit; at its end-of-spill density} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1000 0 0 {name=MFB l=2u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 0 {name=l231 sig_type=std_logic lab=W}
C {lab_pin.sym} 340 1000 0 0 {name=l232 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 970 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l234 sig_type=std_logic lab=VDD}
T {9 P0 units, 90 nA} 320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1000 0 0 {name=CM model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l252 sig_type=std_logic lab=M}
C {lab_pin.sym} 620 1030 0 0 {name=l253 sig_type=std_logic lab=W}
T {5 fF; G2's edge moves M by 0.15 V, not 0.6 V} 580 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 1000 0 0 {name=CW model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 880 970 0 0 {name=l254 sig_type=std_logic lab=W}
C {lab_pin.sym} 880 1030 0 0 {name=l255 sig_type=std_logic lab=VSS}
T {100 fF; holds W against S and M} 840 1045 0 0 0.2 0.2 {}
