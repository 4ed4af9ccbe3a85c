* lfsr_counter on kit cells: power at 20 MHz, 1.2 V, counting on 40 % of 200 cycles
.param vddl=1.2
.lib cornerMOSlv.lib mos_tt
.options method=gear reltol=1e-4
.include sg13g2_stdcell.spice
.include lfsr_counter_cells.spice

vvss VSS 0 0
vvddl VDDL VSS {vddl}
vclkl CLKL VSS PULSE(0 {vddl} 0 0.2n 0.2n 24.8n 50n)
vrstn RSTN VSS PWL(0 0 110n 0 110.2n {vddl})
* two counted cycles in five, 40 times: 80 counts in the 200 cycles from 150 ns
vdecl DECL VSS PULSE(0 {vddl} 150n 0.2n 0.2n 99.8n 250n 40)
vshift SHIFT VSS 0
vsdin SDIN VSS 0
xcount VDDL VSS CLKL DECL SHIFT RSTN SDIN SDOUT STATE13 STATE12 STATE11 STATE10 STATE9 STATE8 STATE7 STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0 lfsr_counter
* estimated output loads
cstate13 STATE13 VSS 2f
cstate12 STATE12 VSS 2f
cstate11 STATE11 VSS 2f
cstate10 STATE10 VSS 2f
cstate9 STATE9 VSS 2f
cstate8 STATE8 VSS 2f
cstate7 STATE7 VSS 2f
cstate6 STATE6 VSS 2f
cstate5 STATE5 VSS 2f
cstate4 STATE4 VSS 2f
cstate3 STATE3 VSS 2f
cstate2 STATE2 VSS 2f
cstate1 STATE1 VSS 2f
cstate0 STATE0 VSS 2f
csdout SDOUT VSS 2f

.tran 1n 10200n

.meas tran current avg i(vvddl) from=150n to=10150n
.meas tran power param='-current*vddl'
.meas tran state13 find v(STATE13) at=10175n
.meas tran state12 find v(STATE12) at=10175n
.meas tran state11 find v(STATE11) at=10175n
.meas tran state10 find v(STATE10) at=10175n
.meas tran state9 find v(STATE9) at=10175n
.meas tran state8 find v(STATE8) at=10175n
.meas tran state7 find v(STATE7) at=10175n
.meas tran state6 find v(STATE6) at=10175n
.meas tran state5 find v(STATE5) at=10175n
.meas tran state4 find v(STATE4) at=10175n
.meas tran state3 find v(STATE3) at=10175n
.meas tran state2 find v(STATE2) at=10175n
.meas tran state1 find v(STATE1) at=10175n
.meas tran state0 find v(STATE0) at=10175n

.end
