* kompaktpixeladc channel, top level

.subckt channel VDD VSS VDDL IN IREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SHIFT RSTN SDIN SDOUT

* ANALOG BLOCKS
xinput VDD VSS IN INT VB VCLAMP VREF direct_injection
xpacket VDD VSS CLK DEC VG VLOW INT VBP packet_generator
xcomparator VDD VSS CLK INT VREF VBN DEC comparator
xdac VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VG VB VREF VCLAMP VBN VLOW VBP trim_dac
xshifter VDD VDDL VSS CLK DEC CLKL DECL level_shifter

* COUNTER
xcounter VDDL VSS CLKL DECL SHIFT RSTN SDIN SDOUT
+ STATE13 STATE12 STATE11 STATE10 STATE9 STATE8 STATE7 STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0
+ lfsr_counter

* ESTIMATED WIRE LOADS
* Routing between the blocks, about 0.1 fF/um; removed when the channel is drawn.
cwire_int INT VSS 2f
cwire_dec DEC VSS 3f
cwire_clk CLK VSS 5f
cwire_vg VG VSS 2f
cwire_vref VREF VSS 3f
cwire_clkl CLKL VSS 3f
cwire_decl DECL VSS 3f

.ends channel
