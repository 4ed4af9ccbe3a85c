Model bench: operating point of the INT decks at ff
===================================================

What failed
-----------
In the clean-clone CI run at 69850e4 the model bench stopped at every ff temperature: the INT
capacitance deck found no operating point ('trouble with node int'). The channel ended
SIGNOFF FAIL, and the m2_well fault could catch nothing, since trim_converges failed without
it. With that deck mended alone, ``signoff sim signoff/channel.toml model --corner fast``
stopped at ff, 0 C in the 5 TOhm INT sweep, at INT = 1.505 V ('trouble with node xpacket.w').

Cause
-----
With ngspice's limits of 100 Newton iterations for an operating point and 50 for each point of
a DC sweep, these decks at ff reached a point only through gmin stepping or the transient
fallback. At 638e548 the capacitance deck at ff went through the fallback to a point with INT
0.35 V below VREF (a hand run of its deck on that netlist). The 0.085 fF that the M1.e fix
took off VG to W (doc/notes/packet_layout_m1e.rst) was enough to make the fallback fail.

Fix
---
The two INT decks set 500 iterations for both (``INT_ITERATIONS`` in ``benches/model.py``).
In the clean-clone CI run at 44b9dbd the capacitance deck converges without the fallback at
every corner, INT 1 mV below VREF. At ff the fallback still finds the point, and the run goes
on, in the 10 TOhm trim sweep at every temperature, the 5 TOhm sweep at 70 C and the deck of
X's capacitance at 27 and 70 C; these are not mended. The model's figures moved in that run:
trim_converges 0.15 to 0.45 % (0.55 % at slow, 27 C before), inl 159.8 codes at slow, 70 C
(158.8). tests/test_model.py gives the capacitance deck a known answer on stand-ins.
