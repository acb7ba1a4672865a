Deck without an end line
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
r1 a 0 1k
