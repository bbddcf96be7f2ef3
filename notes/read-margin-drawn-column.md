# Read margin on the drawn column

The replica's precharge, keeper and detector are now a jerram_column, the same drawn
block as every data column (write driver idle), so the detector carries the column's own
RBL run (2.11 fF) and SO run (1.66 fF, against the 0.8 fF estimate it replaces). The
slices place jerram_column too, and carry the drawn decoder's RCLK and WCLK runs (19.8 and
20.1 fF, extracted) and 3.6 fF of PRE_B and 4.0 fF of SAE for each column they leave out.

read_margin, 30 fixed-seed samples, mean - 3 sigma (schematic slice with the drawn array's
line capacitance; the column extracted in the second column):

| row, corner | schematic column (CI of commit d16167f) | drawn column (2026-12-26) |
|---|---|---|
| read_margin, worst of ss and sf -40 C | 49.6% (sf) | 42.9% (sf) |
| read_margin_hot, worst of ss and fs 85 C | 46.0% (fs) | 40.4% (fs) |
| read_sae_after_data, sf -40 C | 0.67 ns | 0.61 ns |
| read_sae_after_data_hot, fs 85 C | 0.45 ns | 0.40 ns |
| read_margin_nominal, sf / ss -40 C | 74.0% / 87.3% | 64.0% / 75.0% |
| read errors | 0 | 0 |

The margin falls by about six points and stays twice the 20% row. The data path gained
more than the replica did: SO's run is twice its estimate and sits on both, but the data
column's RBL phase is short, so the same few picoseconds are a larger share of it. The
second column also has the SAE buffer sized for the drawn columns (notes/sae-drawn-column-load.md).
`signoff sim signoff/jerram.toml read_margin -j 5`; the CI run's figures are in the README.
