Composition test deck
.lib /somewhere/models.lib tt
.include deck_blk_a.spice
.include deck_blk_c.spice
.param vdd=1.8
x1 a 0 blk_a
x2 a 0 blk_c
.end
