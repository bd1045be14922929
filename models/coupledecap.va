// CoupleDecap behavioural model: supply port, enable state, supply current.
`include "constants.vams"
`include "disciplines.vams"

module coupledecap_va(vdd, vss, en);
    inout vdd, vss;
    input en;
    electrical vdd, vss, en;
    electrical out, plate;                       // load's bottom plate and its series node
    electrical sensed, lagged, state, clamp;     // internal states

    // GAIN AND POLES
    parameter real amp_gain = 3.0 from (0:inf);              // supply difference to drive, pair and tail terms
    parameter real drive_pole = 400e6 from (0:inf);          // pole at drive, the designed lag
    parameter real input_corner = 1e6 from (0:inf);          // high-pass of the coupling network
    parameter real follow_gain = 0.92 from (0:inf);          // driver gain A_f
    parameter real out_conductance = 0.1 from (0:inf);       // driver output conductance g_o
    parameter real feed_gain = 0;                               // driver's own feed from the supply, drive held
    parameter real feed_time = 0;                               // and its part in quadrature, as a time
    parameter real out_bias = 0.25;                          // out when enabled

    // LOAD AND GATING SWITCHES
    parameter real c_load = 20e-12 from (0:inf);
    parameter real r_series = 1.0 from (0:inf);              // load's series resistance
    parameter real r_switch = 0.6 from (0:inf);              // gating switches, clamp high

    // SUPPLY CURRENT AND ENABLE
    parameter real idd_on = 2.4e-3 from [0:inf);
    parameter real idd_off = 1e-9 from [0:inf);
    parameter real g_supply = 0 from [0:inf);                  // supply current's own response, above input_corner
    parameter real c_supply = 0;
    parameter real tau_on = 4e-9 from (0:inf);               // amplifier and driver wake
    parameter real tau_clamp_fall = 0.5e-9 from (0:inf);
    parameter real tau_clamp_rise = 40e-9 from (0:inf);
    parameter real en_swing = 0.02 from (0:inf);             // width of EN's threshold

    real supply, target, enabled, off, tau_clamp, thevenin;

    analog begin
        supply = V(vdd, vss);
        target = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / en_swing));

        // ENABLE STATE
        // first order in both directions; the clamp opens fast on enable and closes slowly on disable
        I(state) <+ V(state) - target + tau_on * ddt(V(state));
        enabled = V(state);
        tau_clamp = (1 - target > V(clamp)) ? tau_clamp_rise : tau_clamp_fall;
        I(clamp) <+ V(clamp) - (1 - target) + tau_clamp * ddt(V(clamp));
        off = V(clamp);

        // INPUT HIGH-PASS
        // sensed is the supply difference below input_corner, so supply - V(sensed) is what the pair sees
        I(sensed) <+ V(sensed) - supply + ddt(V(sensed)) / (`M_TWO_PI * input_corner);

        // AMPLIFIER
        // V(lagged) = a H_d (supply - sensed), the drive node's fall below VDD
        I(lagged) <+ V(lagged) - enabled * amp_gain * (supply - V(sensed)) + ddt(V(lagged)) / (`M_TWO_PI * drive_pole);

        // DRIVER AND GATING SWITCHES
        // drive = VDD - lagged in AC; a follower of gain A_f and output conductance g_o, referred to VSS
        thevenin = enabled * (out_bias + feed_gain * (supply - V(sensed)) + feed_time * ddt(supply))
                   + follow_gain * (enabled * (supply - V(sensed)) - V(lagged));
        // every branch takes one contribution, since OpenVAF stamped separate ones on one branch wrongly in AC
        I(out, vss) <+ enabled * out_conductance * (V(out, vss) - thevenin) + (off / r_switch + 1e-12) * V(out, vss);

        // LOAD
        I(vdd, plate) <+ c_load * ddt(V(vdd, plate));
        I(plate, out) <+ V(plate, out) / r_series;

        // SUPPLY CURRENT
        // the bias, the amplifier and the driver's own currents follow the supply too
        I(vdd, vss) <+ idd_off + enabled * (idd_on + g_supply * (supply - V(sensed)) + c_supply * ddt(supply));
    end
endmodule
