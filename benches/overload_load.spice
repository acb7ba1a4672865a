* ==============================================================================
* overload_load.spice       20 uA load released once VOUT falls to 1.1 V
* ==============================================================================
* The bench's 1 uA stays on. The switch opens below 1.1 V and would close
* again only above 2.5 V, so the extra 19 uA stay off for the rest of the run.
vheld held_src 0        1
sheld held_src held     vout 0 release on
rheld held     0        1meg
gover load     0        held 0 19u
.model release sw vt=1.8 vh=0.7 ron=1 roff=1e12
.save v(held)
