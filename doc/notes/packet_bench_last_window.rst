Last packet window held the fall of DEC
=======================================

What failed
-----------
On the extracted packet generator the packet bench refused the slow corner's first trim step
(code 16, 3.3 V, 27 C): "the charges 4.96120, 4.95844, 4.96401 do not settle geometrically".
Every extracted run showed the same: the last packet about 0.0035 fC (0.07 to 0.11 %) above
the one before, in five-packet and ten-packet runs alike, while the schematic's last packets
agree within 0.0005 fC.

Cause
-----
DEC fell 5 ns after the rising edge that starts the last cycle, 5 ns before the last mark, so
the last window held an edge that no other window held. The extracted block couples that edge
into INT, most likely from DECB (1.3 fF of wiring to AB) through CK onto S and from S (0.8 fF
of wiring to INT) into the meter; the path was not separated by a run. Below 0.1 % the
settling test passes, above it fails, so the slow corner failed and the others passed.

Fix
---
The packet bench's DEC source asks for one more packet in the cycle where the last window
ends; that packet spills after the last mark, so the last window ends on a packet cycle as
the others do. With consecutive packets no edge of DEC falls between the first and the last
mark (tests/test_packet_bench.py). In `signoff run signoff/packet_generator.toml` after the
change the last three packets fall monotonically at every trim step (slow, code 11: 4.9955,
4.9937, 4.9932 fC). The DAC sweep and the packet_rate bench take the same source.
