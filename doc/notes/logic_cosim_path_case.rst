d_cosim cannot open a compiled counter whose path has capitals
==============================================================

What failed
-----------

With ``sim_args=["Upper.vvp"]`` and that file in the run folder, ngspice stopped
with ``upper.vvp: Unable to open input file``.

Cause
-----

ngspice lowers the case of the netlist, the strings in a ``.model`` line included,
before Icarus opens the file. An absolute path into the project fails the same way
wherever the project sits under a folder with capitals.

Fix
---

The ``.model`` line in ``spice/lfsr_counter_cosim.spice`` names ``lfsr_counter.vvp``
with no folder, and ``benches/cosim.py`` links ``build/rtl/lfsr_counter.vvp``
under that name into the run folder before ngspice starts. It refuses a
``sim_args`` name that has capitals or a folder.
