// ----------------------------------------------------------------------------
// boslf.va  leap-frog OTA-C low-pass, state-equation model
// ----------------------------------------------------------------------------
`include "disciplines.vams"

module boslf_model(in, out, gnd);
    inout in, out, gnd;
    electrical in, out, gnd;
    electrical v1, v2, v3, v4;

    // integrators, typical fit at code 8
    parameter real gm1   =     0.906e-6;    // S
    parameter real gm2   =     0.906e-6;    // S
    parameter real gm3   =     0.906e-6;    // S
    parameter real gm4   =     0.906e-6;    // S
    parameter real go1   =     11.59e-9;    // S
    parameter real go2   =     11.59e-9;    // S
    parameter real go3   =     11.59e-9;    // S
    parameter real go4   =     11.59e-9;    // S
    parameter real gq1   =    -6.78e-9;     // S/V
    parameter real gq2   =    -6.78e-9;     // S/V
    parameter real gq3   =    -6.78e-9;     // S/V
    parameter real gq4   =    -6.78e-9;     // S/V
    parameter real gc1   =     21.0e-9;     // S/V^2
    parameter real gc2   =     21.0e-9;     // S/V^2
    parameter real gc3   =     21.0e-9;     // S/V^2
    parameter real gc4   =     21.0e-9;     // S/V^2
    parameter real c1    =     22.32e-12;   // F
    parameter real c2    =     23.02e-12;   // F
    parameter real c3    =     15.86e-12;   // F
    parameter real c4    =     5.57e-12;    // F
    parameter real a31   =     6.78;        // 1/V^2
    parameter real a32   =     6.78;        // 1/V^2
    parameter real a33   =     6.78;        // 1/V^2
    parameter real a34   =     6.78;        // 1/V^2

    // operating point and buffer
    parameter real vcm   =     0.33;        // V
    parameter real shift =     0.898;       // V
    parameter real gain  =     0.99875;

    real vd1, vd2, vd3, vd4;
    real dv1, dv2, dv3, dv4;

    analog begin
        vd1 = V(in, gnd) - V(v2, gnd);
        vd2 = V(v1, gnd) - V(v3, gnd);
        vd3 = V(v2, gnd) - V(v4, gnd);
        vd4 = V(v3, gnd) - V(v4, gnd);

        dv1 = V(v1, gnd) - vcm;
        dv2 = V(v2, gnd) - vcm;
        dv3 = V(v3, gnd) - vcm;
        dv4 = V(v4, gnd) - vcm;

        // C dv/dt = gm (vd - a3 vd^3) - (go dv + gq dv^2 + gc dv^3)
        I(v1, gnd) <+ c1 * ddt(V(v1, gnd)) - gm1 * (vd1 - a31 * vd1 * vd1 * vd1)
                      + dv1 * (go1 + dv1 * (gq1 + dv1 * gc1));
        I(v2, gnd) <+ c2 * ddt(V(v2, gnd)) - gm2 * (vd2 - a32 * vd2 * vd2 * vd2)
                      + dv2 * (go2 + dv2 * (gq2 + dv2 * gc2));
        I(v3, gnd) <+ c3 * ddt(V(v3, gnd)) - gm3 * (vd3 - a33 * vd3 * vd3 * vd3)
                      + dv3 * (go3 + dv3 * (gq3 + dv3 * gc3));
        I(v4, gnd) <+ c4 * ddt(V(v4, gnd)) - gm4 * (vd4 - a34 * vd4 * vd4 * vd4)
                      + dv4 * (go4 + dv4 * (gq4 + dv4 * gc4));

        // buffer
        V(out, gnd) <+ shift + gain * V(v4, gnd);
    end
endmodule
