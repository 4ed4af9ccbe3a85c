* comparator: decision delay and current, with the level shifter as its load

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* BIAS
* VBN replica as the trim DAC makes it
Vbias vbias 0 {vdd}
Ibn vbias vbn 0.1u
Xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
Vref vref 0 1.2

* INPUT AND CLOCK
* INT steps 2 mV either side of VREF each cycle, through the integrator's 100 fF
Vint ints 0 pwl(0 1.202 60n 1.202 61n 1.198 110n 1.198 111n 1.202 160n 1.202 161n 1.198 210n 1.198 211n 1.202)
Rint ints int 10k
Cint int 0 100f
Vclk clks 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clks clk 1k

* BLOCKS
Xcomparator vdd 0 clk int vref vbn dec comparator
Xshifter vdd vddl 0 clk dec clkl decl level_shifter
* Estimated gate load of the packet phase logic on DEC
Cphase dec 0 5f
* Counter inputs
Ccounter1 clkl 0 5f
Ccounter2 decl 0 5f

.tran 0.02n 260n

* MEASURES
* Edge times in s, figures in ns; the current leaves out the VBN replica
.meas tran t_dec_rise trig v(clk) val={vdd/2} td=60n rise=1 targ v(dec) val={vdd/2} td=60n rise=1
.meas tran t_dec_fall trig v(clk) val={vdd/2} td=110n rise=1 targ v(dec) val={vdd/2} td=110n fall=1
.meas tran delay_ns param='max(t_dec_rise,t_dec_fall)*1e9'
.meas tran t_clkl_rise trig v(clk) val={vdd/2} td=100n rise=1 targ v(clkl) val={vddl/2} td=100n rise=1
.meas tran t_clkl_fall trig v(clk) val={vdd/2} td=100n fall=1 targ v(clkl) val={vddl/2} td=100n fall=1
.meas tran t_decl_rise trig v(dec) val={vdd/2} td=60n rise=1 targ v(decl) val={vddl/2} td=60n rise=1
.meas tran t_decl_fall trig v(dec) val={vdd/2} td=110n fall=1 targ v(decl) val={vddl/2} td=110n fall=1
.meas tran clkl_skew_ns param='(t_clkl_fall-t_clkl_rise)*1e9'
.meas tran comparator_ua avg par('-i(Vdd)*1e6') from=60n to=260n
.meas tran shifter_uw avg par('-i(Vddl)*{vddl}*1e6') from=60n to=260n
.end
