DAC step and range not held together across corners
===================================================

What failed
-----------
With 45.3 um string units the dac bench gave, on the schematic:

======  ===========  ==============  ==============
Corner  Mean step    Largest step    Range
======  ===========  ==============  ==============
slow    1.0016 %     1.0060 %        15.52 %
typ     0.9794 %     0.9846 %        15.18 %
fast    0.9456 %     0.9495 %        14.66 %
======  ===========  ==============  ==============

The range needs a mean step of at least 0.968 %, and with the measured spread of the steps
(the top steps are about 1.3 % larger than the bottom ones) the step row allows a mean of
at most about 0.995 %. That window is +-1.4 %, and the corners spread over +-2.8 %. The
slow corner misses dac_step and the fast corner misses dac_range. Every sweep is monotonic.

Cause
-----
The step is C_X times IREF times one unit, and the mid-span charge is C_X times the
mid-span tap drop plus an offset: VSG(P0) - VSG(M2) at the end of the spill and the charge
that S1 and S2 leave on X, divided by C_X. Fitted from the sweeps (mid-span charge over the
charge per unit), that offset is about 77 mV at the slow corner, 91 mV at the typical
corner and 111 mV at the fast corner (the latter two from sweeps with 44.6 um units),
against a mid-span tap drop of about 512 mV. The junctions on X and the switch charge do
not follow the MIM corner, and the end-of-spill density of M2 follows C_X and the spill
time, so the offset is not a fixed share of the packet.

Fix
---
None yet. The offset has to shrink or hold still to within about 7 mV over the corners.
The candidates are a smaller switch charge on X (S1 and S2 are already minimum width),
a P0 density nearer that of M2 at the end of the spill (which moves the drift), and a
larger MIM share of X.
