`include "constants.vams"
`include "disciplines.vams"

module aaf_integrator(inp1, inn1, inp2, inn2, out);
    inout inp1, inn1, inp2, inn2, out;
    electrical inp1, inn1, inp2, inn2, out;

    // The node lag carries the pairs' current as a voltage, 1 V for 1 A.
    electrical lag;

    parameter real n = 1 from (0:inf);
    parameter real second = 1 from [0:inf);
    parameter real gm = 15u from (0:inf);
    parameter real itail = 3u from (0:inf);
    parameter real kcm = 0;
    parameter real vcm_low = 0.5;
    parameter real edge_cm = 50m from (0:inf);
    parameter real c = 15p from (0:inf);
    parameter real kc = 0;
    parameter real kc2 = 0;
    parameter real pole = 10M from (0:inf);
    parameter real level = 1;
    parameter real i0 = 0;
    parameter real gout = 400n;
    parameter real gcurve = 0;
    parameter real vlow = 0.5;
    parameter real edge_low = 50m from (0:inf);
    parameter real vhigh = 1.6;
    parameter real edge_high = 50m from (0:inf);
    parameter real rdiode = 0 from [0:inf);
    parameter real cdiode = 0 from [0:inf);
    parameter real kdiode = 0;

    real common1, common2, tail1, tail2, drive, swing;

    analog function real saturated;
        input common, vcm_low, edge_cm;
        real common, vcm_low, edge_cm;
        saturated = (1 + tanh((common - vcm_low) / (2 * edge_cm))) / 2;
    endfunction

    analog begin
        // Tails follow their pair's common mode, and leave saturation as it falls toward vcm_low.
        common1 = (V(inp1) + V(inn1)) / 2;
        common2 = (V(inp2) + V(inn2)) / 2;
        tail1 = itail * (1 + kcm * (common1 - level))
              * saturated(common1, vcm_low, edge_cm) / saturated(level, vcm_low, edge_cm);
        tail2 = itail * (1 + kcm * (common2 - level))
              * saturated(common2, vcm_low, edge_cm) / saturated(level, vcm_low, edge_cm);

        // pairs of weight n and second
        drive = n * tail1 * tanh(gm * V(inp1, inn1) / itail)
              + second * tail2 * tanh(gm * V(inp2, inn2) / itail);

        // parasitic pole
        I(lag) <+ V(lag) - drive;
        I(lag) <+ ddt(V(lag)) / (2 * `M_PI * pole);

        // output conductance about the operating level
        swing = V(out) - level;
        I(out) <+ -V(lag);
        I(out) <+ -(i0 - gout * swing - gcurve * swing * swing);

        // Past vlow or vhigh a device leaves saturation and the restoring current
        // grows past a tail current, so the output's range ends there.
        I(out) <+ itail * limexp((V(out) - vhigh) / edge_high);
        I(out) <+ -itail * limexp((vlow - V(out)) / edge_low);

        // integrating capacitance, which follows the output level
        I(out) <+ ddt(c * (swing + kc * pow(swing, 2) / 2 + kc2 * pow(swing, 3) / 3));

        // Half of each tail flows through the mirror's diode, so its node moves as the tails
        // fall, and the capacitor's bottom plate and the mirror's gates there pass that to the output.
        // Near the edge of saturation the tails' current moves with common mode faster than
        // their gm does, by kdiode.
        I(out) <+ ddt(cdiode * rdiode * (n * tail1 * (1 + kdiode * (common1 - level))
                                         + second * tail2 * (1 + kdiode * (common2 - level))) / 2);
    end
endmodule
