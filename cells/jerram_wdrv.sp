* jerram_wdrv: column write driver
* D must come from its own latch output, because its falling edge couples into the
* data device's gate.
.subckt jerram_wdrv D WE WBL WBLB VDD VSS
xmp_dinv   d_b  D   VDD   VDD sg13_lv_pmos w=0.15u l=0.20u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; complement of D: min size, long P for leakage (D settles ns before WE)
xmn_dinv   d_b  D   VSS   VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; min size
xmn_wd_bl  WBL  d_b wfoot VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u    ; D = 0 path: bitline low early in the WWL pulse at ss
xmn_wd_blb WBLB D   wfoot VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u    ; D = 1 path, mirror of xmn_wd_bl
xmn_we     wfoot WE VSS   VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.19p as=0.34p pd=1.38u ps=2.68u    ; shared foot: one WE gate a column; one wide foot for both paths: its off-state leakage dominates the block's
.ends jerram_wdrv
