// Behavioural model of the NIPPER-BIAS line: super source follower with its input network.
`include "constants.vams"
`include "disciplines.vams"

module nb_line(lvf, in, line, vss);
    inout lvf, in, line, vss;
    electrical lvf, in, line, vss;
    electrical x, z;

    // INPUT NETWORK
    parameter real vlevel = 0.65;                  // level generator, open circuit
    parameter real rgen = 80e3 from (0:inf);       // its output resistance
    parameter real cgen = 7e-12 from [0:inf);      // its bypass
    parameter real cgs = 4e-15 from [0:inf);       // follower gate to line
    parameter real cxl = 2e-15 from [0:inf);       // x to line, M2's gate to drain and wiring

    // FOLLOWER
    parameter real vinq = 0.65;                    // input at rest
    parameter real vlineq = 0.3;                   // line at rest
    parameter real gin = 115e-6 from (0:inf);      // g_m1
    parameter real g1 = 129e-6 from (0:inf);       // g_m1 + g_mb1
    parameter real i1q = 5e-6 from (0:inf);        // follower current, M3's
    parameter real vknee = 0.1 from (0:inf);       // x above the line where M1 leaves saturation

    // X NODE
    parameter real vxq = 0.56;                     // x at rest
    parameter real gx = 0.7e-6 from [0:inf);
    parameter real cx = 55e-15 from [0:inf);
    parameter real rz = 25e3 from (0:inf);
    parameter real cc = 1.15e-12 from [0:inf);

    // FEEDBACK AND LINE
    parameter real gm2 = 77e-6 from (0:inf);
    parameter real i2q = 6e-6 from (0:inf);        // feedback current, the line's sourcing limit
    parameter real gl = 6e-6 from [0:inf);         // line conductance, load excluded
    parameter real cl = 10e-15 from [0:inf);       // line capacitance, load excluded

    real i1, i2, saturation;

    analog begin
        // INPUT NETWORK
        I(lvf, vss) <+ (V(lvf, vss) - vlevel) / rgen + cgen * ddt(V(lvf, vss));
        I(in, line) <+ cgs * ddt(V(in, line));

        // FOLLOWER
        // Its current cannot turn negative, and it falls to zero as x comes
        // down to the line, or else x would run away below the line.
        saturation = min(max(V(x, line) / vknee, 0.0), 1.0);
        i1 = max(i1q + gin * (V(in, vss) - vinq) - g1 * (V(line, vss) - vlineq), 0.0) * saturation;
        I(x, line) <+ i1;

        // X NODE
        I(vss, x) <+ i1q;
        I(x, vss) <+ gx * (V(x, vss) - vxq) + cx * ddt(V(x, vss));
        I(x, line) <+ cxl * ddt(V(x, line));
        I(x, z) <+ V(x, z) / rz;
        I(z, vss) <+ cc * ddt(V(z, vss));

        // FEEDBACK DEVICE AND LINE BIAS
        i2 = max(i2q + gm2 * (V(x, vss) - vxq), 0.0);
        I(line, vss) <+ i2 - (i2q - i1q) + gl * (V(line, vss) - vlineq) + cl * ddt(V(line, vss));
    end
endmodule
