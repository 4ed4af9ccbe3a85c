Counter flow: supply grid and the clock gate's hold check
=========================================================

What failed
-----------

The stock flow stopped in the floorplan of the counter, whose core is about 48 µm wide,
with PDN-0185: the platform's grid wants a supply ring and a strap pitch of 75.6 µm, which
a core under about 100 µm cannot hold. Once the counter was routed, OpenSTA gave the clock
gate's hold check 50.22 ns of slack at the fast corner, a whole cycle more than the gate
can have.

Cause
-----

The platform's grid is written for a chip's core, not for a block inside a pixel. For the
clock gate, the latch that holds the enable is open while CLKL is high, and the OR gate
passes the enable while CLKL is low. OpenSTA holds the enable's change against the rising
edge one cycle before the one that opens the latch, so the check that matters (the enable
changing after the edge that opens the latch) was never timed.

Fix
---

flow/pdn.tcl draws the block's own grid: the cells' Metal1 rails tied by upright TopMetal1
straps on a 20 µm pitch, with no ring, whose ends are the block's supply pins. The
constraints give the paths from the latch a hold multicycle of -1, which moves the check
onto the opening edge. The gate's hold slack is then 0.107 ns at fast
(`signoff sim signoff/channel.toml flow`), and `check_setup -verbose` reports no untimed
endpoint.
