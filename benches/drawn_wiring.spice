* The drawn macro's extraction holds its own top-level wiring, so no estimate is added to it.
.subckt wire_loads dp dn xa xb clk vss
.ends wire_loads
