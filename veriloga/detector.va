// Rickl detector, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module detector(vdd, valid, vss);
    inout vdd, valid, vss;
    electrical vdd, valid, vss;
    electrical state;

    // Thresholds, currents and delays at -40 and 125 C; linear in temperature, currents and delays log-linear
    parameter real vrel_cold = 0.93 from (0:inf);
    parameter real vrel_hot = 0.86 from (0:inf);
    parameter real hyst_cold = 0.06 from [0:inf);
    parameter real hyst_hot = 0.2 from [0:inf);
    parameter real iq_cold = 200e-9 from (0:inf);
    parameter real iq_hot = 300e-9 from (0:inf);
    parameter real nq_cold = 1.0;
    parameter real nq_hot = 1.0;
    parameter real gpre_cold = 300e-9 from (0:inf);
    parameter real gpre_hot = 900e-9 from (0:inf);
    parameter real vpre_cold = 0.45;
    parameter real vpre_hot = 0.35;
    parameter real tau_cold = 1e-6 from (0:inf);
    parameter real tau_hot = 1e-6 from (0:inf);
    parameter real tau_fall_cold = tau_cold from (0:inf);
    parameter real tau_fall_hot = tau_hot from (0:inf);

    // Rail at which iq is given, knee of the current before release, width of the thresholds, floor of the rising threshold
    parameter real vq = 1.2 from (0:inf);
    parameter real vknee = 0.05 from (0:inf);
    parameter real vwidth = 1e-3 from (0:inf);
    parameter real vfloor = 0.8 from (0:inf);

    // Width, in state, of the blend from the falling delay to the rising one, and of valid's edge
    parameter real swidth = 0.01 from (0:inf);
    parameter real owidth = 0.05 from (0:inf);

    real celsius, weight, vrel, hyst, iq, nq, gpre, vpre, tau, tau_fall, delay, rail, on, rising, threshold, drive,
        before;

    analog begin
        celsius = $temperature - `P_CELSIUS0;
        weight = (celsius + 40) / 165;
        vrel = vrel_cold + weight * (vrel_hot - vrel_cold);
        hyst = hyst_cold + weight * (hyst_hot - hyst_cold);
        iq = exp(ln(iq_cold) + weight * (ln(iq_hot) - ln(iq_cold)));
        nq = nq_cold + weight * (nq_hot - nq_cold);
        gpre = exp(ln(gpre_cold) + weight * (ln(gpre_hot) - ln(gpre_cold)));
        vpre = vpre_cold + weight * (vpre_hot - vpre_cold);
        tau = exp(ln(tau_cold) + weight * (ln(tau_hot) - ln(tau_cold)));
        tau_fall = exp(ln(tau_fall_cold) + weight * (ln(tau_fall_hot) - ln(tau_fall_cold)));

        rail = max(V(vdd, vss), 0);
        // valid takes its edge where the state crosses one half, as the circuit's output stage switches sharply
        on = 0.5 * (1 + tanh((min(max(V(state, vss), 0), 1) - 0.5) / owidth));

        // Hysteresis: the threshold drops by hyst as the state turns on; the rising one stays above vfloor
        rising = max(vrel, vfloor);
        threshold = rising - hyst * on;
        drive = 0.5 * (1 + tanh((rail - threshold) / vwidth));

        // Delay by tau while the state rises and by tau_fall while it falls. Blend the conductance, not the
        // capacitance, so that the charge stays linear in the state.
        delay = tau_fall + (tau - tau_fall) * 0.5 * (1 + tanh((drive - V(state, vss)) / swidth));
        I(state, vss) <+ (V(state, vss) - drive) * tau / delay;
        I(state, vss) <+ tau * ddt(V(state, vss));

        V(valid, vss) <+ on * rail;
        // Before release the current rises about linearly from a soft knee at vpre
        if ((rail - vpre) / vknee > 30)
            before = gpre * (rail - vpre);
        else
            before = gpre * vknee * ln(1 + exp((rail - vpre) / vknee));
        I(vdd, vss) <+ (1 - on) * before + on * iq * pow(rail / vq, nq);
    end
endmodule
