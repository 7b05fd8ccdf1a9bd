// Davrin transimpedance amplifier: behavioural model of the transistor circuit

`include "constants.vams"
`include "disciplines.vams"

module davrin_tia_model(iin, vout, series_on, shunt_on, vdd, vss);
    inout iin, vout, series_on, shunt_on, vdd, vss;
    electrical iin, vout, series_on, shunt_on, vdd, vss;
    electrical fb, nz, far, mid, pole1, pair_x, pair_v, en, envref;
    electrical [1:15] line;

    // forward amplifier: dominant pole f1, a complex pair at f0 with quality
    // q, and a right-half-plane zero fz, as nested Miller compensation gives
    parameter real vref = 0.3;
    parameter real a0 = 2e8 from (1:inf);
    parameter real f1 = 0.07 from (0:inf);
    parameter real f0 = 25e6 from (0:inf);
    parameter real q = 0.8 from (0:inf);
    parameter real fz = 14e6 from (0:inf);
    parameter real cin = 1.6e-12 from [0:inf);

    // feedback network: Rf in 16 sections whose inner nodes carry cw to its
    // well on fb, and cx lumped across it
    parameter real rf = 10e6 from (0:inf);
    parameter real cw = 0.3e-12 from [0:inf);
    parameter real cx = 0.3e-12 from [0:inf);
    parameter real rc = 48e3 from (0:inf);
    parameter real rz = 97e3 from (0:inf);
    parameter real cc = 22.5e-12 from (0:inf);
    parameter real cfb = 0.6e-12 from [0:inf);

    // 1 MOhm range: R2 with C2 across it, a T-switch of two series devices
    // (ron in all) with a shunt to vref between them, and the Miller factor
    // by which the switched capacitance lowers the amplifier's ft.
    // A negative c2 means rf cf / r2, the match of the network, where cf is cx
    // and the line's first-order share of cw (1240/4096 for 16 sections).
    parameter real r2 = 1.061e6 from (0:inf);
    parameter real c2 = -1;
    parameter real ron = 3e3 from (0:inf);
    parameter real rshunt = 3e3 from (0:inf);
    parameter real goff = 1e-12 from [0:inf);
    parameter real miller = 5 from [1:inf);
    parameter real vswing = 0.03 from (0:inf);

    // input-referred noise: OTA white (V/rtHz) and 1/f (V/rtHz at 1 Hz), the
    // current of what hangs on iin (A/rtHz), and vref's white and 1/f behind
    // its filter pole
    parameter real en_white = 30e-9 from [0:inf);
    parameter real en_flicker = 1e-6 from [0:inf);
    parameter real in_white = 0 from [0:inf);
    parameter real in_flicker = 0 from [0:inf);
    parameter real vref_white = 0 from [0:inf);
    parameter real vref_flicker = 0 from [0:inf);
    parameter real vref_pole = 100 from (0:inf);

    genvar k;
    real c2_used, series, shunt, gseries, gshunt, tau1, w0, vin, kt4;

    analog begin
        c2_used = (c2 < 0) ? rf * (cx + cw * 1240 / 4096) / r2 : c2;
        kt4 = 4 * `P_K * $temperature;

        // Range controls against vdd/2, smooth so that no event is needed
        series = 0.5 * (1 + tanh((V(series_on, vss) - 0.5 * V(vdd, vss)) / vswing));
        shunt = 0.5 * (1 + tanh((V(shunt_on, vss) - 0.5 * V(vdd, vss)) / vswing));
        gseries = goff + 2 * series / ron;
        gshunt = goff + shunt / rshunt;

        // Every inner node is referred to vss by name. Noise into a branch to
        // the implicit ground reaches the output unshaped by the circuit.

        // input-referred noise voltages, silent in transient
        I(en, vss) <+ V(en, vss);
        I(en, vss) <+ white_noise(en_white * en_white, "ota_white");
        I(en, vss) <+ flicker_noise(en_flicker * en_flicker, 1, "ota_flicker");
        I(envref, vss) <+ V(envref, vss) + ddt(V(envref, vss)) / (`M_TWO_PI * vref_pole);
        I(envref, vss) <+ white_noise(vref_white * vref_white, "vref_white");
        I(envref, vss) <+ flicker_noise(vref_flicker * vref_flicker, 1, "vref_flicker");

        // forward amplifier, inverting from iin; the switched Miller
        // capacitance slows the dominant pole
        vin = vref + V(envref, vss) + V(en, vss) - V(iin, vss);
        tau1 = (1 + (miller - 1) * series) / (`M_TWO_PI * f1);
        w0 = `M_TWO_PI * f0;
        I(pole1, vss) <+ V(pole1, vss) - a0 * vin;
        I(pole1, vss) <+ tau1 * ddt(V(pole1, vss));
        I(pair_x, vss) <+ ddt(V(pair_x, vss)) / w0 - V(pair_v, vss);
        I(pair_v, vss) <+ ddt(V(pair_v, vss)) / w0 + V(pair_x, vss) + V(pair_v, vss) / q - V(pole1, vss);
        V(vout, vss) <+ vref + V(pair_x, vss) - V(pair_v, vss) * f0 / fz;
        I(iin, vss) <+ ddt(cin * V(iin, vss));
        I(iin, vss) <+ white_noise(in_white * in_white, "input_white");
        I(iin, vss) <+ flicker_noise(in_flicker * in_flicker, 1, "input_flicker");

        // feedback network
        // Rf's Johnson current is one source across the whole line: OpenVAF
        // changes the line's ac response when a noise source sits inside a
        // genvar loop. Below 50 kHz the line's real part is within 1 % of 1/rf.
        I(iin, line[1]) <+ V(iin, line[1]) * 16 / rf;
        for (k = 1; k < 15; k = k + 1) begin
            I(line[k], line[k + 1]) <+ V(line[k], line[k + 1]) * 16 / rf;
        end
        I(line[15], fb) <+ V(line[15], fb) * 16 / rf;
        for (k = 1; k < 16; k = k + 1) begin
            I(line[k], fb) <+ ddt(cw / 16 * V(line[k], fb));
        end
        I(iin, fb) <+ white_noise(kt4 / rf, "rf");
        I(iin, fb) <+ ddt(cx * V(iin, fb));
        I(vout, fb) <+ V(vout, fb) / rc;
        I(vout, fb) <+ white_noise(kt4 / rc, "rc");
        I(fb, nz) <+ V(fb, nz) / rz;
        I(fb, nz) <+ white_noise(kt4 / rz, "rz");
        I(nz, vss) <+ ddt(cc * V(nz, vss));
        I(fb, vss) <+ ddt(cfb * V(fb, vss));

        // 1 MOhm range
        I(iin, far) <+ V(iin, far) / r2 + ddt(c2_used * V(iin, far));
        I(iin, far) <+ white_noise(kt4 / r2, "r2");
        I(far, mid) <+ V(far, mid) * gseries;
        I(far, mid) <+ white_noise(kt4 * gseries, "series_far");
        I(mid, fb) <+ V(mid, fb) * gseries;
        I(mid, fb) <+ white_noise(kt4 * gseries, "series_fb");
        I(mid, vss) <+ (V(mid, vss) - vref) * gshunt;
        I(mid, vss) <+ white_noise(kt4 * gshunt, "shunt");
    end
endmodule
