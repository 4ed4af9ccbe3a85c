INL at slow, 70 C: the counter stops short of full scale
========================================================

What failed
-----------
The model bench gave 147 codes of INL at slow, 70 C against the 16 of the inl row in the
clean-clone CI run at 194036e, and 158.8 codes in the run at 33d8d86. Every other corner and
temperature end gave 5.6 to 10.9 codes.

Cause
-----
At slow, 27 C and 3.3 V the production trim on the model ends on code 2 (its count 0.55 %
above 3,984), where the packet bench's search on the transistors ends on code 3. At 70 C the
packet of code 2 has drifted to 4.883 fC (packet_drift −2.11 % at slow, 70 C in the same run),
so 40 nA over 2 ms reaches the counter's last state, 16,382 counts, and the endpoint fit
breaks. The architecture's headroom line asks for Q0 ≥ 4.90 fC at every corner and
temperature; the built packet generator and DAC drift more than its budget (±0.5 %), and the
trim target of 5.02 fC (3,984 counts) leaves no room for that at slow, 70 C.

Attempts
--------
Own runs of the model bench at slow, 70 C (``signoff sim signoff/channel.toml model --corner
slow --at temp=70``), the trim target changed in a copy of the project only:

=========================  ==========  ===========  ==========  ================
Trim target                Trim code   count_40na   INL         trim_error_pct
=========================  ==========  ===========  ==========  ================
3,984 counts (as built)    2           16,382       147 codes   0.53 %
3,972 counts (5.035 fC)    3           16,367       15.93       0.28 %
3,960 counts (5.05 fC)     3           16,367       15.93       0.03 %
=========================  ==========  ===========  ==========  ================

With code 3, the code that the transistors' search picks, the counter keeps 15 counts of
headroom and the INL is 15.93 codes, within the row by 0.07. What is left is the bow of the
detector shunt's current, which falls from about 44 to 20 pA as IN drops with the photocurrent,
and of the packet's rate dependence (packet_rate 0.5057 % at fast, unmet).

Not fixed
---------
A higher trim target departs from the architecture's budget and from the packet bench's
target, and costs packet_charge's margin at slow, 3.63 V (5.057 fC now against 5.10 fC), so it
needs the review the plan had. The drift and the rate dependence are the packet generator's and
the DAC's (the W and VLOW movements of the review's K8), which are the next work on the block.
The row stays on signoff/pending with 147 codes.
