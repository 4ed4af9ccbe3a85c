* lfsr_counter on kit cells: 5 counted pulses
.param vddl=1.2
.lib cornerMOSlv.lib mos_tt
.options method=gear reltol=1e-4
.include sg13g2_stdcell.spice
.include lfsr_counter_cells.spice

vvss VSS 0 0
vvddl VDDL VSS {vddl}
* falling edges at 25 ns + k 50 ns
vclkl CLKL VSS PULSE(0 {vddl} 0 0.2n 0.2n 24.8n 50n)
vrstn RSTN VSS PWL(0 0 110n 0 110.2n {vddl})
* DECL high over 5 falling edges, every other cycle, from 175 ns to 575 ns
vdecl DECL VSS PULSE(0 {vddl} 150n 0.2n 0.2n 49.8n 100n 5)
vshift SHIFT VSS 0
vsdin SDIN VSS 0
xcount VDDL VSS CLKL DECL SHIFT RSTN SDIN SDOUT STATE13 STATE12 STATE11 STATE10 STATE9 STATE8 STATE7 STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0 lfsr_counter

.tran 1n 640n

* STATE after counting
.meas tran state13 find v(STATE13) at=630n
.meas tran state12 find v(STATE12) at=630n
.meas tran state11 find v(STATE11) at=630n
.meas tran state10 find v(STATE10) at=630n
.meas tran state9 find v(STATE9) at=630n
.meas tran state8 find v(STATE8) at=630n
.meas tran state7 find v(STATE7) at=630n
.meas tran state6 find v(STATE6) at=630n
.meas tran state5 find v(STATE5) at=630n
.meas tran state4 find v(STATE4) at=630n
.meas tran state3 find v(STATE3) at=630n
.meas tran state2 find v(STATE2) at=630n
.meas tran state1 find v(STATE1) at=630n
.meas tran state0 find v(STATE0) at=630n

.end
