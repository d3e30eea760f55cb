`include "disciplines.vams"
`include "constants.vams"

module arbpulse_model(in, out, avdd, avss, enable, reset, mode, gain);
    inout in, out, avdd, avss;
    input enable, reset, mode, gain;
    electrical in, out, avdd, avss, enable, reset, mode, gain;
    electrical awake, charge, fc, drv, pz, shaped, sout, buffered;

    // logic and bias
    parameter real vlogic = 1.2 from (0:inf);
    parameter real tau_bias = 100e-9 from (0:inf);

    // input and preamplifier
    parameter real vin_drop = 0.7;
    parameter real rin = 20 from (0:inf);
    parameter real cf_physics = 10e-12 from (0:inf);
    parameter real rf_physics = 25e3 from (0:inf);
    parameter real cf_test = 0.5e-12 from (0:inf);
    parameter real rf_test = 500e3 from (0:inf);
    parameter real tau_core_physics = 1e-9 from (0:inf);
    parameter real tau_core_test = 3e-9 from (0:inf);
    parameter real r_reset_core = 10e3 from (0:inf);
    parameter real fc_drop = 0.7;
    parameter real fc_min = 0.5;
    parameter real fc_soft = 0.05 from (0:inf);

    // follower and pole-zero network
    parameter real follower_gain = 0.85 from (0:inf);
    parameter real drv_drop = 1.8;
    parameter real drv_min = 0.2;
    parameter real drv_soft = 0.05 from (0:inf);
    parameter real ro = 100 from (0:inf);
    parameter real rpz = 25e3 from (0:inf);
    parameter real cpz = 10e-12 from (0:inf);

    // shaper
    parameter real ri = 5.4e3 from (0:inf);
    parameter real rs_low = 23e3 from (0:inf);
    parameter real rs_high = 46e3 from (0:inf);
    parameter real r_reset_shaper = 1e3 from (0:inf);
    parameter real tau_shaper = 2e-9 from (0:inf);
    parameter real tau_rc = 27e-9 from (0:inf);

    // buffer
    parameter real buffer_gain = 1 from (0:inf);
    parameter real tau_buffer = 1e-9 from (0:inf);
    parameter real out_drop = 1.8;
    parameter real out_headroom = 0.5;
    parameter real out_soft = 0.05 from (0:inf);
    parameter real rout = 10 from (0:inf);

    // internal equations are scaled by this conductance
    localparam real gs = 1e-3;

    real supply, enabled, physics, high, clear, cleared, bias;
    real iin, cf, rf, tau_core, rs;
    real fc_level, fc_signal, drv_level, drv_signal, out_level, out_top;

    analog function real logic_level;
        input v, vlogic;
        real v, vlogic;
        logic_level = 0.5*(1 + tanh((v - 0.5*vlogic)/(0.05*vlogic)));
    endfunction

    // smooth max(x, 0) of width w
    analog function real soft_positive;
        input x, w;
        real x, w;
        soft_positive = max(x, 0) + w*ln(1 + exp(-abs(x)/w));
    endfunction

    analog begin
        supply = V(avdd, avss);
        enabled = logic_level(V(enable, avss), vlogic);
        physics = logic_level(V(mode, avss), vlogic);
        high = logic_level(V(gain, avss), vlogic);
        clear = logic_level(V(reset, avss), vlogic);

        // bias
        I(awake) <+ gs*(V(awake) - enabled) + ddt(gs*tau_bias*V(awake));
        bias = V(awake);
        cleared = clear + 1 - enabled;

        // input held below AVDD
        iin = (V(in, avdd) + bias*vin_drop)/rin;
        I(in, avdd) <+ iin;

        // preamplifier, FC falls for positive charge
        cf = physics*cf_physics + (1 - physics)*cf_test;
        rf = physics*rf_physics + (1 - physics)*rf_test;
        tau_core = physics*tau_core_physics + (1 - physics)*tau_core_test;
        // while RESET is high or the channel sleeps, the switches around Cf take the pad's charge
        I(charge) <+ ddt(cf*V(charge)) + V(charge)*(1/rf + cleared/r_reset_core) + iin*max(1 - cleared, 0);
        I(fc) <+ gs*(V(fc) - V(charge)) + ddt(gs*tau_core*V(fc));

        // swing of FC and DRV
        fc_level = fc_min + soft_positive(supply - fc_drop + V(fc) - fc_min, fc_soft);
        fc_signal = fc_level - (supply - fc_drop);
        drv_level = drv_min + soft_positive(supply - drv_drop + follower_gain*fc_signal - drv_min, drv_soft);
        drv_signal = drv_level - (supply - drv_drop);

        // follower output and pole-zero network into the virtual ground
        I(drv) <+ (V(drv) - drv_signal)/ro;
        I(drv, pz) <+ V(drv, pz)/rpz + ddt(cpz*V(drv, pz));
        I(pz) <+ V(pz)/ri;

        // shaper amplifier with Rs, cleared by the reset switch
        rs = high*rs_high + (1 - high)*rs_low;
        I(shaped) <+ gs*(V(shaped)*(1 + cleared*rs/r_reset_shaper) + rs*V(pz)/ri) + ddt(gs*tau_shaper*V(shaped));
        I(sout) <+ gs*(V(sout) - V(shaped)) + ddt(gs*tau_rc*V(sout));

        // buffer and the swing of OUT
        I(buffered) <+ gs*(V(buffered) - buffer_gain*V(sout)) + ddt(gs*tau_buffer*V(buffered));
        out_top = supply - out_headroom;
        out_level = out_top - soft_positive(out_top - (supply - out_drop + V(buffered)), out_soft);
        I(out, avss) <+ (V(out, avss) - bias*out_level)/rout;
    end
endmodule
