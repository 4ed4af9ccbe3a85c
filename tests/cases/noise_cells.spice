* M2 and P0 come in two parts each, one M2 with drain and source swapped, beside a second rppd divider.

.subckt packet_generator VDD VSS CLK DEC VG VLOW INT
X7 X G1 VDD VDD sg13_hv_pmos w=0.15u l=0.45u ng=1 m=1
X8 S G2 X VDD sg13_hv_pmos w=0.15u l=1u ng=1 m=1
X9 S VG INT S sg13_hv_pmos w=4u l=2u ng=2 m=1
X10 INT VG S S sg13_hv_pmos
+ w=4u l=2u ng=2 m=1
X11 VDD VG VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
X12 X VDD cap_cmim w=2.25u l=2.25u m=1
.ends packet_generator

.subckt trim_dac VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VG VB VREF VCLAMP VBN VLOW
X1 NP NP VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
X2 NP NP VDD VDD sg13_hv_pmos w=8u l=2u ng=4 m=1
X3 BN1 NP VDD VDD sg13_hv_pmos w=1u l=2u ng=1 m=1
X4 VBN VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
X5 NP T0 VSS rppd w=0.5u l=820u m=1 b=0
X6 T0 T1 VSS rppd w=2u l=45.3u m=1 b=0
X13 T1 IREF VSS rppd w=2u l=45.3u m=1 b=0
X14 VREF N07 VSS rppd w=0.5u l=3892u m=1 b=0
X15 N07 VSS VSS rppd w=0.5u l=4359u m=1 b=0
X16 VG TRIM4 T1 VDD sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
.ends trim_dac

.subckt direct_injection VDD VSS IN INT VB VCLAMP VREF
X20 INT VB IN VSS sg13_hv_nmos w=0.5u l=6u ng=1 m=1
X21 VDD VCLAMP INT VSS sg13_hv_nmos w=0.5u l=4u ng=1 m=1
.ends direct_injection
