v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 120 0 0 {name=p4 lab=TRIM4}
C {ipin.sym} -200 160 0 0 {name=p5 lab=TRIM3}
C {ipin.sym} -200 200 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=TRIM1}
C {ipin.sym} -200 280 0 0 {name=p8 lab=TRIM0}
C {opin.sym} -200 320 0 0 {name=p9 lab=VG}
C {opin.sym} -200 360 0 0 {name=p10 lab=VB}
C {opin.sym} -200 400 0 0 {name=p11 lab=VREF}
C {opin.sym} -200 440 0 0 {name=p12 lab=VCLAMP}
C {opin.sym} -200 480 0 0 {name=p13 lab=VBN}
C {opin.sym} -200 520 0 0 {name=p14 lab=VLOW}
C {opin.sym} -200 560 0 0 {name=p15 lab=VBP}
T {Junction areas are left at 0, so the kit subcircuits fill as, ad, ps and pd from w and ng.} -220 -190 0 0 0.25 0.25 {}
T {VG = VDD - VSG(P0) - IREF R(code). Code 0 selects T0, the tap nearest P0, and gives the smallest packet; each unit moves VG by about 5.8 mV.} -220 -160 0 0 0.25 0.25 {}
T {Every bias is a mirror of P0 or of the VBN diode, so all of them follow IREF. The mirrors are whole units of P0, so that their ratios hold over temperature. VBP, the gate of P0, also biases the well follower of the packet generator.} -220 -130 0 0 0.25 0.25 {}
T {REPLICA AND STRING} 60 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=P0 l=2u w=400u ng=100 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {M2 unit 4/2; well at its source; 1 uA, near M2 end density (temperature of the DAC step)} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RB w=0.5u l=847.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 360 30 0 0 {name=l6 sig_type=std_logic lab=T0}
T {base section} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RU1 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=T0}
C {lab_pin.sym} 620 30 0 0 {name=l8 sig_type=std_logic lab=T1}
T {unit, 5.1 kOhm; 76 um2 for 0.2 % sigma} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=RU2 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l9 sig_type=std_logic lab=T1}
C {lab_pin.sym} 880 30 0 0 {name=l10 sig_type=std_logic lab=T2}
C {sg13g2_pr/rppd.sym} 1140 0 0 0 {name=RU3 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=l11 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1140 30 0 0 {name=l12 sig_type=std_logic lab=T3}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RU4 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1400 30 0 0 {name=l14 sig_type=std_logic lab=T4}
C {sg13g2_pr/rppd.sym} 1660 0 0 0 {name=RU5 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 -30 0 0 {name=l15 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1660 30 0 0 {name=l16 sig_type=std_logic lab=T5}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=RU6 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l17 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1920 30 0 0 {name=l18 sig_type=std_logic lab=T6}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=RU7 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l19 sig_type=std_logic lab=T6}
C {lab_pin.sym} 100 230 0 0 {name=l20 sig_type=std_logic lab=T7}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RU8 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 0 {name=l21 sig_type=std_logic lab=T7}
C {lab_pin.sym} 360 230 0 0 {name=l22 sig_type=std_logic lab=T8}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=RU9 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l23 sig_type=std_logic lab=T8}
C {lab_pin.sym} 620 230 0 0 {name=l24 sig_type=std_logic lab=T9}
C {sg13g2_pr/rppd.sym} 880 200 0 0 {name=RU10 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 170 0 0 {name=l25 sig_type=std_logic lab=T9}
C {lab_pin.sym} 880 230 0 0 {name=l26 sig_type=std_logic lab=T10}
C {sg13g2_pr/rppd.sym} 1140 200 0 0 {name=RU11 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 170 0 0 {name=l27 sig_type=std_logic lab=T10}
C {lab_pin.sym} 1140 230 0 0 {name=l28 sig_type=std_logic lab=T11}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RU12 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l29 sig_type=std_logic lab=T11}
C {lab_pin.sym} 1400 230 0 0 {name=l30 sig_type=std_logic lab=T12}
C {sg13g2_pr/rppd.sym} 1660 200 0 0 {name=RU13 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 170 0 0 {name=l31 sig_type=std_logic lab=T12}
C {lab_pin.sym} 1660 230 0 0 {name=l32 sig_type=std_logic lab=T13}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=RU14 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 170 0 0 {name=l33 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1920 230 0 0 {name=l34 sig_type=std_logic lab=T14}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RU15 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 0 {name=l35 sig_type=std_logic lab=T14}
C {lab_pin.sym} 100 430 0 0 {name=l36 sig_type=std_logic lab=T15}
C {sg13g2_pr/rppd.sym} 360 400 0 0 {name=RU16 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 370 0 0 {name=l37 sig_type=std_logic lab=T15}
C {lab_pin.sym} 360 430 0 0 {name=l38 sig_type=std_logic lab=T16}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=RU17 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l39 sig_type=std_logic lab=T16}
C {lab_pin.sym} 620 430 0 0 {name=l40 sig_type=std_logic lab=T17}
C {sg13g2_pr/rppd.sym} 880 400 0 0 {name=RU18 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 370 0 0 {name=l41 sig_type=std_logic lab=T17}
C {lab_pin.sym} 880 430 0 0 {name=l42 sig_type=std_logic lab=T18}
C {sg13g2_pr/rppd.sym} 1140 400 0 0 {name=RU19 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 370 0 0 {name=l43 sig_type=std_logic lab=T18}
C {lab_pin.sym} 1140 430 0 0 {name=l44 sig_type=std_logic lab=T19}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RU20 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l45 sig_type=std_logic lab=T19}
C {lab_pin.sym} 1400 430 0 0 {name=l46 sig_type=std_logic lab=T20}
C {sg13g2_pr/rppd.sym} 1660 400 0 0 {name=RU21 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 370 0 0 {name=l47 sig_type=std_logic lab=T20}
C {lab_pin.sym} 1660 430 0 0 {name=l48 sig_type=std_logic lab=T21}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=RU22 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 370 0 0 {name=l49 sig_type=std_logic lab=T21}
C {lab_pin.sym} 1920 430 0 0 {name=l50 sig_type=std_logic lab=T22}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=RU23 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 0 {name=l51 sig_type=std_logic lab=T22}
C {lab_pin.sym} 100 630 0 0 {name=l52 sig_type=std_logic lab=T23}
C {sg13g2_pr/rppd.sym} 360 600 0 0 {name=RU24 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 570 0 0 {name=l53 sig_type=std_logic lab=T23}
C {lab_pin.sym} 360 630 0 0 {name=l54 sig_type=std_logic lab=T24}
C {sg13g2_pr/rppd.sym} 620 600 0 0 {name=RU25 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=T24}
C {lab_pin.sym} 620 630 0 0 {name=l56 sig_type=std_logic lab=T25}
C {sg13g2_pr/rppd.sym} 880 600 0 0 {name=RU26 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 570 0 0 {name=l57 sig_type=std_logic lab=T25}
C {lab_pin.sym} 880 630 0 0 {name=l58 sig_type=std_logic lab=T26}
C {sg13g2_pr/rppd.sym} 1140 600 0 0 {name=RU27 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 570 0 0 {name=l59 sig_type=std_logic lab=T26}
C {lab_pin.sym} 1140 630 0 0 {name=l60 sig_type=std_logic lab=T27}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RU28 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l61 sig_type=std_logic lab=T27}
C {lab_pin.sym} 1400 630 0 0 {name=l62 sig_type=std_logic lab=T28}
C {sg13g2_pr/rppd.sym} 1660 600 0 0 {name=RU29 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 570 0 0 {name=l63 sig_type=std_logic lab=T28}
C {lab_pin.sym} 1660 630 0 0 {name=l64 sig_type=std_logic lab=T29}
C {sg13g2_pr/rppd.sym} 1920 600 0 0 {name=RU30 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 570 0 0 {name=l65 sig_type=std_logic lab=T29}
C {lab_pin.sym} 1920 630 0 0 {name=l66 sig_type=std_logic lab=T30}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=RU31 w=2u l=37.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 770 0 0 {name=l67 sig_type=std_logic lab=T30}
C {lab_pin.sym} 100 830 0 0 {name=l68 sig_type=std_logic lab=IREF}
T {TAP SELECTOR} 60 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MS0_0 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 0 {name=l69 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 80 1000 0 0 {name=l70 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 120 970 0 0 {name=l71 sig_type=std_logic lab=T0}
C {lab_pin.sym} 120 1000 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {on when the bit is 0} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1000 0 0 {name=MS0_1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 0 {name=l73 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 340 1000 0 0 {name=l74 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 380 970 0 0 {name=l75 sig_type=std_logic lab=T1}
C {lab_pin.sym} 380 1000 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {on when the bit is 1} 320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1000 0 0 {name=MS0_2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l77 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 600 1000 0 0 {name=l78 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 640 970 0 0 {name=l79 sig_type=std_logic lab=T2}
C {lab_pin.sym} 640 1000 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1000 0 0 {name=MS0_3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1030 0 0 {name=l81 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 860 1000 0 0 {name=l82 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 900 970 0 0 {name=l83 sig_type=std_logic lab=T3}
C {lab_pin.sym} 900 1000 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1000 0 0 {name=MS0_4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1030 0 0 {name=l85 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 1120 1000 0 0 {name=l86 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1160 970 0 0 {name=l87 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1160 1000 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MS0_5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l89 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 1380 1000 0 0 {name=l90 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1420 970 0 0 {name=l91 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1420 1000 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1000 0 0 {name=MS0_6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1030 0 0 {name=l93 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 1640 1000 0 0 {name=l94 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1680 970 0 0 {name=l95 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1680 1000 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1000 0 0 {name=MS0_7 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1030 0 0 {name=l97 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 1900 1000 0 0 {name=l98 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1940 970 0 0 {name=l99 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1940 1000 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=MS0_8 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l101 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 80 1200 0 0 {name=l102 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 120 1170 0 0 {name=l103 sig_type=std_logic lab=T8}
C {lab_pin.sym} 120 1200 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1200 0 0 {name=MS0_9 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1230 0 0 {name=l105 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 340 1200 0 0 {name=l106 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 380 1170 0 0 {name=l107 sig_type=std_logic lab=T9}
C {lab_pin.sym} 380 1200 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1200 0 0 {name=MS0_10 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1230 0 0 {name=l109 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 600 1200 0 0 {name=l110 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 640 1170 0 0 {name=l111 sig_type=std_logic lab=T10}
C {lab_pin.sym} 640 1200 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1200 0 0 {name=MS0_11 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 0 {name=l113 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 860 1200 0 0 {name=l114 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 900 1170 0 0 {name=l115 sig_type=std_logic lab=T11}
C {lab_pin.sym} 900 1200 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1200 0 0 {name=MS0_12 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1230 0 0 {name=l117 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 1120 1200 0 0 {name=l118 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1160 1170 0 0 {name=l119 sig_type=std_logic lab=T12}
C {lab_pin.sym} 1160 1200 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MS0_13 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l121 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 1380 1200 0 0 {name=l122 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1420 1170 0 0 {name=l123 sig_type=std_logic lab=T13}
C {lab_pin.sym} 1420 1200 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1200 0 0 {name=MS0_14 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1230 0 0 {name=l125 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 1640 1200 0 0 {name=l126 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1680 1170 0 0 {name=l127 sig_type=std_logic lab=T14}
C {lab_pin.sym} 1680 1200 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1200 0 0 {name=MS0_15 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1230 0 0 {name=l129 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 1900 1200 0 0 {name=l130 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1940 1170 0 0 {name=l131 sig_type=std_logic lab=T15}
C {lab_pin.sym} 1940 1200 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1400 0 0 {name=MS0_16 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1430 0 0 {name=l133 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 80 1400 0 0 {name=l134 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 120 1370 0 0 {name=l135 sig_type=std_logic lab=T16}
C {lab_pin.sym} 120 1400 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1400 0 0 {name=MS0_17 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1430 0 0 {name=l137 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 340 1400 0 0 {name=l138 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 380 1370 0 0 {name=l139 sig_type=std_logic lab=T17}
C {lab_pin.sym} 380 1400 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1400 0 0 {name=MS0_18 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 0 {name=l141 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 600 1400 0 0 {name=l142 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 640 1370 0 0 {name=l143 sig_type=std_logic lab=T18}
C {lab_pin.sym} 640 1400 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1400 0 0 {name=MS0_19 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1430 0 0 {name=l145 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 860 1400 0 0 {name=l146 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 900 1370 0 0 {name=l147 sig_type=std_logic lab=T19}
C {lab_pin.sym} 900 1400 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1400 0 0 {name=MS0_20 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1430 0 0 {name=l149 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 1120 1400 0 0 {name=l150 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1160 1370 0 0 {name=l151 sig_type=std_logic lab=T20}
C {lab_pin.sym} 1160 1400 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1400 0 0 {name=MS0_21 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l153 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 1380 1400 0 0 {name=l154 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1420 1370 0 0 {name=l155 sig_type=std_logic lab=T21}
C {lab_pin.sym} 1420 1400 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1400 0 0 {name=MS0_22 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1430 0 0 {name=l157 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 1640 1400 0 0 {name=l158 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1680 1370 0 0 {name=l159 sig_type=std_logic lab=T22}
C {lab_pin.sym} 1680 1400 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1400 0 0 {name=MS0_23 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1430 0 0 {name=l161 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 1900 1400 0 0 {name=l162 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1940 1370 0 0 {name=l163 sig_type=std_logic lab=T23}
C {lab_pin.sym} 1940 1400 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1600 0 0 {name=MS0_24 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1630 0 0 {name=l165 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 80 1600 0 0 {name=l166 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 120 1570 0 0 {name=l167 sig_type=std_logic lab=T24}
C {lab_pin.sym} 120 1600 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1600 0 0 {name=MS0_25 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1630 0 0 {name=l169 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 340 1600 0 0 {name=l170 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 380 1570 0 0 {name=l171 sig_type=std_logic lab=T25}
C {lab_pin.sym} 380 1600 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1600 0 0 {name=MS0_26 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1630 0 0 {name=l173 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 600 1600 0 0 {name=l174 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 640 1570 0 0 {name=l175 sig_type=std_logic lab=T26}
C {lab_pin.sym} 640 1600 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1600 0 0 {name=MS0_27 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1630 0 0 {name=l177 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 860 1600 0 0 {name=l178 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 900 1570 0 0 {name=l179 sig_type=std_logic lab=T27}
C {lab_pin.sym} 900 1600 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1600 0 0 {name=MS0_28 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1630 0 0 {name=l181 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 1120 1600 0 0 {name=l182 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1160 1570 0 0 {name=l183 sig_type=std_logic lab=T28}
C {lab_pin.sym} 1160 1600 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1600 0 0 {name=MS0_29 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l185 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 1380 1600 0 0 {name=l186 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1420 1570 0 0 {name=l187 sig_type=std_logic lab=T29}
C {lab_pin.sym} 1420 1600 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1600 0 0 {name=MS0_30 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1630 0 0 {name=l189 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 1640 1600 0 0 {name=l190 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1680 1570 0 0 {name=l191 sig_type=std_logic lab=T30}
C {lab_pin.sym} 1680 1600 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1600 0 0 {name=MS0_31 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1630 0 0 {name=l193 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 1900 1600 0 0 {name=l194 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 1940 1570 0 0 {name=l195 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1940 1600 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1800 0 0 {name=MS1_0 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1830 0 0 {name=l197 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 80 1800 0 0 {name=l198 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 120 1770 0 0 {name=l199 sig_type=std_logic lab=N1_0}
C {lab_pin.sym} 120 1800 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1800 0 0 {name=MS1_1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1830 0 0 {name=l201 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 340 1800 0 0 {name=l202 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 380 1770 0 0 {name=l203 sig_type=std_logic lab=N1_1}
C {lab_pin.sym} 380 1800 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1800 0 0 {name=MS1_2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l205 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 600 1800 0 0 {name=l206 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 640 1770 0 0 {name=l207 sig_type=std_logic lab=N1_2}
C {lab_pin.sym} 640 1800 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1800 0 0 {name=MS1_3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1830 0 0 {name=l209 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 860 1800 0 0 {name=l210 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 900 1770 0 0 {name=l211 sig_type=std_logic lab=N1_3}
C {lab_pin.sym} 900 1800 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1800 0 0 {name=MS1_4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1830 0 0 {name=l213 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 1120 1800 0 0 {name=l214 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1160 1770 0 0 {name=l215 sig_type=std_logic lab=N1_4}
C {lab_pin.sym} 1160 1800 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MS1_5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l217 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 1380 1800 0 0 {name=l218 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1420 1770 0 0 {name=l219 sig_type=std_logic lab=N1_5}
C {lab_pin.sym} 1420 1800 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 1800 0 0 {name=MS1_6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1830 0 0 {name=l221 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 1640 1800 0 0 {name=l222 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1680 1770 0 0 {name=l223 sig_type=std_logic lab=N1_6}
C {lab_pin.sym} 1680 1800 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1800 0 0 {name=MS1_7 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1830 0 0 {name=l225 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 1900 1800 0 0 {name=l226 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1940 1770 0 0 {name=l227 sig_type=std_logic lab=N1_7}
C {lab_pin.sym} 1940 1800 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2000 0 0 {name=MS1_8 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2030 0 0 {name=l229 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 80 2000 0 0 {name=l230 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 120 1970 0 0 {name=l231 sig_type=std_logic lab=N1_8}
C {lab_pin.sym} 120 2000 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2000 0 0 {name=MS1_9 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2030 0 0 {name=l233 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 340 2000 0 0 {name=l234 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 380 1970 0 0 {name=l235 sig_type=std_logic lab=N1_9}
C {lab_pin.sym} 380 2000 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2000 0 0 {name=MS1_10 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2030 0 0 {name=l237 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 600 2000 0 0 {name=l238 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 640 1970 0 0 {name=l239 sig_type=std_logic lab=N1_10}
C {lab_pin.sym} 640 2000 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2000 0 0 {name=MS1_11 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2030 0 0 {name=l241 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 860 2000 0 0 {name=l242 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 900 1970 0 0 {name=l243 sig_type=std_logic lab=N1_11}
C {lab_pin.sym} 900 2000 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2000 0 0 {name=MS1_12 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2030 0 0 {name=l245 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 1120 2000 0 0 {name=l246 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1160 1970 0 0 {name=l247 sig_type=std_logic lab=N1_12}
C {lab_pin.sym} 1160 2000 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2000 0 0 {name=MS1_13 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2030 0 0 {name=l249 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 1380 2000 0 0 {name=l250 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1420 1970 0 0 {name=l251 sig_type=std_logic lab=N1_13}
C {lab_pin.sym} 1420 2000 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2000 0 0 {name=MS1_14 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2030 0 0 {name=l253 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 1640 2000 0 0 {name=l254 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1680 1970 0 0 {name=l255 sig_type=std_logic lab=N1_14}
C {lab_pin.sym} 1680 2000 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2000 0 0 {name=MS1_15 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2030 0 0 {name=l257 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 1900 2000 0 0 {name=l258 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 1940 1970 0 0 {name=l259 sig_type=std_logic lab=N1_15}
C {lab_pin.sym} 1940 2000 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2200 0 0 {name=MS2_0 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2230 0 0 {name=l261 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 80 2200 0 0 {name=l262 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 120 2170 0 0 {name=l263 sig_type=std_logic lab=N2_0}
C {lab_pin.sym} 120 2200 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2200 0 0 {name=MS2_1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2230 0 0 {name=l265 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 340 2200 0 0 {name=l266 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 380 2170 0 0 {name=l267 sig_type=std_logic lab=N2_1}
C {lab_pin.sym} 380 2200 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2200 0 0 {name=MS2_2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2230 0 0 {name=l269 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 600 2200 0 0 {name=l270 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 640 2170 0 0 {name=l271 sig_type=std_logic lab=N2_2}
C {lab_pin.sym} 640 2200 0 0 {name=l272 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2200 0 0 {name=MS2_3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2230 0 0 {name=l273 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 860 2200 0 0 {name=l274 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 900 2170 0 0 {name=l275 sig_type=std_logic lab=N2_3}
C {lab_pin.sym} 900 2200 0 0 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2200 0 0 {name=MS2_4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2230 0 0 {name=l277 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 1120 2200 0 0 {name=l278 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1160 2170 0 0 {name=l279 sig_type=std_logic lab=N2_4}
C {lab_pin.sym} 1160 2200 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2200 0 0 {name=MS2_5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2230 0 0 {name=l281 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 1380 2200 0 0 {name=l282 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1420 2170 0 0 {name=l283 sig_type=std_logic lab=N2_5}
C {lab_pin.sym} 1420 2200 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2200 0 0 {name=MS2_6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2230 0 0 {name=l285 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 1640 2200 0 0 {name=l286 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1680 2170 0 0 {name=l287 sig_type=std_logic lab=N2_6}
C {lab_pin.sym} 1680 2200 0 0 {name=l288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2200 0 0 {name=MS2_7 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2230 0 0 {name=l289 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 1900 2200 0 0 {name=l290 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1940 2170 0 0 {name=l291 sig_type=std_logic lab=N2_7}
C {lab_pin.sym} 1940 2200 0 0 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2400 0 0 {name=MS3_0 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2430 0 0 {name=l293 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 80 2400 0 0 {name=l294 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 120 2370 0 0 {name=l295 sig_type=std_logic lab=N3_0}
C {lab_pin.sym} 120 2400 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2400 0 0 {name=MS3_1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2430 0 0 {name=l297 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 340 2400 0 0 {name=l298 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 380 2370 0 0 {name=l299 sig_type=std_logic lab=N3_1}
C {lab_pin.sym} 380 2400 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 2400 0 0 {name=MS3_2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2430 0 0 {name=l301 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 600 2400 0 0 {name=l302 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 640 2370 0 0 {name=l303 sig_type=std_logic lab=N3_2}
C {lab_pin.sym} 640 2400 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2400 0 0 {name=MS3_3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2430 0 0 {name=l305 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 860 2400 0 0 {name=l306 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 900 2370 0 0 {name=l307 sig_type=std_logic lab=N3_3}
C {lab_pin.sym} 900 2400 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 2400 0 0 {name=MS4_0 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2430 0 0 {name=l309 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1120 2400 0 0 {name=l310 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 1160 2370 0 0 {name=l311 sig_type=std_logic lab=N4_0}
C {lab_pin.sym} 1160 2400 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2400 0 0 {name=MS4_1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l313 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1380 2400 0 0 {name=l314 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 1420 2370 0 0 {name=l315 sig_type=std_logic lab=N4_1}
C {lab_pin.sym} 1420 2400 0 0 {name=l316 sig_type=std_logic lab=VDD}
T {DECODER} 60 2530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2600 0 0 {name=MT0N l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2570 0 0 {name=l317 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 80 2600 0 0 {name=l318 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 120 2630 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2600 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {TRIM0 inverter} 60 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2600 0 0 {name=MT0P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2630 0 0 {name=l321 sig_type=std_logic lab=TRIMB0}
C {lab_pin.sym} 340 2600 0 0 {name=l322 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 380 2570 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2600 0 0 {name=MT1N l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2570 0 0 {name=l325 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 600 2600 0 0 {name=l326 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 640 2630 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2600 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {TRIM1 inverter} 580 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2600 0 0 {name=MT1P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2630 0 0 {name=l329 sig_type=std_logic lab=TRIMB1}
C {lab_pin.sym} 860 2600 0 0 {name=l330 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 900 2570 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 2600 0 0 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2600 0 0 {name=MT2N l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2570 0 0 {name=l333 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1120 2600 0 0 {name=l334 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1160 2630 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2600 0 0 {name=l336 sig_type=std_logic lab=VSS}
T {TRIM2 inverter} 1100 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2600 0 0 {name=MT2P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2630 0 0 {name=l337 sig_type=std_logic lab=TRIMB2}
C {lab_pin.sym} 1380 2600 0 0 {name=l338 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1420 2570 0 0 {name=l339 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 2600 0 0 {name=l340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 2600 0 0 {name=MT3N l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2570 0 0 {name=l341 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 1640 2600 0 0 {name=l342 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1680 2630 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 2600 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {TRIM3 inverter} 1620 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2600 0 0 {name=MT3P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2630 0 0 {name=l345 sig_type=std_logic lab=TRIMB3}
C {lab_pin.sym} 1900 2600 0 0 {name=l346 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1940 2570 0 0 {name=l347 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 2600 0 0 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2800 0 0 {name=MT4N l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2770 0 0 {name=l349 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 80 2800 0 0 {name=l350 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 120 2830 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 2800 0 0 {name=l352 sig_type=std_logic lab=VSS}
T {TRIM4 inverter} 60 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2800 0 0 {name=MT4P l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2830 0 0 {name=l353 sig_type=std_logic lab=TRIMB4}
C {lab_pin.sym} 340 2800 0 0 {name=l354 sig_type=std_logic lab=TRIM4}
C {lab_pin.sym} 380 2770 0 0 {name=l355 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2800 0 0 {name=l356 sig_type=std_logic lab=VDD}
T {BIAS BRANCHES} 60 2930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3000 0 0 {name=MBN1 l=2u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3030 0 0 {name=l357 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 80 3000 0 0 {name=l358 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 120 2970 0 0 {name=l359 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 3000 0 0 {name=l360 sig_type=std_logic lab=VDD}
T {50 nA, five P0 units} 60 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3000 0 0 {name=DBN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=l365 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 3000 0 0 {name=l366 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 3030 0 0 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3000 0 0 {name=l368 sig_type=std_logic lab=VSS}
T {comparator tail reference} 580 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 3000 0 0 {name=MVB l=2u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3030 0 0 {name=l369 sig_type=std_logic lab=VB}
C {lab_pin.sym} 860 3000 0 0 {name=l370 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 900 2970 0 0 {name=l371 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 3000 0 0 {name=l372 sig_type=std_logic lab=VDD}
T {0.1 uA, ten P0 units} 840 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 3000 0 0 {name=DVB l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2970 0 0 {name=l373 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1120 3000 0 0 {name=l374 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1160 3030 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 3000 0 0 {name=l376 sig_type=std_logic lab=VSS}
T {replica of the M1 bias} 1100 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3000 0 0 {name=MVC1 l=2u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3030 0 0 {name=l377 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 1380 3000 0 0 {name=l378 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 2970 0 0 {name=l379 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 3000 0 0 {name=l380 sig_type=std_logic lab=VDD}
T {60 nA, six P0 units} 1360 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3200 0 0 {name=DVC l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3170 0 0 {name=l393 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 340 3200 0 0 {name=l394 sig_type=std_logic lab=VCLAMP}
C {lab_pin.sym} 380 3230 0 0 {name=l395 sig_type=std_logic lab=N07}
C {lab_pin.sym} 380 3200 0 0 {name=l396 sig_type=std_logic lab=VSS}
T {replica of the lower clamp} 320 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 3200 0 0 {name=MVR l=2u w=104u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3230 0 0 {name=l397 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 3200 0 0 {name=l398 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 3170 0 0 {name=l399 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 3200 0 0 {name=l400 sig_type=std_logic lab=VDD}
T {0.26 uA, 26 P0 units} 580 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 3200 0 0 {name=RR1 w=0.5u l=3892u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 3170 0 0 {name=l401 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 880 3230 0 0 {name=l402 sig_type=std_logic lab=N07}
T {0.5 V at 0.25 uA} 840 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 3400 0 0 {name=RR2 w=0.5u l=4359u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3370 0 0 {name=l403 sig_type=std_logic lab=N07}
C {lab_pin.sym} 100 3430 0 0 {name=l404 sig_type=std_logic lab=VSS}
T {0.7 V at 0.31 uA} 60 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3400 0 0 {name=MLF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3370 0 0 {name=l405 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 3400 0 0 {name=l406 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 380 3430 0 0 {name=l407 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 380 3400 0 0 {name=l408 sig_type=std_logic lab=VSS}
T {VLOW follower from the string foot} 320 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 3400 0 0 {name=MLS l=4u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3370 0 0 {name=l409 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 600 3400 0 0 {name=l410 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 3430 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3400 0 0 {name=l412 sig_type=std_logic lab=VSS}
T {1 uA sink; the drawn G1 and G2 return about 0.45 uA at a packet every cycle} 580 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 3400 0 0 {name=CL model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 880 3370 0 0 {name=l413 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 880 3430 0 0 {name=l414 sig_type=std_logic lab=VDD}
T {200 fF; absorbs the gate drive} 840 3445 0 0 0.2 0.2 {}
