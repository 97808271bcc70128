`include "disciplines.vams"

module bobreso_core(supply, dp, dn, xa, xb);
    inout supply, dp, dn, xa, xb;
    electrical supply, dp, dn, xa, xb;
    electrical sp, sn, sp_dc, sn_dc, dsp, dsn;

    // PAIR
    (* type="instance" *) parameter real gm = 40e-3 from (0:inf);     // at the tail current
    (* type="instance" *) parameter real gmb = 4e-3 from [0:inf);     // body effect, and what else the source adds beyond gm and gds
    (* type="instance" *) parameter real gds = 3e-3 from [0:inf);
    (* type="instance" *) parameter real i_tail = 2e-3 from (0:inf);  // a side, half the current limit

    // LOADS, SOURCE NODES AND SERIES CAPACITORS
    (* type="instance" *) parameter real r_load = 100 from (0:inf);
    (* type="instance" *) parameter real c_drain = 2e-12 from [0:inf);
    (* type="instance" *) parameter real c_source = 1e-12 from [0:inf);
    (* type="instance" *) parameter real c_series = 1.75e-12 from (0:inf);

    analog begin
        // tanh transconductors, gates crossed
        // Only swings count, so each source rests where the argument is zero. The body and output
        // terms read their swings against 1 ms averages, which hold the operating point.
        I(dp, sp) <+ i_tail * (1 + tanh((gm * V(dn, sp) - gmb * V(sp, sp_dc)) / i_tail));
        I(dn, sn) <+ i_tail * (1 + tanh((gm * V(dp, sn) - gmb * V(sn, sn_dc)) / i_tail));
        I(dp, sp) <+ gds * (V(dp, sp) - V(dsp));
        I(dn, sn) <+ gds * (V(dn, sn) - V(dsn));

        // 1 ms averages
        I(sp, sp_dc) <+ V(sp, sp_dc) / 1e6;
        I(sp_dc) <+ 1e-9 * ddt(V(sp_dc));
        I(sn, sn_dc) <+ V(sn, sn_dc) / 1e6;
        I(sn_dc) <+ 1e-9 * ddt(V(sn_dc));
        I(dsp) <+ (V(dsp) - V(dp, sp)) / 1e6 + 1e-9 * ddt(V(dsp));
        I(dsn) <+ (V(dsn) - V(dn, sn)) / 1e6 + 1e-9 * ddt(V(dsn));

        // drain loads
        I(supply, dp) <+ V(supply, dp) / r_load;
        I(supply, dn) <+ V(supply, dn) / r_load;
        I(dp) <+ c_drain * ddt(V(dp));
        I(dn) <+ c_drain * ddt(V(dn));

        // tails and source nodes
        I(sp) <+ i_tail + c_source * ddt(V(sp));
        I(sn) <+ i_tail + c_source * ddt(V(sn));

        // series capacitors
        I(sp, xa) <+ c_series * ddt(V(sp, xa));
        I(sn, xb) <+ c_series * ddt(V(sn, xb));
    end
endmodule
