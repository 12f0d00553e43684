// Phase-domain ring oscillator with its divide-by-4 and divide-by-16 outputs

`include "constants.vams"
`include "disciplines.vams"

module pll_oscillator(vctrl, b0, b1, b2, b3, b4, div4, div16, phase);
    input vctrl, b0, b1, b2, b3, b4;
    output div4, div16, phase;
    electrical vctrl, b0, b1, b2, b3, b4, div4, div16, phase;

    // supply, control points and the fitted frequency of each band at them
    parameter real vdd = 0.7 from (0:inf);
    parameter real v_low = 0.2;
    parameter real v_mid = 0.35;
    parameter real v_high = 0.5;
    parameter real f_low_0 = 4e9 from (0:inf), f_mid_0 = 4e9 from (0:inf), f_high_0 = 4e9 from (0:inf);
    parameter real f_low_1 = 4e9 from (0:inf), f_mid_1 = 4e9 from (0:inf), f_high_1 = 4e9 from (0:inf);
    parameter real f_low_2 = 4e9 from (0:inf), f_mid_2 = 4e9 from (0:inf), f_high_2 = 4e9 from (0:inf);
    parameter real f_low_3 = 4e9 from (0:inf), f_mid_3 = 4e9 from (0:inf), f_high_3 = 4e9 from (0:inf);
    parameter real f_low_4 = 4e9 from (0:inf), f_mid_4 = 4e9 from (0:inf), f_high_4 = 4e9 from (0:inf);
    parameter real f_low_5 = 4e9 from (0:inf), f_mid_5 = 4e9 from (0:inf), f_high_5 = 4e9 from (0:inf);
    parameter real f_low_6 = 4e9 from (0:inf), f_mid_6 = 4e9 from (0:inf), f_high_6 = 4e9 from (0:inf);
    parameter real f_low_7 = 4e9 from (0:inf), f_mid_7 = 4e9 from (0:inf), f_high_7 = 4e9 from (0:inf);
    parameter real f_low_8 = 4e9 from (0:inf), f_mid_8 = 4e9 from (0:inf), f_high_8 = 4e9 from (0:inf);
    parameter real f_low_9 = 4e9 from (0:inf), f_mid_9 = 4e9 from (0:inf), f_high_9 = 4e9 from (0:inf);
    parameter real f_low_10 = 4e9 from (0:inf), f_mid_10 = 4e9 from (0:inf), f_high_10 = 4e9 from (0:inf);
    parameter real f_low_11 = 4e9 from (0:inf), f_mid_11 = 4e9 from (0:inf), f_high_11 = 4e9 from (0:inf);
    parameter real f_low_12 = 4e9 from (0:inf), f_mid_12 = 4e9 from (0:inf), f_high_12 = 4e9 from (0:inf);
    parameter real f_low_13 = 4e9 from (0:inf), f_mid_13 = 4e9 from (0:inf), f_high_13 = 4e9 from (0:inf);
    parameter real f_low_14 = 4e9 from (0:inf), f_mid_14 = 4e9 from (0:inf), f_high_14 = 4e9 from (0:inf);
    parameter real f_low_15 = 4e9 from (0:inf), f_mid_15 = 4e9 from (0:inf), f_high_15 = 4e9 from (0:inf);
    parameter real f_low_16 = 4e9 from (0:inf), f_mid_16 = 4e9 from (0:inf), f_high_16 = 4e9 from (0:inf);
    parameter real f_low_17 = 4e9 from (0:inf), f_mid_17 = 4e9 from (0:inf), f_high_17 = 4e9 from (0:inf);
    parameter real f_low_18 = 4e9 from (0:inf), f_mid_18 = 4e9 from (0:inf), f_high_18 = 4e9 from (0:inf);
    parameter real f_low_19 = 4e9 from (0:inf), f_mid_19 = 4e9 from (0:inf), f_high_19 = 4e9 from (0:inf);
    parameter real f_low_20 = 4e9 from (0:inf), f_mid_20 = 4e9 from (0:inf), f_high_20 = 4e9 from (0:inf);
    parameter real f_low_21 = 4e9 from (0:inf), f_mid_21 = 4e9 from (0:inf), f_high_21 = 4e9 from (0:inf);
    parameter real f_low_22 = 4e9 from (0:inf), f_mid_22 = 4e9 from (0:inf), f_high_22 = 4e9 from (0:inf);
    parameter real f_low_23 = 4e9 from (0:inf), f_mid_23 = 4e9 from (0:inf), f_high_23 = 4e9 from (0:inf);
    parameter real f_low_24 = 4e9 from (0:inf), f_mid_24 = 4e9 from (0:inf), f_high_24 = 4e9 from (0:inf);
    parameter real f_low_25 = 4e9 from (0:inf), f_mid_25 = 4e9 from (0:inf), f_high_25 = 4e9 from (0:inf);
    parameter real f_low_26 = 4e9 from (0:inf), f_mid_26 = 4e9 from (0:inf), f_high_26 = 4e9 from (0:inf);
    parameter real f_low_27 = 4e9 from (0:inf), f_mid_27 = 4e9 from (0:inf), f_high_27 = 4e9 from (0:inf);
    parameter real f_low_28 = 4e9 from (0:inf), f_mid_28 = 4e9 from (0:inf), f_high_28 = 4e9 from (0:inf);
    parameter real f_low_29 = 4e9 from (0:inf), f_mid_29 = 4e9 from (0:inf), f_high_29 = 4e9 from (0:inf);
    parameter real f_low_30 = 4e9 from (0:inf), f_mid_30 = 4e9 from (0:inf), f_high_30 = 4e9 from (0:inf);
    parameter real f_low_31 = 4e9 from (0:inf), f_mid_31 = 4e9 from (0:inf), f_high_31 = 4e9 from (0:inf);

    // offset added to every band, divider delay, phase at the start (ring cycles)
    parameter real offset = 0;
    parameter real divider_delay = 0 from [0:inf);
    parameter real phase_start = 0;

    // tanh gain of the clock edges
    parameter real sharpness_div4 = 18 from (0:inf);
    parameter real sharpness_div16 = 70 from (0:inf);

    // The phase node is a 1 nF integrator in cycles; the 1 pS leak only gives the operating point
    // a solution and moves the frequency by a few parts in 1e9 over a run.
    parameter real scale = 1e-9 from (0:inf);
    parameter real leak = 1e-12 from (0:inf);

    integer code;
    real f_low, f_mid, f_high, v, frequency, slope_low, slope_high, run, delayed;

    analog begin
        code = (V(b0) > vdd / 2) + 2 * (V(b1) > vdd / 2) + 4 * (V(b2) > vdd / 2)
               + 8 * (V(b3) > vdd / 2) + 16 * (V(b4) > vdd / 2);
        case (code)
            0: begin f_low = f_low_0; f_mid = f_mid_0; f_high = f_high_0; end
            1: begin f_low = f_low_1; f_mid = f_mid_1; f_high = f_high_1; end
            2: begin f_low = f_low_2; f_mid = f_mid_2; f_high = f_high_2; end
            3: begin f_low = f_low_3; f_mid = f_mid_3; f_high = f_high_3; end
            4: begin f_low = f_low_4; f_mid = f_mid_4; f_high = f_high_4; end
            5: begin f_low = f_low_5; f_mid = f_mid_5; f_high = f_high_5; end
            6: begin f_low = f_low_6; f_mid = f_mid_6; f_high = f_high_6; end
            7: begin f_low = f_low_7; f_mid = f_mid_7; f_high = f_high_7; end
            8: begin f_low = f_low_8; f_mid = f_mid_8; f_high = f_high_8; end
            9: begin f_low = f_low_9; f_mid = f_mid_9; f_high = f_high_9; end
            10: begin f_low = f_low_10; f_mid = f_mid_10; f_high = f_high_10; end
            11: begin f_low = f_low_11; f_mid = f_mid_11; f_high = f_high_11; end
            12: begin f_low = f_low_12; f_mid = f_mid_12; f_high = f_high_12; end
            13: begin f_low = f_low_13; f_mid = f_mid_13; f_high = f_high_13; end
            14: begin f_low = f_low_14; f_mid = f_mid_14; f_high = f_high_14; end
            15: begin f_low = f_low_15; f_mid = f_mid_15; f_high = f_high_15; end
            16: begin f_low = f_low_16; f_mid = f_mid_16; f_high = f_high_16; end
            17: begin f_low = f_low_17; f_mid = f_mid_17; f_high = f_high_17; end
            18: begin f_low = f_low_18; f_mid = f_mid_18; f_high = f_high_18; end
            19: begin f_low = f_low_19; f_mid = f_mid_19; f_high = f_high_19; end
            20: begin f_low = f_low_20; f_mid = f_mid_20; f_high = f_high_20; end
            21: begin f_low = f_low_21; f_mid = f_mid_21; f_high = f_high_21; end
            22: begin f_low = f_low_22; f_mid = f_mid_22; f_high = f_high_22; end
            23: begin f_low = f_low_23; f_mid = f_mid_23; f_high = f_high_23; end
            24: begin f_low = f_low_24; f_mid = f_mid_24; f_high = f_high_24; end
            25: begin f_low = f_low_25; f_mid = f_mid_25; f_high = f_high_25; end
            26: begin f_low = f_low_26; f_mid = f_mid_26; f_high = f_high_26; end
            27: begin f_low = f_low_27; f_mid = f_mid_27; f_high = f_high_27; end
            28: begin f_low = f_low_28; f_mid = f_mid_28; f_high = f_high_28; end
            29: begin f_low = f_low_29; f_mid = f_mid_29; f_high = f_high_29; end
            30: begin f_low = f_low_30; f_mid = f_mid_30; f_high = f_high_30; end
            31: begin f_low = f_low_31; f_mid = f_mid_31; f_high = f_high_31; end
        endcase

        // quadratic through the three points, straight lines with the end slopes outside them
        v = V(vctrl);
        slope_low = (f_mid - f_low) / (v_mid - v_low) - (f_high - f_mid) / (v_high - v_mid)
                    + (f_high - f_low) / (v_high - v_low);
        slope_high = (f_high - f_mid) / (v_high - v_mid) + (f_high - f_low) / (v_high - v_low)
                     - (f_mid - f_low) / (v_mid - v_low);
        if (v < v_low)
            frequency = f_low + slope_low * (v - v_low);
        else if (v > v_high)
            frequency = f_high + slope_high * (v - v_high);
        else
            frequency = f_low * (v - v_mid) * (v - v_high) / ((v_low - v_mid) * (v_low - v_high))
                        + f_mid * (v - v_low) * (v - v_high) / ((v_mid - v_low) * (v_mid - v_high))
                        + f_high * (v - v_low) * (v - v_mid) / ((v_high - v_low) * (v_high - v_mid));
        frequency = max(frequency + offset, 0.05 * f_mid);

        // phase in ring cycles, held at phase_start for the operating point
        run = ($abstime > 0) ? 1 : 0;
        I(phase) <+ ddt(scale * V(phase)) - scale * run * frequency + leak * (V(phase) - phase_start);

        // divided clocks, rising where the delayed phase crosses a multiple of 4 or 16
        delayed = V(phase) - frequency * divider_delay;
        V(div4) <+ vdd / 2 * (1 + tanh(sharpness_div4 * sin(`M_TWO_PI * delayed / 4)));
        V(div16) <+ vdd / 2 * (1 + tanh(sharpness_div16 * sin(`M_TWO_PI * delayed / 16)));
    end
endmodule
