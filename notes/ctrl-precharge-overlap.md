# Control: precharge returned 0.1 ns before the write drivers let go

Seen: a scratch control block bench at tt (schematic, not kept in the project), end of a write: PRE_B fell (precharge on) at 7.37 ns
while WE fell at 7.47 ns, so for 0.1 ns the precharge PMOS fought an on write driver
(a crowbar through every column, and a bitline pulled two ways at the end of a write).
Cause: PRE_B came from act_b through one inverter, WE through a NOR and two inverters,
so WE always lagged.
Fix: PRE_B = NAND(act_b, not WE): precharge can only return once WE itself is low.
After: PRE_B falls at 7.62 ns, 0.16 ns after WE (same bench); at the start of a write
PRE_B still rises before WE (5.42 against 5.54 ns).
