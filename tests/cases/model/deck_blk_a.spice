.subckt blk_a a b
r1 a b 5k
.ends blk_a
