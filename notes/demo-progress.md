# make demo ran half an hour without a word, and named the wrong source

Seen: from a fresh clone, `make demo` ran 33 minutes on 2 cores with no output, then headed
its table "schematic", though the array was the drawn one's extraction. Cause: it ran both
macro_rw points at tt (120 mV and the 200 mV stretch point), ngspice prints no simulated time
under signoff, and the label was a fixed string. Fix: one run (`--at vdist=0.12`, one core),
its cost said first, ngspice's CPU time printed every minute, the source read from the run's
cells and the configuration. After (`make demo`, tt, 2026-12-26, beside one other run): 29.9
CPU-minutes, 29 min 52 s wall, 0 of 576 bits wrong, labelled "extracted: the drawn array's
capacitance-only extraction"; Ctrl-C stops signoff and ngspice.
