// rebcon behavioural model: the trimmed macro from the photodiode node to the output
//
// The parameters are those of one die at one corner, fitted from block simulations
// (python3 -m rebcon.model). The trim pins are ports only, because the parameters are
// already those of the code that the tester chose.

`include "disciplines.vams"
`include "constants.vams"

module rebcon(in, out, trim0, trim1, trim2, trim3, vdd, vss);
    inout in, out, trim0, trim1, trim2, trim3, vdd, vss;
    electrical in, out, trim0, trim1, trim2, trim3, vdd, vss;
    electrical ix, u1, u2, iz, iz1, iz2, vt, vt1, vt2;

    // input impedance: (v(in) - vx)*(1 + d1*s + d2*s^2) = (rin + rn*s)*ix
    parameter real vx = 0.24 from [0:inf);
    parameter real rin = 25 from (0:inf);
    parameter real rn = 0;
    parameter real d1 = 0;
    parameter real d2 = 0;

    // current gain into the TIA: iz*(1 + a1*s + a2*s^2 + a3*s^3) = ai*ix
    parameter real ai = -2;
    parameter real a1 = 0;
    parameter real a2 = 0;
    parameter real a3 = 0;

    // TIA and driver, open circuit: vt*(1 + b1*s + b2*s^2 + b3*s^3) = zt*(1 + c1*s + c2*s^2)*iz
    parameter real zt = 1500;
    parameter real c1 = 0;
    parameter real c2 = 0;
    parameter real b1 = 0;
    parameter real b2 = 0;
    parameter real b3 = 0;

    // output: dark level, clip levels with their knees, output resistance
    parameter real vdark = 0.5;
    parameter real vlo = 0.0;
    parameter real vhi = 1.2;
    parameter real klo = 0.02 from (0:inf);
    parameter real khi = 0.02 from (0:inf);
    parameter real rout = 50 from (0:inf);

    // Internal nodes carry currents as volts across 1 kOhm and each derivative times
    // 1 ns, so every unknown is of the order of a volt. Each node's contribution holds
    // one equation at zero.
    localparam real rs = 1e3;
    localparam real tn = 1e-9;
    localparam real gn = 1e-3;

    real vlin, vclip;

    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 0)
                softplus = u + ln(1 + exp(-u));
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    analog begin
        // input impedance
        I(in, vss) <+ V(ix) / rs;
        I(u1) <+ gn * (V(u1) - tn * ddt(V(in, vss)));
        I(u2) <+ gn * (V(u2) - tn * ddt(V(u1)));
        I(ix) <+ gn * (V(in, vss) - vx + d1 / tn * V(u1) + d2 / (tn * tn) * V(u2)
                       - rin * V(ix) / rs - rn * ddt(V(ix)) / rs);

        // current gain
        I(iz1) <+ gn * (V(iz1) - tn * ddt(V(iz)));
        I(iz2) <+ gn * (V(iz2) - tn * ddt(V(iz1)));
        I(iz) <+ gn * (V(iz) + a1 / tn * V(iz1) + a2 / (tn * tn) * V(iz2)
                       + a3 / (tn * tn) * ddt(V(iz2)) - ai * V(ix));

        // transimpedance
        I(vt1) <+ gn * (V(vt1) - tn * ddt(V(vt)));
        I(vt2) <+ gn * (V(vt2) - tn * ddt(V(vt1)));
        I(vt) <+ gn * (V(vt) + b1 / tn * V(vt1) + b2 / (tn * tn) * V(vt2)
                       + b3 / (tn * tn) * ddt(V(vt2))
                       - zt * (V(iz) + c1 / tn * V(iz1) + c2 / (tn * tn) * V(iz2)) / rs);

        // clip and output
        vlin = vdark + V(vt);
        vclip = vlin - khi * softplus((vlin - vhi) / khi) + klo * softplus((vlo - vlin) / klo);
        I(out, vss) <+ (V(out, vss) - vclip) / rout;
    end
endmodule
