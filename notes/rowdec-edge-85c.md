# Row decoder: far-row wordline rise near the 150 ps first-cut rule at ss 85 C

Seen: with estimated wire loads on every wordline (13.6 fF), the far-row rise (10-90%) at
ss 1.08 V 85 C was 159 ps (RWL) and 165 ps (WWL) against the first-cut rule of 150 ps.
Cause: the 32 driver pull-ups are L = 0.3 um for leakage; at 85 C their drive drops.
Tried: a wider driver P (7.5 um) and NAND3 N (1.6 um) reached 148 ps for about 23 nA more
decoder standby; a shared header P per four rows and two stacked P were slower.
Now: `wl_edge` (the decoder into the whole array, `signoff sim signoff/jerram.toml wl_edge
--corner ss --at temp=85`, run outside CI) gives 219 ps (WWL) and 182 ps (RWL) on the drawn
array's extraction (133 and 109 ps on the schematic array, which carries gate load only).
The drawn cell is 6.9 um wide, so a wordline carries 27.8 fF (WWL) and 22.4 fF (RWL) of
wire against the 13.6 fF estimate. Open, listed in signoff/pending (rowdec_edge); read
access and the write rows hold with it.
Second attempt, on the drawn array's extraction (`wl_edge` at ss 85 C, `standby` and `read_access` at
their corners, `signoff sim`, run outside CI): the driver P at 12 um (four fingers) and
the NAND3 stack at 2.4 um gave 144 ps (WWL) and 123 ps (RWL), and 121 ps at ss -40 C;
read access at ss 85 C went from 2.917 to 2.899 ns. With the P alone at 9 um the WWL rose
in 194 ps, at 14 um with a 2.0 um stack in 153 ps: past about 12 um the stack pulling the
driver's gate down sets the edge. But the decoder's standby rose from 0.151 to 0.259 uA
at ff 1.32 V 85 C (the macro 2.783 uA), over its 0.15 uA share of the leakage budget, to
buy an edge that no row needs (read access has 3.1 ns to spare at ss). Not kept: the
edge stays open in signoff/pending.
Third attempt, the same way: the gate stack alone at 2.4 um (driver P 6 um) gave 198 ps,
and with the driver P at 9 um 161 ps (WWL) and 134 ps (RWL), with the decoder's standby at
0.211 uA. Drive and leakage grow together in the driver P (L = 0.3 um has the best on/off
ratio of the lv PMOS, notes/leakage-ioff.md), and the decoder already takes its whole
0.15 uA share with the 6 um driver: on this cell pitch the 150 ps rule and the decoder's
leakage share cannot both be met. Three attempts, best 144 ps for 0.108 uA more standby;
the rule stays open in signoff/pending with the drawn design's 219 ps.
