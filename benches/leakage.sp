* leakage: integration node leakage, clock stopped, zero photocurrent, no shunt

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE CURRENT
.include "$ROOT/benches/sources.spice"
Xreference iref 0 reference_current

* TRIM AND CLOCK
Vtrim4 t4s 0 {vdd}
Vtrim3 t3s 0 0
Vtrim2 t2s 0 0
Vtrim1 t1s 0 0
Vtrim0 t0s 0 0
Rt4 t4s trim4 1k
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
* Four clock cycles with INT held just above VREF leave DEC low and the packet phases idle.
* The clock then stops low.
Vclk clks 0 pwl(0 0 5u 0 5.001u {vdd} 5.025u {vdd} 5.026u 0 5.05u 0 5.051u {vdd} 5.075u {vdd} 5.076u 0
+ 5.1u 0 5.101u {vdd} 5.125u {vdd} 5.126u 0 5.15u 0 5.151u {vdd} 5.175u {vdd} 5.176u 0)
Rclk clks clk 1k

* DETECTOR
Cdet in 0 100f

* CHANNEL AROUND INT
Xinput vdd 0 in int vb vclamp vref direct_injection
Xcomparator vdd 0 clk int vref vbn dec comparator
Xpacket vdd 0 clk dec vg vlow int packet_generator
Xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 vg vb vref vclamp vbn vlow trim_dac

* BENCH PHASES
* 0 to 20 us: INT held 20 mV above VREF
* 20 to 140 us: INT free, slope taken from 30 to 130 us
* 140 to 160 us: 100 pA into INT, which gives INT's total capacitance
* 160 to 220 us: INT held 0.4 V above VREF, current drawn by everything on INT
Vphase1 phase1 0 pwl(0 1 20u 1 20.01u 0)
Bhold 0 int I='1m*(v(vref)+0.02-v(int))*v(phase1)'
Itest 0 int pwl(0 0 140u 0 140.01u 100p 160u 100p 160.01u 0)
Vphase3 phase3 0 pwl(0 0 160u 0 160.01u 1)
Bclamp 0 cforce I='1m*(v(vref)+0.4-v(int))*v(phase3)'
Vclampsense cforce int 0

* X, S and the latches have no DC solution of their own, and the operating point then fails.
* 10 TOhm from every node gives it one and draws 0.12 pA from INT, which the figure includes.
.option rshunt=1e13

.tran 1n 220u

* MEASURES
.meas tran v_free_start find v(int) at=30u
.meas tran v_free_end find v(int) at=130u
.meas tran v_test_start find v(int) at=142u
.meas tran v_test_end find v(int) at=158u
.meas tran slope_free param='(v_free_end-v_free_start)/100u'
.meas tran slope_test param='(v_test_end-v_test_start)/16u'
.meas tran int_cap_ff param='100p/(slope_test-slope_free)*1e15'
* Printed as a magnitude: INT may drift either way, and the row bounds its size.
.meas tran leak_pa param='abs(int_cap_ff*1e-15*slope_free)*1e12'
.meas tran int_drift_mv_per_ms param='slope_free'
.meas tran int_above_vref_mv find par('(v(int)-v(vref))*1e3') at=130u
* Positive when everything on INT sinks more than flows in with INT 0.4 V above VREF.
.meas tran clamp_margin_pa avg par('i(Vclampsense)*1e12') from=200u to=220u
.end
