# What the drawn decoder and columns add to a macro run

The macro benches now simulate the extracted decoder and 17 extracted columns (16 data
columns and the replica's) in place of their schematics. Measured on macro_rw's first
100 ns at tt, 120 mV (the deck signoff writes, with the run cut at 100 ns, one thread,
`/usr/bin/time -v`, 2026-12-26):

| | schematic periphery | drawn periphery |
|---|---|---|
| capacitors in the netlist | 11,775 | 13,634 |
| time points | 2,314 | 2,314 |
| Newton iterations | 7,758 | 7,816 |
| user time | 290 s | 283 s |

The extraction adds 1,859 capacitors and no devices, so the cost stays with the PSP
transistors' evaluation: the same time points, 0.7% more iterations, and user times
within the spread of runs that shared the machine with other work. Nothing was added to
the CI budget for it.
