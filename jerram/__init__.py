"""jerram: measurement code for the jerram SRAM macro's benches.

butterfly       hold static noise margin from two half-cell transfer curves
butterfly_post  the hold_snm bench's post step: reads the curves, prints the margin
"""
