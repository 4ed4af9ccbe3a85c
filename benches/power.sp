* power: whole channel at 40 nA and 20 MHz, counter as routed on the kit's standard cells

.include $ROOT/spice/channel.spice
.include $ROOT/benches/sources.spice
.include $ROOT/build/rtl/lfsr_counter_cells.spice

* CHANNEL
* Mid-range trim code: a step moves VG by about 5 mV, which no supply current notices.
xdut vdd 0 vddl in iref clk trim4 trim3 trim2 trim1 trim0 shift rstn sdin sdout channel
xdetector in 0 detector photo=40n
xreference iref 0 reference_current
csdout sdout 0 5f

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* CLOCK AND CONTROLS
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock clock_source clk 1k
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
vrstn rstn_source 0 pwl(0 0 0.3155u 0 0.3165u {vddl})
rrstn rstn_source rstn 1k
vshift shift_source 0 0
rshift shift_source shift 1k
vsdin sdin_source 0 0
rsdin sdin_source sdin 1k

* START
* X and S float in DC while a spill phase is open. 10 TOhm from every node gives the
* operating point a solution, with W and M started near their working level. INT starts
* just below VREF, so that the first packet comes about 0.2 us in; the start-up from
* INT at 0 V is the channel bench's.
.option rshunt=1e13
.ic v(xdut.int)=1.2 v(xdut.xpacket.w)={vdd-0.55} v(xdut.xpacket.m)={vdd-0.55}

* MEASUREMENT
* Average over 60 cycles once the loop runs and RSTN is released. A packet more or less in
* the window is about 0.3 uW.
.tran 1n 3.55u
.meas tran supply_current avg i(vsupply) from=0.5u to=3.5u
.meas tran logic_current avg i(vlogic) from=0.5u to=3.5u
.meas tran clock_power avg par('-v(clock_source)*i(vclock)') from=0.5u to=3.5u
.meas tran power_uw param='-(vdd*supply_current + vddl*logic_current)*1e6'
.meas tran logic_uw param='-vddl*logic_current*1e6'
.meas tran clock_input_uw param='clock_power*1e6'
.end
