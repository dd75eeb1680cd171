# Unguarded generated devices fail LU.2 on their own

Seen in the first drawn high-side sink array: 5 errors in `drc listall count total` (Magic's
full rules), all "N-diff distance to P-tap must be < 15.0um (LU.2)", while `drc count` on the
block itself and the KLayout deck found none.

Cause: the array's rows and dummy islands come from the kit's nfet generator with `guard 0`, so
each generated cell holds diffusion and no tap. The block's p+ ring and bands are within 15 um
of every diffusion, but Magic also checks every cell by itself, and there the rule has no tap
to measure to.

Fix: `hs_mos` in layout/high_side.tcl flattens every unguarded device into its parent
(`flatten -doinplace`), so the rule sees the parent's taps. Guarded devices stay cells.
