# Control: WE came out inverted, and a buffer shared a node name with the NOR

Seen: reading jerram_ctrl before its first simulation, the WE path was NOR(rd, act_b)
(= write and act, active high) followed by three inverters, so WE would have been on
in every idle and read cycle; and the first buffer's output was named we_m, the same
node as the NOR's series P midpoint, shorting the two.
Cause: the buffer chain was sized for an active-low NOR output, and the node names
were copied from the NOR.
Fix: NOR output we_a, two inverters (we_ab, WE). A scratch control block bench at tt
(schematic, not kept in the project) (write then
read, DONE from a source): WE 5.54 to 7.46 ns on the write, never high on the read;
SAE 0.36 ns wide on the read only.
