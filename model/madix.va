`include "constants.vams"
`include "disciplines.vams"

module madix(rf_p, rf_n, lo_p, lo_n, if_p, if_n, en, vdd, vss);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, en, vdd, vss;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, en, vdd, vss;
    electrical pole;

    // rf input, each pin to vss
    parameter real rin = 50 from (0:inf);
    parameter real cin = 0 from [0:inf);

    // lo input, each pin to vss
    parameter real rlo = 1e6 from (0:inf);

    // mixing, with the rf pins' differential voltage as x
    parameter real a1 = 1 from (0:inf);
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real vsw = 0.05 from (0:inf);

    // output
    parameter real fpole = 1e9 from (0:inf);
    parameter real vcm = 0.6;
    parameter real klo = 0;
    parameter real ksup = 0;
    parameter real vnom = 1.8;

    // enable, with its pull-down, and the outputs' level below vdd in power-down
    parameter real ren = 140e3 from (0:inf);
    parameter real ven = 0.05 from (0:inf);
    parameter real voff = 0.07;

    real on, x, s, y;

    analog begin
        I(rf_p, vss) <+ V(rf_p, vss) / rin + cin * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ V(rf_n, vss) / rin + cin * ddt(V(rf_n, vss));
        I(lo_p, vss) <+ V(lo_p, vss) / rlo;
        I(lo_n, vss) <+ V(lo_n, vss) / rlo;
        I(en, vss) <+ V(en, vss) / ren;

        // en against half the supply, as the logic's input buffer sees it
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / ven));

        // commutated linear and cubic terms, and the square law that reaches the if without the lo
        x = V(rf_p, rf_n);
        s = tanh(V(lo_p, lo_n) / vsw);
        y = on * (s * (a1 * x + a3 * x * x * x) + a2 * x * x);

        // output pole, a unit conductance against a capacitor of tau
        I(pole, vss) <+ V(pole, vss) - y;
        I(pole, vss) <+ ddt(V(pole, vss)) / (2 * `M_PI * fpole);

        V(if_p, vss) <+ on * (vcm + 0.5 * (V(pole, vss) + klo * V(lo_p, lo_n) + ksup * (V(vdd, vss) - vnom)))
                        + (1 - on) * (V(vdd, vss) - voff);
        V(if_n, vss) <+ on * (vcm - 0.5 * (V(pole, vss) + klo * V(lo_p, lo_n) + ksup * (V(vdd, vss) - vnom)))
                        + (1 - on) * (V(vdd, vss) - voff);
    end
endmodule
