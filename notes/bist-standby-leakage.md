# Self-test controller: standby leakage of the routed netlist

Seen: the routed jerram_bist (20 flops, 937 cells with fill) drew 2.36 uA at ff 1.32 V 85 C with
TEST_EN low and CLK stopped low, against its 1.2 uA share of the standby budget (a transient of
jerram_bist_routed averaged from 250 to 300 ns, in a scratch deck not kept in the project).
Cause, from an operating point of each cell kind at that corner: the stock flow buffered all 47
ports with sg13g2_buf_1 (about 0.27 uA) and used buf_16, buf_8 and buf_4 cells (about 0.34 uA).
Fix: no port buffers (the controller drives the macro's own nets), no x8 or x16 buffers or
inverters, no mux2_2, and buf_2 in the clock tree (flow/config.mk). The same deck then gave
1.61 uA, still above 1.2 uA. With a 0 V source on every cell, the 20 flops take 0.36 uA (18 nA
each, against the 8 nA estimated) and no other cell kind takes more than 0.15 uA.
With BIST_START sampled on CLK rise (21 flops, one buffer on that port) and area-driven
synthesis without timing-driven placement (277 logic cells instead of 297), the standby bench
at ff gives idd_bist_ua = 1.491 uA (1.644 uA before the area settings) beside the core's
1.217 uA: the macro draws 2.708 uA against 3 uA, and the controller is still above its share.
Third attempt: the flow's fanout repair had taken six sg13g2_dlygate4sd3_1 delay gates as
buffers (each leaks about three times a buf_1 in the kit's Liberty). With the delay gates
on the don't-use list it places seven buf_1 instead; the standby bench at ff (extracted
array, `signoff sim`, outside CI, and the same in the CI run of 2026-12-26) then gives
idd_bist_ua = 1.452 uA (the macro 2.669 uA), and the worst hold slack rises from 0.049 to
0.118 ns while the worst setup slack falls from 0.523 to 0.464 ns. Kept.
What is left, by cell kind in the routed netlist: 21 flops, 57 nand2, 33 nand3, 26 nor2,
and 62 inverters, 20 of them copies of the one CLK inverter of the fall-clocked flops,
which the stock clock-tree step places next to each flop, and 3 dummy clock loads. The
logic is the March sequencer, the five backgrounds' test data and the 16-bit compare
(222 cells after synthesis). Without a supply switch for the controller, or a
lower-leakage cell library, the 1.2 uA share is out of reach: three attempts, best
1.452 uA, pending standby_bist_share.

Later, the standby bench places jerram_macro (jerram_core and the routed controller as one
subcircuit) in place of its own wiring: 2.6689 uA at ff before and after, every block's
share the same (`signoff sim signoff/jerram.toml standby --corner ff`, 2026-12-26). With the
periphery's wires at the drawn pitch and the replica's wider precharge the macro draws
2.677 uA, the controller still 1.452 uA (clean-clone CI of commit d16167f).
