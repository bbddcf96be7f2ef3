# Array: extracted wordline and bitline capacitance against the estimates

Seen: array_rw on the extracted array at ss (1.08 V, -40 C) read every bit right, but an RBL
holding a 1 sagged to 40 mV above VDD/2 at the strobe while a neighbouring column was written.
Cause: RBL ran on Metal3 0.44 um from the next column's WBL, which took 6.6 fF of its 13.1 fF.
Fix: the WBL and RBL tracks were moved 2 um apart with short Metal2 jogs from their contacts.
RBL0 now couples 2.8 fF to WBL1; the least margin over all strobes is 207 mV at ss and 347 mV at tt
(`signoff run signoff/jerram_array.toml`, extracted array).
Extracted wires (`signoff extract signoff/jerram_array.toml jerram_array`, capacitance
summed per net) now give 27.8 fF a WWL (8.7 fF of it to its RWL), 22.4 fF an RWL, 8.2 fF a WBLB,
9.6 to 10.8 fF a WBL and 12.0 fF an RBL, against estimates of 13.6 fF a wordline and 8.3 fF a
bitline: the drawn cell is 6.9 um x 3.28 um, against the planned 4.0 um x 2.6 um.
