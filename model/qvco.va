`include "disciplines.vams"
`include "constants.vams"

module qvco(vctrl, band0, band1, band2, enable, out_i, out_q);
    inout vctrl;
    input band0, band1, band2, enable;
    output out_i, out_q;
    electrical vctrl, band0, band1, band2, enable, out_i, out_q;
    electrical excess;

    // tuning, (fnorm/f)^2 = y0 + yband*code + yv1*u + ... + yv4*u^4 with u = vctrl - vmid
    parameter real fnorm = 4e9 from (0:inf);
    parameter real y0 = 1.0 from (0:inf);
    parameter real yband = 0.0;
    parameter real yv1 = 0.0;
    parameter real yv2 = 0.0;
    parameter real yv3 = 0.0;
    parameter real yv4 = 0.0;

    // control-port capacitance, c0 + cband*code + c1*u + ... + c4*u^4
    parameter real c0 = 0.8e-12 from [0:inf);
    parameter real cband = 0.0;
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real c4 = 0.0;

    // fitted range of vctrl; both polynomials are held at their end values outside it
    parameter real vmid = 0.9;
    parameter real vmin = 0.1;
    parameter real vmax = 1.7;

    parameter real vth = 0.9;
    parameter real amplitude = 0.35 from (0:inf);

    real code, u, uc, y, freq, running, started, capacitance, charge, theta;

    analog begin
        code = ((V(band0) > vth) ? 1.0 : 0.0) + ((V(band1) > vth) ? 2.0 : 0.0) + ((V(band2) > vth) ? 4.0 : 0.0);
        u = V(vctrl) - vmid;
        uc = min(max(V(vctrl), vmin), vmax) - vmid;

        y = y0 + yband*code + uc*(yv1 + uc*(yv2 + uc*(yv3 + uc*yv4)));
        running = (V(enable) > vth) ? 1.0 : 0.0;
        freq = running*fnorm/sqrt(max(y, 1e-3));

        // the phase node has no dc path, so the operating point ties it to zero through
        // a conductance that the transient removes, and the frequency term starts with it
        started = ($abstime > 0) ? 1.0 : 0.0;
        I(excess) <+ ddt(V(excess)) - started*(freq - fnorm) + (1.0 - started)*V(excess);
        theta = `M_TWO_PI*(fnorm*$abstime + V(excess));
        V(out_i) <+ amplitude*sin(theta);
        V(out_q) <+ -amplitude*cos(theta);

        capacitance = c0 + cband*code + uc*(c1 + uc*(c2 + uc*(c3 + uc*c4)));
        charge = uc*(c0 + cband*code + uc*(c1/2 + uc*(c2/3 + uc*(c3/4 + uc*c4/5)))) + capacitance*(u - uc);
        I(vctrl) <+ ddt(charge);
    end
endmodule
