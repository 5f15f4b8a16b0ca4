soa test deck
xdut in out 0 top
