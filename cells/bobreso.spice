.subckt bobreso vdd vss iref full cl2 cl1 cl0 xa xb clk
* the gates are crossed here, so the core can be measured with its loop broken
xcore vdd vss iref full cl2 cl1 cl0 dp dn dn dp xa xb osc_core
xbuffer vdd vss dp dn clk clock_buffer
.ends bobreso
