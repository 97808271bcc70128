source layout/draw.tcl
gds readonly true
gds read build/layout/$env(CELL).gds
load $env(CELL)
write_netlist $env(CELL) build/wiring
quit -noprompt
