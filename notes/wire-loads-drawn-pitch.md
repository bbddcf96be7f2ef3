# Periphery wire estimates still followed the planned cell pitch

Seen: the estimated wire loads of jerram_ctrl, jerram_rowdec and jerram_tmux were for a
4.0 um x 2.6 um cell, while every macro bench simulates the drawn 6.9 um x 3.28 um array:
PRE_B carried 14 fF for 68 um, RCLK 11 fF with 15 um to the replica, DONE 3 fF.
Cause: the estimates were made before the array was drawn and were not revisited with it.
Fix: every estimate at 0.2 fF/um on the drawn pitch, with the control in the corner below
the decoder and the replica column at the array's far side: PRE_B 23.5 fF (17 columns),
WE and SAE 22 fF (16 columns), RCLK 33.5 fF (16 rows and about 115 um to the replica
driver), WCLK and the predecoder lines 10.5 fF, DONE 23 fF (115 um back from the replica),
the test-mode select lines 27 fF. The RCLK driver went from 3.0/1.5 to 4.0/2.0 um, SAE's
from 1.2/0.6 to 1.6/0.8 um, the replica's DONE buffer from 1.2/0.6 to 2.0/1.0 um and the
test-mode select buffers from 0.6/0.3 to 0.8/0.4 um; PRE_B and WE keep their drivers.

Edges in the read_margin slice at ss -40 C (10 to 90%, schematic slice, nominal):

| line | before | new load, old driver | new load, new driver |
|---|---|---|---|
| RCLK | 188 ps | 242 ps | 196 ps |
| DONE | 127 ps | 349 ps | 237 ps |
| SAE | 348 ps | 444 ps | 353 ps |
| PRE_B | 137 ps | 167 ps | 167 ps (off 182 ps before RWL rises) |

A larger DONE buffer buys little more: the replica's SO rises slowly, so a wider first
stage only loads it.

Figures before and after, all run on 2026-12-26 without mismatch (`--samples 0`);
read_access on the extracted array, the others on the slices with the drawn array's line
capacitance. The read_access figures before are those of the CI run of commit 5675023,
whose blocks were the same.

| bench, corner | before | after |
|---|---|---|
| read_access, ss 1.08 V -40 C (`signoff sim signoff/jerram.toml read_access --corner ss --at temp=-40`) | 2.90 ns | 3.03 ns |
| read_access, ss 1.08 V 85 C (`--at temp=85`) | 2.92 ns | 3.06 ns |
| read_margin margin_pct, ss -40 C (`--at tdist=-2.1e-9 --samples 0`) | 74.4% | 85.5% |
| read_margin margin_pct, sf -40 C (same) | 63.2% | 72.1% |
| read_margin margin_pct, fs 85 C (`--at temp=85 --at tdist=1.7e-9 --samples 0`) | 45.5% | 59.2% |
| read_margin sae_after_data_ns, ss / sf -40 C, fs 85 C | 0.99 / 0.69 / 0.41 ns | 1.14 / 0.80 / 0.50 ns |
| write_end t_wwl_off_to_pre_ns, ff 85 C (`--samples 0`) | 0.372 ns | 0.391 ns |
| write_end t_wwl_off_to_pre_ns, fs 85 C | 0.754 ns | 0.797 ns |
| write_end cell_flips, ff and fs 85 C | 0 | 0 |

The read margin grew because DONE now crosses 115 um of wire to the control, which delays
the sense and the access alike.

With both this change and the replica's wider precharge (`notes/replica-precharge-recovery.md`),
2026-12-26, extracted array: macro_rw at ss (`signoff sim signoff/jerram.toml macro_rw
--corner ss`, 120 and 200 mV) read 0 bit errors of 576 strobed bits with no extra DOUT
transition; model_agreement at ss gave 2.9% (model 2.963 ns, core 3.052 ns); standby at ff
(`signoff sim signoff/jerram.toml standby --corner ff`, with the routed controller from
`make bist-flow`) drew 2.677 uA against 2.669 uA in the CI run of commit 5675023: the
control 0.246 uA (0.241), the columns and replica 0.387 uA (0.384), the wider drivers'
off-state P devices.
The read_margin rows with 30 mismatch samples (`signoff sim signoff/jerram.toml read_margin
--corner ss,sf,fs -j 2`, slice), mean - 3 sigma at the rows' own corners: margin 59.1% at ss
and 49.6% at sf -40 C, 52.2% at ss and 46.0% at fs 85 C (34.3% at sf -40 C and 30.6% at fs
85 C in the CI run of commit 5675023); SAE after data 0.96 and 0.67 ns cold, 0.59 and
0.45 ns hot; no read error in any sample.
