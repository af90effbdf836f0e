// Sub-sampling detector and gated transconductor of the behavioural loop
`include "constants.vams"
`include "disciplines.vams"

module tether_detector(iout, x, win, gm0, gm1, gm2, en, vss);
    inout iout;
    input x, win, gm0, gm1, gm2, en, vss;
    electrical iout, x, win, gm0, gm1, gm2, en, vss;

    // tail current of each gm code, set from the measured Kpd
    (* type="instance" *) parameter real i1 = 6e-6;
    (* type="instance" *) parameter real i2 = 12e-6;
    (* type="instance" *) parameter real i3 = 18e-6;
    (* type="instance" *) parameter real i4 = 24e-6;
    (* type="instance" *) parameter real i5 = 30e-6;
    (* type="instance" *) parameter real i6 = 36e-6;
    (* type="instance" *) parameter real i7 = 42e-6;

    parameter real vth = 0.35;
    parameter real vhigh = 0.7 from (0:inf);

    // x is the ring's cos state; its sign is that of ph0 - ph4
    parameter real xsign = 0.005 from (0:inf);

    real tail, open;
    integer code;

    analog begin
        code = (V(gm0, vss) > vth ? 1 : 0) + (V(gm1, vss) > vth ? 2 : 0) + (V(gm2, vss) > vth ? 4 : 0);
        case (code)
            1: tail = i1;
            2: tail = i2;
            3: tail = i3;
            4: tail = i4;
            5: tail = i5;
            6: tail = i6;
            7: tail = i7;
            default: tail = 0.0;
        endcase
        if (V(en, vss) < vth)
            tail = 0.0;

        // the window is a 0 to vhigh pulse with short edges
        open = min(max(V(win, vss) / vhigh, 0.0), 1.0);

        // current leaves iout into the filter, so the device sinks -I
        I(iout, vss) <+ -tail * open * tanh(V(x, vss) / xsign);
    end
endmodule
