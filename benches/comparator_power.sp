* comparator: power from VDD at 20 MHz, INT crossing VREF as at 40 nA, level shifter as load

.include "$ROOT/benches/sources.spice"

* SUPPLIES
* The comparator alone draws from vdd; the trim DAC and the shifter have their own sources.
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}
Vshift vshift 0 {vdd}
Vddl vddl 0 {vddl}

* BIAS
* VREF and VBN from the trim DAC, on the bias supply. Neither moves with the code; the code is 0.
Xdac vbias 0 iref 0 0 0 0 0 vg vb vref vclamp vbn vlow vbp trim_dac
Xreference iref 0 reference_current

* INPUT AND CLOCK
* The loop at 40 nA: INT falls 0.4 mV/ns on the integrator's 100 fF, and a 5 fC packet lifts it
* by 50 mV in the low half after a decision, two packets in five cycles. The sawtooth rides on
* VREF as the bias makes it (sensed, not loaded) and on the comparator's own trip point, as
* the loop would centre it, so the decisions fall 5 to 25 mV from the trip point.
Vsaw saw 0 pwl(0 -5m 52n -25.8m 72n 16.2m 152n -15.8m 172n 26.2m 250n -5m) r=0
Vgain gain 0 0
Vtrip trip 0 0
Vramp ramp 0 pwl(0 -80m 4u 80m)
Bint ints 0 v = v(vref) + v(trip) + v(ramp) + v(gain) * v(saw)
Rint ints int 10k
Cint int 0 100f
Vclk clks 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clks clk 1k

* BLOCKS
Xcomparator vdd 0 clk int vref vbn dec comparator
Xshifter vshift vddl 0 clk dec clkl decl level_shifter
* Estimated gate load of the packet phase logic on DEC
Cphase dec 0 5f
* Counter inputs
Ccounter1 clkl 0 5f
Ccounter2 decl 0 5f

* RUNS
* First INT ramps across VREF at 2 mV a cycle, with no sawtooth, to find the trip point;
* then the sawtooth runs on it for four periods after 150 ns of settling, and DEC is high in
* two cycles of five.
.control
tran 0.1n 4u
let decn = v(dec) / v(vdd)
meas tran t_trip when decn=0.5 fall=1
let offset_mv = (t_trip / 4u) * 160 - 80
print offset_mv
alter vtrip dc = offset_mv / 1000
alter vgain dc = 1
alter @vramp[pwl] = [ 0 0 1u 0 ]
tran 0.05n 1150n
let supply_uw = -vdd#branch * v(vdd) * 1e6
let decn = v(dec) / v(vdd)
meas tran power_uw avg supply_uw from=150n to=1150n
meas tran dec_duty avg decn from=150n to=1150n
meas tran vref_v avg v(vref) from=150n to=1150n
.endc
.end
