# Read margin fell with the drawn array's bitline capacitance

Seen: `read_margin` at nominal (same command as below) with the drawn array's capacitance in the slice read 36%
(ss -40 C) and 27% (sf -40 C), against 54% and 46% with the estimated wires; with a sigma
of about 8 points, mean - 3 sigma would sit well under the 20% row.
Cause: the drawn cell is 6.9 um x 3.28 um against the planned 4.0 um x 2.6 um, so a data
RBL carries 12.0 fF of wire against 8.3 fF, while the replica's added 36 fF MIM load stayed
put, and RWL_REP is drawn up the replica column only (14.8 fF), not along a full row (R4).
Fix: the MIM load in jerram_replica went from 4.8 um to 6.4 um square (about 61 fF).
After (nominal, schematic slice with the drawn line capacitance, `signoff sim
signoff/jerram.toml read_margin --corner ss,sf --at tdist=-2.1e-9 --samples 0` and the
hot and ss_bcs equivalents): 74% and 63% at ss and sf -40 C, 54% and 45% at ss and fs
85 C, 59% at ss with the small-value capacitor corner (bcs); the mismatch figures are in
the README.
