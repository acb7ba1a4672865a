* ==============================================================================
* deck_blk_a.spice          listed cell, dropped when composed
* ==============================================================================
.subckt blk_a a b
r1 a b 5k
.ends blk_a
