# power: how many cycles the average needs

The power bench ran 490 ns of the whole core (four warm-up cycles, then 20 alternating
writes and reads) and cost 24 CPU-minutes in CI, for one figure at tt. To see how many
cycles the mean needs, the 20-cycle deck was run once with a mean for each cycle added
(one 20 ns window from 1 ns before each CLK rise; `signoff sim signoff/jerram.toml power
--corner tt`, 2026-12-26, extracted array). A write cost 92.7 to 97.9 uW and a read 107.5
to 131.3 uW, depending on how many DOUT bits change. The mean of the first n measured
cycles against the mean of all 20:

| n | 2 | 4 | 6 | 8 | 10 | 12 | 14 | 16 | 18 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| deviation | -0.8% | -1.6% | -1.1% | -0.5% | +0.3% | +0.2% | +0.8% | +0.9% | +0.5% | 0 |

From 8 cycles on the mean stays within 1% of the 20-cycle figure, so the bench now keeps
the four warm-up cycles and measures 8 (write a, read a for a = 0 to 3), 250 ns in all.

Two first cuts read 104.53 uW (one warm-up pair) and 104.21 uW (the four warm-up cycles),
1.7% and 2.0% low. Their stimulus ended with the last read, so the pins no longer moved
on towards a next cycle in its low phase, and that cycle cost about 10 uW less than the
others (the 20-cycle run's last read, 107.5 uW, is its lowest read too). benchgen now moves the pins on towards write 4 after the last read, and the
stimulus matches the longer pattern's up to the end of the measured window.

| run (tt, `signoff sim`, wall) | simulated | time | avg_uw |
|---|---|---|---|
| before: 4 + 20 cycles | 490 ns | 17 min 24 s | 106.287 |
| after: 4 + 8 cycles | 250 ns | 9 min 3 s | 105.759 (-0.5%) |

Other simulations shared the machine during both runs, so the times compare only roughly;
the simulated time is halved.

In the clean-clone CI of commit d16167f, with the periphery's wires at the drawn pitch
(notes/wire-loads-drawn-pitch.md), the 8-cycle figure is 110.2 uW: the longer PRE_B, WE,
SAE, RCLK and DONE wires and the drivers sized for them add about 4 uW.
