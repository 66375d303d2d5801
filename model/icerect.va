`include "constants.vams"
`include "disciplines.vams"

// pump diode from anode a to cathode c
`define pump_diode(a, c) I(a, c) <+ isat * (limexp(V(a, c) / vpump) - 1) + ir_pump * V(a, c)

module icerect_model(vin, vout, vss, pgnd, vaux, vctl, p1, p2, p3);
    inout vin, vout, vss, pgnd, vaux, vctl, p1, p2, p3;
    electrical vin, vout, vss, pgnd, vaux, vctl, p1, p2, p3;

    // lagged comparator inputs and held decisions
    electrical sensed_hs, sensed_ls, held_hs, held_ls;

    // active diodes
    parameter real ron_hs = 66 from (0:inf);
    parameter real ron_ls = 56 from (0:inf);
    parameter real vth_hs = 8.7e-3;
    parameter real vth_ls = 8.7e-3;
    parameter real von_hs = 28.7e-3;
    parameter real von_ls = 28.7e-3;
    parameter real lag_hs = 80e-6 from (0:inf);
    parameter real lag_ls = 80e-6 from (0:inf);
    parameter real width = 0.5e-3 from (0:inf);
    parameter real lag_hold = 1e-6 from (0:inf);
    parameter real g_off = 1e-12 from [0:inf);
    parameter real c_vin = 10e-12 from [0:inf);

    // control and rail loads
    parameter real v_ready = 1.0;
    parameter real iq = 108e-9 from [0:inf);
    parameter real iaux = 30e-9;

    // pump diodes
    parameter real vd_pump = 0.22 from (0:inf);
    parameter real n_pump = 1.05 from (0:inf);
    parameter real ir_pump = 1e-9 from [0:inf);

    // rail clamp
    parameter real iq_clamp = 21e-9 from [0:inf);
    parameter real vtrip_clamp = 3.18 from (0:inf);
    parameter real vs_clamp = 10e-3 from (0:inf);

    // smoothing widths of the enables and load onsets
    localparam real v_edge = 20e-3;
    localparam real v_onset = 0.1;

    // The hysteresis steps once the held decision falls to a quarter, well past the half-conductance point, so
    // its feedback never moves the turn-off threshold.
    localparam real h_knee = 0.25;
    localparam real h_width = 0.05;

    real vak_hs, vak_ls, open_hs, open_ls, threshold_hs, threshold_ls, decision_hs, decision_ls;
    real ready, input_range, rail_onset, control_onset, vpump, isat;

    analog begin
        // anode minus cathode
        vak_hs = V(vin, vout);
        vak_ls = V(pgnd, vin);

        // comparator lag: lag * dv/dt + v = vak
        I(sensed_hs) <+ V(sensed_hs) - vak_hs;
        I(sensed_hs) <+ ddt(lag_hs * V(sensed_hs));
        I(sensed_ls) <+ V(sensed_ls) - vak_ls;
        I(sensed_ls) <+ ddt(lag_ls * V(sensed_ls));

        // hysteresis share, 1 open and 0 closed
        open_hs = 0.5 * (1 - tanh((V(held_hs) - h_knee) / h_width));
        open_ls = 0.5 * (1 - tanh((V(held_ls) - h_knee) / h_width));

        // threshold: von while open, vth while closed
        threshold_hs = vth_hs + (von_hs - vth_hs) * open_hs;
        threshold_ls = vth_ls + (von_ls - vth_ls) * open_ls;

        // decision, 0 open to 1 closed
        decision_hs = 0.5 * (1 + tanh((V(sensed_hs) - threshold_hs) / width));
        decision_ls = 0.5 * (1 + tanh((V(sensed_ls) - threshold_ls) / width));

        // held decision: lag_hold * dh/dt + h = decision
        I(held_hs) <+ V(held_hs) - decision_hs;
        I(held_hs) <+ ddt(lag_hold * V(held_hs));
        I(held_ls) <+ V(held_ls) - decision_ls;
        I(held_ls) <+ ddt(lag_hold * V(held_ls));

        // ready: control rail above v_ready
        ready = 0.5 * (1 + tanh((V(vctl, vss) - v_ready) / v_edge));

        // input range: high side pauses while vout is above vctl
        input_range = 0.5 * (1 + tanh(V(vctl, vout) / v_edge));

        // pin capacitance of vin
        I(vin, vss) <+ ddt(c_vin * V(vin, vss));

        // switches
        I(vin, vout) <+ (decision_hs * ready * input_range / ron_hs + g_off) * vak_hs;
        I(pgnd, vin) <+ (decision_ls * ready / ron_ls + g_off) * vak_ls;

        // load onsets with the rails
        control_onset = tanh(V(vctl, vss) / v_onset);
        rail_onset = tanh(V(vaux, vss) / v_onset);

        // control current
        I(vctl, vss) <+ iq * control_onset;

        // idle load of the rail
        I(vaux, vss) <+ iaux * rail_onset;

        // clamp
        I(vaux, vss) <+ iq_clamp * rail_onset + 1e-6 * limexp((V(vaux, vss) - vtrip_clamp) / vs_clamp);

        // pump diodes: vd_pump at 1 uA, ir_pump at 1 V reverse
        vpump = n_pump * $vt;
        isat = 1e-6 / (exp(vd_pump / vpump) - 1);
        `pump_diode(vss, p1);
        `pump_diode(p1, p2);
        `pump_diode(p2, p3);
        `pump_diode(p3, vaux);
    end
endmodule
