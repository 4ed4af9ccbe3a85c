* Bench sources shared by the channel's benches. They stand outside the IP.

* REFERENCE CURRENT
* The chip's bias current is a reference voltage across an rppd resistor, so it follows
* the resistor corner as the DAC string does. OUT sinks the copy into VSS.
.subckt reference_current OUT VSS
vreference top VSS 1.00
vsense top sense 0
xresistor sense VSS VSS rppd w=0.5u l=1969u
fcopy OUT VSS vsense 1
routput OUT VSS 100meg
.ends reference_current

* DETECTOR
* Photocurrent flows out of IN. 10 GOhm is a hundred times below a typical pixel.
.subckt detector IN VSS photo=40n
iphoto IN VSS {photo}
cdetector IN VSS 100f
rshunt IN VSS 10g
.ends detector
