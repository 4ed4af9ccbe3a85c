.subckt lfsr_counter VDDL VSS CLKL DECL SHIFT RSTN SDIN SDOUT
+ STATE13 STATE12 STATE11 STATE10 STATE9 STATE8 STATE7 STATE6 STATE5 STATE4 STATE3 STATE2 STATE1 STATE0

* INPUTS
* One threshold at half VDDL with no unknown band, because a clock that passes through
* x gives Verilog two falling edges.
ainputs [%vd(CLKL VSS) %vd(DECL VSS) %vd(SHIFT VSS) %vd(RSTN VSS) %vd(SDIN VSS)]
+ [clkl_d decl_d shift_d rstn_d sdin_d] lfsr_counter_inputs
.model lfsr_counter_inputs adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
+ rise_delay=10p fall_delay=10p

* LOGIC
* ngspice lowers the case of sim_args, so build/rtl/lfsr_counter.vvp is linked into the
* run folder (benches/cosim.py) and named without a folder. delay stands for the
* flops' clock-to-output time.
acounter [clkl_d decl_d shift_d rstn_d sdin_d] [sdout_d state13_d state12_d state11_d state10_d state9_d state8_d state7_d state6_d state5_d state4_d state3_d state2_d state1_d state0_d] lfsr_counter_logic
.model lfsr_counter_logic d_cosim simulation="ivlng" sim_args=["lfsr_counter.vvp"] delay=200p

* OUTPUTS
aoutputs [sdout_d state13_d state12_d state11_d state10_d state9_d state8_d state7_d state6_d state5_d state4_d state3_d state2_d state1_d state0_d]
+ [%vd(SDOUT VSS) %vd(STATE13 VSS) %vd(STATE12 VSS) %vd(STATE11 VSS) %vd(STATE10 VSS) %vd(STATE9 VSS) %vd(STATE8 VSS) %vd(STATE7 VSS) %vd(STATE6 VSS) %vd(STATE5 VSS) %vd(STATE4 VSS) %vd(STATE3 VSS) %vd(STATE2 VSS) %vd(STATE1 VSS) %vd(STATE0 VSS)] lfsr_counter_outputs
.model lfsr_counter_outputs dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl}
+ t_rise=100p t_fall=100p
.ends lfsr_counter
