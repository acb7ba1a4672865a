* ==============================================================================
* deck_blk_c.spice          unlisted cell, inlined when composed
* ==============================================================================
.subckt blk_c a b
r1 a b 7k
.ends blk_c
