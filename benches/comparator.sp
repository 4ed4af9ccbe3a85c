* comparator: decision delay and current, with the level shifter as its load

.include "$ROOT/benches/sources.spice"

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* BIAS
* VREF and VBN from the trim DAC on its own supply, so the current below is the
* comparator's. Neither moves with the code; the code is 0.
Vbias vbias 0 {vdd}
Xdac vbias 0 iref 0 0 0 0 0 vg vb vref vclamp vbn vlow vbp trim_dac
Xreference iref 0 reference_current

* INPUT AND CLOCK
* The loop regulates INT at the comparator's own trip point, so the steps are taken about
* that point, found first by a slow ramp up and down. The drawn comparator remembers its
* last decision by up to about 3 mV when decisions alternate every cycle, more than the
* slow ramp shows, so the steps are 4 mV either side. INT is fed through the
* integrator's 100 fF.
Vtrip trip 0 0
Vramp ramp 0 pwl(0 -10m 4u 10m 8u -10m)
Vstep step 0 pwl(0 4m 60n 4m 61n -4m 110n -4m 111n 4m 160n 4m 161n -4m 210n -4m 211n 4m)
Vgain gain 0 0
Vramp_gain ramp_gain 0 1
Bint ints 0 v = v(vref) + v(trip) + v(ramp_gain) * v(ramp) + v(gain) * v(step)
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

* RUNS
* Edge times in s, figures in ns; the current leaves out the trim DAC
.control
tran 0.1n 8u
let decn = v(dec) / v(vdd)
meas tran t_up when decn=0.5 fall=1
meas tran t_down when decn=0.5 rise=1 td=4u
let up_mv = (t_up / 4u) * 20 - 10
let down_mv = 10 - ((t_down - 4u) / 4u) * 20
let trip_mv = (up_mv + down_mv) / 2
let hysteresis_mv = up_mv - down_mv
print trip_mv hysteresis_mv
alter vtrip dc = trip_mv / 1000
alter vramp_gain dc = 0
alter vgain dc = 1
tran 0.02n 260n
let vhalf = v(vdd)[0] / 2
let lhalf = v(vddl)[0] / 2
meas tran t_dec_rise trig v(clk) val=$&vhalf td=60n rise=1 targ v(dec) val=$&vhalf td=60n rise=1
meas tran t_dec_fall trig v(clk) val=$&vhalf td=110n rise=1 targ v(dec) val=$&vhalf td=110n fall=1
let delay_ns = max(t_dec_rise, t_dec_fall) * 1e9
print delay_ns
meas tran t_clkl_rise trig v(clk) val=$&vhalf td=100n rise=1 targ v(clkl) val=$&lhalf td=100n rise=1
meas tran t_clkl_fall trig v(clk) val=$&vhalf td=100n fall=1 targ v(clkl) val=$&lhalf td=100n fall=1
let clkl_skew_ns = (t_clkl_fall - t_clkl_rise) * 1e9
print clkl_skew_ns
let comparator_current = -vdd#branch * 1e6
meas tran comparator_ua avg comparator_current from=60n to=260n
meas tran vref_v avg v(vref) from=60n to=260n
.endc
.end
