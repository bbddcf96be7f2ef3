# Row decoder: far-end wordline rise over 150 ps at ss 85 C (open)

Seen: a scratch decoder block bench on the schematic array (not kept in the project), ss 1.08 V 85 C: far-end RWL rise
(10-90%) 159 ps, WWL 165 ps, against the first-cut rule of 150 ps; -40 C gives 133 and
139 ps; standby current of the decoder 147 nA against its 0.15 uA share (ff 85 C).
Cause: the 32 driver pull-ups are L = 0.3 um for leakage (one long device gives a better
on-at-ss to off-at-ff ratio than a stack of two short ones); at 85 C their drive drops.
Tried: P 7.5 um and NAND3 N 1.6 um gives 148 ps but about 170 nA; a shared header P per
four rows was slower (184 ps) and saved little (130 nA); two stacked P were worse.
Status: open, listed in signoff/pending (rowdec_edge); the macro's read access and
write rows hold with it (see the README table).
