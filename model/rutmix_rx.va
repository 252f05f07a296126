// Rutmix receive chain, 50 ohm RF and LO ports to the 100 ohm IF output
`include "disciplines.vams"
`include "constants.vams"

module rutmix_rx(rf_in, lo_in, if_p, if_n);
    inout rf_in, lo_in, if_p, if_n;
    electrical rf_in, lo_in, if_p, if_n;
    electrical tank_p, tank_n;

    // Range, 1 selects the high gain range
    parameter integer gain_hi = 1 from [0:1];

    // Input match, pad included
    parameter real r_in_high = 50 from (0:inf);
    parameter real r_in_low = 50 from (0:inf);

    // LNA and RF balun, pad to the RF-pair bases: small-signal gain and output limit (V peak)
    parameter real lna_gain_high = 10 from (0:inf);
    parameter real lna_gain_low = 2 from (0:inf);
    parameter real lna_limit_high = 0.3 from (0:inf);
    parameter real lna_limit_low = 0.3 from (0:inf);

    // LO port and LO buffer, lo_in to the quad bases
    parameter real r_lo = 50 from (0:inf);
    parameter real lo_gain = 1 from (0:inf);

    // RF pair: differential transconductance and current limit (A peak)
    parameter real mixer_gm = 10m from (0:inf);
    parameter real mixer_limit = 4m from (0:inf);

    // IF tank, differential
    parameter real tank_r = 200 from (0:inf);
    parameter real tank_l = 2.9n from (0:inf);
    parameter real tank_c = 0.35p from (0:inf);

    // IF buffer: open-circuit gain and differential output resistance
    parameter real buffer_gain = 1 from (0:inf);
    parameter real buffer_r_out = 20 from (0:inf);

    // Each tank half goes to ground, which gives the tank a DC level
    branch (tank_p) res_p, ind_p, cap_p;
    branch (tank_n) res_n, ind_n, cap_n;

    real r_in, lna_gain, lna_limit;
    real v_rf, switching, i_if, v_tank;

    analog begin
        if (gain_hi) begin
            r_in = r_in_high;
            lna_gain = lna_gain_high;
            lna_limit = lna_limit_high;
        end else begin
            r_in = r_in_low;
            lna_gain = lna_gain_low;
            lna_limit = lna_limit_low;
        end

        // Input match and LNA
        I(rf_in) <+ V(rf_in) / r_in;
        v_rf = lna_limit * tanh(lna_gain * V(rf_in) / lna_limit);

        // LO port and the quad's switching function
        I(lo_in) <+ V(lo_in) / r_lo;
        switching = tanh(lo_gain * V(lo_in) / (2 * $vt));

        // RF pair current, commutated into the tank
        i_if = mixer_limit * tanh(mixer_gm * v_rf / mixer_limit) * switching;
        I(tank_n, tank_p) <+ i_if;

        // IF tank halves
        I(res_p) <+ V(res_p) / (tank_r / 2);
        I(res_n) <+ V(res_n) / (tank_r / 2);
        V(ind_p) <+ (tank_l / 2) * ddt(I(ind_p));
        V(ind_n) <+ (tank_l / 2) * ddt(I(ind_n));
        I(cap_p) <+ 2 * tank_c * ddt(V(cap_p));
        I(cap_n) <+ 2 * tank_c * ddt(V(cap_n));

        // IF buffer, half of its gain and output resistance on each side
        v_tank = V(tank_p, tank_n);
        I(if_p) <+ (V(if_p) - buffer_gain * v_tank / 2) / (buffer_r_out / 2);
        I(if_n) <+ (V(if_n) + buffer_gain * v_tank / 2) / (buffer_r_out / 2);
    end
endmodule
