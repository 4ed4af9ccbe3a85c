* input_leakage: integration node leakage of the input stage alone, zero input

* SUPPLY
Vdd vdd 0 {vdd}

* BIAS AS THE TRIM DAC MAKES IT
* IREF is 1.0 V across the reference rppd, as in the channel's benches. The DAC mirrors it
* from P0 (4 um / 2 um): VB and VREF get a quarter, VCLAMP's stack of four 1 um / 2 um
* devices a sixteenth.
Vreference top 0 1.00
Vrefsense top sense 0
Xrefres sense 0 0 rppd w=0.5u l=1969u
Fvb vdd vb Vrefsense 0.25
Fvref vdd vref Vrefsense 0.25
Fvclamp vdd vclamp Vrefsense 0.0625
Xdvb vb vb 0 0 sg13_hv_nmos w=0.5u l=8u
Xrr1 vref n07 0 rppd w=0.5u l=3892u
Xrr2 n07 0 0 rppd w=0.5u l=4359u
Xdvc vclamp vclamp n07 0 sg13_hv_nmos w=0.5u l=4u

* DETECTOR
.include "$ROOT/benches/sources.spice"
Vdetsense in detector 0
Xdetector detector 0 detector photo=0

* INPUT STAGE
Xinput vdd 0 in int vb vclamp vref direct_injection

* INT HELD 20 MV ABOVE VREF
* At DC the hold delivers exactly what the devices on INT draw, so the figure needs no
* capacitance and no slope. The detector's 10 GOhm shunt gives IN its DC level, and the
* current that the shunt takes through M1 is input, not leakage, so it is subtracted.
Bhold 0 hold I='1m*(v(vref)+0.02-v(int))'
Vholdsense hold int 0

.tran 10n 20u

* MEASURES
* The operating point is a converged DC solution. IN's slope shows that nothing settles.
.meas tran hold_current avg i(Vholdsense) from=5u to=20u
.meas tran detector_current avg i(Vdetsense) from=5u to=20u
.meas tran hold_pa param='hold_current*1e12'
.meas tran detector_pa param='detector_current*1e12'
.meas tran leak_pa param='abs(hold_pa-detector_pa)'
.meas tran in_start find v(in) at=5u
.meas tran in_end find v(in) at=20u
.meas tran in_v param='in_end'
.meas tran in_drift_mv_per_ms param='(in_end-in_start)/15u'
.meas tran int_v find v(int) at=20u
.meas tran vref_v find v(vref) at=20u
.meas tran vb_v find v(vb) at=20u
.meas tran vclamp_v find v(vclamp) at=20u
.end
