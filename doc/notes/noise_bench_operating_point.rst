Noise bench without an operating point on the drawn block
=========================================================

What failed
-----------
In the clean-clone CI run with the packet generator extracted, the noise bench gave no figure
at the typical corner, 70 C: the spill deck (noise_spill) found no operating point by gmin or
source stepping, ngspice fell back to a transient one, and the bench refuses that fallback.
The slow and fast corners converged (1.447 and 1.305 fC).

Cause
-----
S floats between packets, and the spill deck gave it no starting level; the packet, dac and
packet_rate decks all start S near VG with an initial condition. With the extracted block's
wiring the solver did not find a level for S on its own.

Fix
---
The spill deck starts S at VDD − 1.2 V as the packet bench does. A direct ngspice run of the
failed deck with that line converged by dynamic gmin stepping, and `signoff sim
signoff/channel.toml noise --corner typ` then gave 1.375 fC at 70 C (packet generator extracted,
trim DAC as schematic).
