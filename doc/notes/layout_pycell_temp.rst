Layout build: two KLayouts at once lose the kit's PCell modules
================================================================

What failed
-----------
``signoff run signoff/channel.toml`` ended SIGNOFF FAIL in the project's CI run of 842d288
(exit 1 after 1,469 s): the m2_well fault's build (``make cells layout``) stopped with
``FileNotFoundError: /tmp/bondpad_code_pre.py`` in the kit's PCell library, and the fault
counted as no catch. The switch_overlap fault builds the same layout in a copy of its own; in
the clean-clone CI run at dab00ad the two build logs were started within 3 ms of each other.

Cause
-----
The kit's PCell library (``sg13g2_pycell_lib/__init__.py``, loaded by every KLayout started
with the kit's ``KLAYOUT_PATH``) writes each module it preprocesses to
``<temp folder>/<module>_pre.py``, loads it and deletes it. Two KLayouts that share a temp
folder write, load and delete the same files, and one of them can find its file gone. Hand
runs here, 15 rounds of six ``layout/comparator.py`` runs at once: 14 of the 90 failed so with
one shared ``/tmp``, none with a temp folder each.

Fix
---
The Makefile gives each KLayout its own ``TMPDIR``, ``build/tmp/<target>``. Ten rounds of six
copies of the project, each building the three drawn blocks with ``make -j3`` (18 KLayouts at
once), ran without a failure (hand runs, not part of CI). ``tests/test_layout_make.py`` runs
the layout rules with a stand-in for klayout and checks that each gets a folder of its own and
that a failed KLayout fails the build.
