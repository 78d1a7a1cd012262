// Rickl rectifier, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module rectifier(rf, out, vss);
    inout rf, out, vss;
    electrical rf, out, vss;
    electrical env, mid;

    // Input: the carrier, or its amplitude when envelope = 1
    (* type="instance" *) parameter integer envelope = 0 from [0:1];
    parameter real tenv = 20e-9 from (0:inf);
    parameter real amin = 0.02 from (0:inf);

    // Open-circuit voltage and log output resistance, quadratic in amplitude about aref
    parameter real aref = 0.35 from (0:inf);
    parameter real voc0 = 2.0;
    parameter real voc1 = 6.0;
    parameter real voc2 = 0.0;
    parameter real lrout0 = 12.9;
    parameter real lrout1 = 0.0;
    parameter real lrout2 = 0.0;
    parameter real vd0 = 0.34;
    parameter real vd1 = 0.0;
    parameter real isat = 1e-7 from (0:inf);
    parameter real cout = 21e-12 from (0:inf);

    // Input power: kin of the delivered charge at voc, plus a loss conductance
    parameter real kin = 1.0 from [0:inf);
    parameter real gloss0 = 0.0;
    parameter real gloss1 = 0.0;
    parameter real cin0 = 0.0 from [0:inf);
    parameter real cin1 = 0.0;

    real vrf, target, amp, x, voc, rout, vd, iout, pin, gin, cin;

    analog begin
        vrf = V(rf, vss);

        // Follow the amplitude; the mean of a rectified sine is 2/pi of its peak
        if (envelope == 1)
            target = vrf;
        else
            target = `M_PI / 2 * sqrt(vrf * vrf + 1e-12);
        I(env, vss) <+ V(env, vss) - target;
        I(env, vss) <+ tenv * ddt(V(env, vss));

        amp = 0.5 * (V(env, vss) + amin + sqrt((V(env, vss) - amin) * (V(env, vss) - amin) + 1e-8));
        x = amp - aref;
        voc = voc0 + voc1 * x + voc2 * x * x;
        rout = exp(lrout0 + lrout1 * x + lrout2 * x * x);

        // Diode law into mid, then the output resistance to out
        vd = max(vd0 + vd1 * x, 0.01);
        I(mid, vss) <+ -isat * (limexp((voc - V(mid, vss)) / vd) - 1);
        iout = V(mid, out) / rout;
        I(mid, out) <+ iout;
        I(out, vss) <+ cout * ddt(V(out, vss));

        // Input conductance for the carrier's mean power, G A^2 / 2, in either mode
        pin = kin * iout * voc + 0.5 * amp * amp * (gloss0 + gloss1 * x);
        gin = 2 * pin / (amp * amp);
        cin = cin0 + cin1 * x;
        if (envelope == 1)
            I(rf, vss) <+ 0.5 * gin * vrf;
        else
            I(rf, vss) <+ gin * vrf + cin * ddt(vrf);
    end
endmodule
