.subckt blk_c a b
r1 a b 7k
.ends blk_c
