# Coarse chain bit pitch, sky130

# Hold the bit pitch
# The latch and the selector of a bit are both padded to this height, so that a bit's two cells abut and
# the next bit stacks on top. Wide parts fold into fingers of at most 4 um, or of the widest chain in series
# in their row, which cannot fold, instead of raising the row, and a cell that needs more height stops.
set pitch 14000
set widest_finger 4000

# Accept up to ten folds
set widest_design [expr {10 * $widest_finger}]
