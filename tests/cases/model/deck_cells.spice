* ==============================================================================
* deck_cells.spice          cell netlist for deck composition
* ==============================================================================
.subckt blk_a a b
r1 a b 1k
.ends blk_a
.subckt BLK_B a b
r1 a b 2k
.ends BLK_B
