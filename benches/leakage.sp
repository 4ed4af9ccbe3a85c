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
* They come right after the operating point, while the time step is still small: a clock
* edge after a long idle stopped the run with 'timestep too small'. The clock then stops low.
Vclk clks 0 pwl(0 0 0.1u 0 0.101u {vdd} 0.125u {vdd} 0.126u 0 0.15u 0 0.151u {vdd} 0.175u {vdd} 0.176u 0
+ 0.2u 0 0.201u {vdd} 0.225u {vdd} 0.226u 0 0.25u 0 0.251u {vdd} 0.275u {vdd} 0.276u 0)
Rclk clks clk 1k

* DETECTOR
Cdet in 0 100f

* CHANNEL AROUND INT
Xinput vdd 0 in int vb vclamp vref direct_injection
Xcomparator vdd 0 clk int vref vbn dec comparator
Xpacket vdd 0 clk dec vg vlow int vbp packet_generator
Xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 vg vb vref vclamp vbn vlow vbp trim_dac

* S starts where the kick leaves it between packets, as in the packet bench. Without a start
* the operating point left S at any level (0.18 V at ff, 0 C, 3.63 V), whose relaxation read as
* leakage, or found no solution at all (ss, 70 C, 2.97 V; doc/notes/crossed_corners.rst).
.ic v(xpacket.s)={vdd-1.2}
* DEC starts low, as the four clock cycles leave it. Without a start the operating point at
* 5 TOhm (fast corner) latched DEC high, the first cycles spilled and left S at 1.62 V.
.ic v(dec)=0

* BENCH PHASES
* 0 to 10 us: INT held 20 mV above VREF
* 10 to 70 us: INT free, slopes taken from 20 to 70 us
* 70 to 80 us: 100 pA into INT, and 0.5 fC into S at 70.5 us, which give their capacitances
* 80 to 100 us: INT held 0.4 V above VREF, current drawn by everything on INT
* The operating point is a converged DC solution, so IN starts at its DC level and M1
* carries no settling current. The window is 50 us because INT then moves 4.5 mV at the
* 10 pA limit, about forty times the solver's tolerance on the node, and IN's and S's
* slopes are printed beside INT's to show what still moves.
Vphase1 phase1 0 pwl(0 1 10u 1 10.01u 0)
Bhold 0 int I='1m*(v(vref)+0.02-v(int))*v(phase1)'
Itest 0 int pwl(0 0 70u 0 70.01u 100p 80u 100p 80.01u 0)
Itests 0 xpacket.s pwl(0 0 70.5u 0 70.501u 50n 70.51u 50n 70.511u 0)
Vphase3 phase3 0 pwl(0 0 80u 0 80.01u 1)
Bclamp 0 cforce I='1m*(v(vref)+0.4-v(int))*v(phase3)'
Vclampsense cforce int 0

* X, S, IN and the latches have no DC solution of their own without it, and 1 POhm
* converged at some corners only. ngspice's shunt sits on every node, inner device nodes
* too, and draws about 1.2 pA from INT's nodes at 10 TOhm. The deck is run at 10 and
* 5 TOhm: every shunt current doubles and the leakage does not, so each current below is
* extrapolated to no shunt as twice its value at 10 TOhm less its value at 5 TOhm.
.option rshunt=1e13

.tran 5n 100u

.control
* MEASURES, once a shunt
* Measures use no par() expression: its behavioural source broke the operating point at
* the fast corner, which then came from ngspice's transient fallback with IN far from DC.
foreach shunt 1e13 5e12
  option rshunt=$shunt
  run
  meas tran v_free_start find v(int) at=20u
  meas tran v_free_end find v(int) at=70u
  meas tran v_test_start find v(int) at=71u
  meas tran v_test_end find v(int) at=79u
  let slope_free = (v_free_end-v_free_start)/50u
  let slope_test = (v_test_end-v_test_start)/8u
  let int_cap_ff = 100p/(slope_test-slope_free)*1e15
  * IN
  meas tran in_start find v(in) at=20u
  meas tran in_end find v(in) at=70u
  * S
  * S2's off-current collects on S while M2 is off and reaches INT with the next packet.
  * S's capacitance from a short step, because a slow one is bent by whatever current S
  * draws near its level.
  meas tran s_free_start find v(xpacket.s) at=20u
  meas tran s_free_end find v(xpacket.s) at=70u
  meas tran s_test_start find v(xpacket.s) at=70.49u
  meas tran s_test_end find v(xpacket.s) at=70.53u
  let s_slope_free = (s_free_end-s_free_start)/50u
  let s_cap_ff = 0.5/(s_test_end-s_test_start)
  * Net current into INT, and the current into S, which reaches INT with the next packet
  let int_pa = int_cap_ff*1e-15*slope_free*1e12
  let s_pa = s_cap_ff*1e-15*s_slope_free*1e12
  meas tran vref_end find v(vref) at=70u
  * CLAMP
  * Positive when everything on INT sinks more than flows in with INT 0.4 V above VREF.
  meas tran clamp_sense avg i(Vclampsense) from=90u to=100u
  let clamp_pa = clamp_sense*1e12
end

* FIGURES
* In a plot of their own; tran1 ran at 10 TOhm, tran2 at 5 TOhm.
setplot new
let int_pa_shunted = tran1.int_pa
let s_pa_shunted = tran1.s_pa
let int_pa = 2*tran1.int_pa-tran2.int_pa
let s_pa = 2*tran1.s_pa-tran2.s_pa
* The sum may take either sign, and the row bounds its size.
let leak_pa = abs(int_pa+s_pa)
let clamp_margin_pa = 2*tran1.clamp_pa-tran2.clamp_pa
let int_cap_ff = tran1.int_cap_ff
let s_cap_ff = tran1.s_cap_ff
let s_charge_fc = s_cap_ff*(tran1.s_free_end-tran1.s_free_start)
let int_drift_mv_per_ms = tran1.slope_free
let s_drift_mv_per_ms = tran1.s_slope_free
let in_drift_mv_per_ms = (tran1.in_end-tran1.in_start)/50u
let in_v = tran1.in_end
let vref_end = tran1.vref_end
let int_above_vref_mv = (tran1.v_free_end-tran1.vref_end)*1e3
* S's level in the second pass less the first, which the extrapolation takes as the same
let s_shift_mv = (tran2.s_free_start-tran1.s_free_start)*1e3
print int_cap_ff s_cap_ff s_charge_fc int_drift_mv_per_ms s_drift_mv_per_ms in_drift_mv_per_ms in_v
print vref_end int_above_vref_mv s_shift_mv int_pa_shunted s_pa_shunted int_pa s_pa leak_pa clamp_margin_pa
.endc
.end
