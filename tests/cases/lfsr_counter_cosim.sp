* lfsr_counter in d_cosim: 23 counted pulses, then the state shifted out
.param vddl=1.2
.include lfsr_counter_cosim.spice

vvss VSS 0 0
vvddl VDDL VSS {vddl}
* falling edges at 25 ns + k 50 ns
vclkl CLKL VSS PULSE(0 {vddl} 0 0.2n 0.2n 24.8n 50n)
vrstn RSTN VSS PWL(0 0 110n 0 110.2n {vddl})
* DECL high over 23 falling edges, every other cycle, from 175 ns to 2375 ns
vdecl DECL VSS PULSE(0 {vddl} 150n 0.2n 0.2n 49.8n 100n 23)
* SHIFT high over the 14 falling edges from 2625 ns to 3275 ns
vshift SHIFT VSS PWL(0 0 2600n 0 2600.2n {vddl} 3300n {vddl} 3300.2n 0)
vsdin SDIN VSS 0
xcount VDDL VSS CLKL DECL SHIFT RSTN SDIN SDOUT STATE13 STATE12 STATE11 STATE10 STATE9 STATE8 STATE7 STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0 lfsr_counter

.tran 0.1n 3400n

* STATE after counting
.meas tran state13 find v(STATE13) at=2500n
.meas tran state12 find v(STATE12) at=2500n
.meas tran state11 find v(STATE11) at=2500n
.meas tran state10 find v(STATE10) at=2500n
.meas tran state9 find v(STATE9) at=2500n
.meas tran state8 find v(STATE8) at=2500n
.meas tran state7 find v(STATE7) at=2500n
.meas tran state6 find v(STATE6) at=2500n
.meas tran state5 find v(STATE5) at=2500n
.meas tran state4 find v(STATE4) at=2500n
.meas tran state3 find v(STATE3) at=2500n
.meas tran state2 find v(STATE2) at=2500n
.meas tran state1 find v(STATE1) at=2500n
.meas tran state0 find v(STATE0) at=2500n

* SDOUT at the falling edges with SHIFT high
.meas tran serial1 find v(SDOUT) at=2625n
.meas tran serial2 find v(SDOUT) at=2675n
.meas tran serial3 find v(SDOUT) at=2725n
.meas tran serial4 find v(SDOUT) at=2775n
.meas tran serial5 find v(SDOUT) at=2825n
.meas tran serial6 find v(SDOUT) at=2875n
.meas tran serial7 find v(SDOUT) at=2925n
.meas tran serial8 find v(SDOUT) at=2975n
.meas tran serial9 find v(SDOUT) at=3025n
.meas tran serial10 find v(SDOUT) at=3075n
.meas tran serial11 find v(SDOUT) at=3125n
.meas tran serial12 find v(SDOUT) at=3175n
.meas tran serial13 find v(SDOUT) at=3225n
.meas tran serial14 find v(SDOUT) at=3275n

* STATE after the shift, SDIN low
.meas tran shifted13 find v(STATE13) at=3350n
.meas tran shifted12 find v(STATE12) at=3350n
.meas tran shifted11 find v(STATE11) at=3350n
.meas tran shifted10 find v(STATE10) at=3350n
.meas tran shifted9 find v(STATE9) at=3350n
.meas tran shifted8 find v(STATE8) at=3350n
.meas tran shifted7 find v(STATE7) at=3350n
.meas tran shifted6 find v(STATE6) at=3350n
.meas tran shifted5 find v(STATE5) at=3350n
.meas tran shifted4 find v(STATE4) at=3350n
.meas tran shifted3 find v(STATE3) at=3350n
.meas tran shifted2 find v(STATE2) at=3350n
.meas tran shifted1 find v(STATE1) at=3350n
.meas tran shifted0 find v(STATE0) at=3350n

.end
