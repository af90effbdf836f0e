// tether-clock ring as a two-state quadrature oscillator
`include "constants.vams"
`include "disciplines.vams"

module tether_ring(x, y, vctrl, band0, band1, band2, band3, band4, run, vss);
    inout x, y;
    input vctrl, band0, band1, band2, band3, band4, run, vss;
    electrical x, y, vctrl, band0, band1, band2, band3, band4, run, vss;

    // period model 1/f = a(v) + b(v) * c(band), a and b polynomials in (v - vref), in seconds
    (* type="instance" *) parameter real vref = 0.3;
    (* type="instance" *) parameter real a0 = 2.6e-10;
    (* type="instance" *) parameter real a1 = 0.0;
    (* type="instance" *) parameter real a2 = 0.0;
    (* type="instance" *) parameter real a3 = 0.0;
    (* type="instance" *) parameter real b0 = 6.0e-12;
    (* type="instance" *) parameter real b1 = 0.0;
    (* type="instance" *) parameter real b2 = 0.0;
    (* type="instance" *) parameter real b3 = 0.0;

    // effective bank code of each band, c0 = 0; the bank is not exactly binary
    (* type="instance" *) parameter real c1 = 1.0;
    (* type="instance" *) parameter real c2 = 2.0;
    (* type="instance" *) parameter real c3 = 3.0;
    (* type="instance" *) parameter real c4 = 4.0;
    (* type="instance" *) parameter real c5 = 5.0;
    (* type="instance" *) parameter real c6 = 6.0;
    (* type="instance" *) parameter real c7 = 7.0;
    (* type="instance" *) parameter real c8 = 8.0;
    (* type="instance" *) parameter real c9 = 9.0;
    (* type="instance" *) parameter real c10 = 10.0;
    (* type="instance" *) parameter real c11 = 11.0;
    (* type="instance" *) parameter real c12 = 12.0;
    (* type="instance" *) parameter real c13 = 13.0;
    (* type="instance" *) parameter real c14 = 14.0;
    (* type="instance" *) parameter real c15 = 15.0;
    (* type="instance" *) parameter real c16 = 16.0;
    (* type="instance" *) parameter real c17 = 17.0;
    (* type="instance" *) parameter real c18 = 18.0;
    (* type="instance" *) parameter real c19 = 19.0;
    (* type="instance" *) parameter real c20 = 20.0;
    (* type="instance" *) parameter real c21 = 21.0;
    (* type="instance" *) parameter real c22 = 22.0;
    (* type="instance" *) parameter real c23 = 23.0;
    (* type="instance" *) parameter real c24 = 24.0;
    (* type="instance" *) parameter real c25 = 25.0;
    (* type="instance" *) parameter real c26 = 26.0;
    (* type="instance" *) parameter real c27 = 27.0;
    (* type="instance" *) parameter real c28 = 28.0;
    (* type="instance" *) parameter real c29 = 29.0;
    (* type="instance" *) parameter real c30 = 30.0;
    (* type="instance" *) parameter real c31 = 31.0;

    // range of the fit; beyond it the period goes on along its end slope
    (* type="instance" *) parameter real vmin = 0.15;
    (* type="instance" *) parameter real vmax = 0.45;

    // logic threshold and transition width of band and run
    parameter real vth = 0.35;
    parameter real vwidth = 0.02 from (0:inf);

    // amplitude of the states and the rate at which it is held
    parameter real amp = 1.0 from (0:inf);
    parameter real alpha = 0.2 from (0:inf);
    parameter real tau = 1e-10 from (0:inf);
    parameter real g = 1e-3 from (0:inf);

    // turn of the stopped states, rad/s, standing in for the latch's phase error over a standby
    (* type="instance" *) parameter real wstop = 0.0;

    // frozen states rest at zero until this kick starts them
    parameter real kick = 1e-3 from [0:inf);

    real v, vc, dv, ta, tb, code, bank, period, w, gate, u, r2, grow;
    integer n;

    analog begin
        v = V(vctrl, vss);
        vc = min(max(v, vmin), vmax);
        dv = vc - vref;
        ta = a0 + dv * (a1 + dv * (a2 + dv * a3))
             + (v - vc) * (a1 + dv * (2 * a2 + dv * 3 * a3));
        tb = b0 + dv * (b1 + dv * (b2 + dv * b3))
             + (v - vc) * (b1 + dv * (2 * b2 + dv * 3 * b3));

        code = 0.5 * (1 + tanh((V(band0, vss) - vth) / vwidth))
             + 1.0 * (1 + tanh((V(band1, vss) - vth) / vwidth))
             + 2.0 * (1 + tanh((V(band2, vss) - vth) / vwidth))
             + 4.0 * (1 + tanh((V(band3, vss) - vth) / vwidth))
             + 8.0 * (1 + tanh((V(band4, vss) - vth) / vwidth));

        n = floor(code + 0.5);
        case (n)
            0: bank = 0.0;
            1: bank = c1;
            2: bank = c2;
            3: bank = c3;
            4: bank = c4;
            5: bank = c5;
            6: bank = c6;
            7: bank = c7;
            8: bank = c8;
            9: bank = c9;
            10: bank = c10;
            11: bank = c11;
            12: bank = c12;
            13: bank = c13;
            14: bank = c14;
            15: bank = c15;
            16: bank = c16;
            17: bank = c17;
            18: bank = c18;
            19: bank = c19;
            20: bank = c20;
            21: bank = c21;
            22: bank = c22;
            23: bank = c23;
            24: bank = c24;
            25: bank = c25;
            26: bank = c26;
            27: bank = c27;
            28: bank = c28;
            29: bank = c29;
            30: bank = c30;
            31: bank = c31;
            default: bank = c31;
        endcase

        // a period model driven far outside its data must not turn negative
        period = max(ta + tb * bank, 1e-12);
        w = `M_TWO_PI / period;

        // run low stops both states where they are, as the latched ring keeps its phase
        gate = 0.5 * (1 + tanh((V(run, vss) - vth) / vwidth));

        u = (V(x, vss) * V(x, vss) + V(y, vss) * V(y, vss)) / (amp * amp);
        grow = alpha * (1 - u);
        r2 = exp(-u / 1e-4);

        I(x, vss) <+ g * tau * (ddt(V(x, vss))
                                - gate * w * (grow * V(x, vss) - V(y, vss) + kick * amp * r2)
                                + (1 - gate) * wstop * V(y, vss));
        I(y, vss) <+ g * tau * (ddt(V(y, vss))
                                - gate * w * (grow * V(y, vss) + V(x, vss))
                                - (1 - gate) * wstop * V(x, vss));
    end
endmodule
