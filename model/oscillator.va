// Phase-domain ring oscillator with its divide-by-4 and divide-by-16 outputs

`include "constants.vams"
`include "disciplines.vams"

module pll_oscillator(vctrl, b0, b1, b2, b3, b4, div4, div16, phase);
    input vctrl, b0, b1, b2, b3, b4;
    output div4, div16, phase;
    electrical vctrl, b0, b1, b2, b3, b4, div4, div16, phase;

    // supply, the eight control points and the fitted frequency of each band at them
    parameter real vdd = 0.7 from (0:inf);
    parameter real v_0 = 0.2, v_1 = 0.25, v_2 = 0.3, v_3 = 0.325, v_4 = 0.35, v_5 = 0.375, v_6 = 0.4, v_7 = 0.5;
    parameter real f_0_0 = 4e9 from (0:inf), f_1_0 = 4e9 from (0:inf), f_2_0 = 4e9 from (0:inf), f_3_0 = 4e9 from (0:inf), f_4_0 = 4e9 from (0:inf), f_5_0 = 4e9 from (0:inf), f_6_0 = 4e9 from (0:inf), f_7_0 = 4e9 from (0:inf);
    parameter real f_0_1 = 4e9 from (0:inf), f_1_1 = 4e9 from (0:inf), f_2_1 = 4e9 from (0:inf), f_3_1 = 4e9 from (0:inf), f_4_1 = 4e9 from (0:inf), f_5_1 = 4e9 from (0:inf), f_6_1 = 4e9 from (0:inf), f_7_1 = 4e9 from (0:inf);
    parameter real f_0_2 = 4e9 from (0:inf), f_1_2 = 4e9 from (0:inf), f_2_2 = 4e9 from (0:inf), f_3_2 = 4e9 from (0:inf), f_4_2 = 4e9 from (0:inf), f_5_2 = 4e9 from (0:inf), f_6_2 = 4e9 from (0:inf), f_7_2 = 4e9 from (0:inf);
    parameter real f_0_3 = 4e9 from (0:inf), f_1_3 = 4e9 from (0:inf), f_2_3 = 4e9 from (0:inf), f_3_3 = 4e9 from (0:inf), f_4_3 = 4e9 from (0:inf), f_5_3 = 4e9 from (0:inf), f_6_3 = 4e9 from (0:inf), f_7_3 = 4e9 from (0:inf);
    parameter real f_0_4 = 4e9 from (0:inf), f_1_4 = 4e9 from (0:inf), f_2_4 = 4e9 from (0:inf), f_3_4 = 4e9 from (0:inf), f_4_4 = 4e9 from (0:inf), f_5_4 = 4e9 from (0:inf), f_6_4 = 4e9 from (0:inf), f_7_4 = 4e9 from (0:inf);
    parameter real f_0_5 = 4e9 from (0:inf), f_1_5 = 4e9 from (0:inf), f_2_5 = 4e9 from (0:inf), f_3_5 = 4e9 from (0:inf), f_4_5 = 4e9 from (0:inf), f_5_5 = 4e9 from (0:inf), f_6_5 = 4e9 from (0:inf), f_7_5 = 4e9 from (0:inf);
    parameter real f_0_6 = 4e9 from (0:inf), f_1_6 = 4e9 from (0:inf), f_2_6 = 4e9 from (0:inf), f_3_6 = 4e9 from (0:inf), f_4_6 = 4e9 from (0:inf), f_5_6 = 4e9 from (0:inf), f_6_6 = 4e9 from (0:inf), f_7_6 = 4e9 from (0:inf);
    parameter real f_0_7 = 4e9 from (0:inf), f_1_7 = 4e9 from (0:inf), f_2_7 = 4e9 from (0:inf), f_3_7 = 4e9 from (0:inf), f_4_7 = 4e9 from (0:inf), f_5_7 = 4e9 from (0:inf), f_6_7 = 4e9 from (0:inf), f_7_7 = 4e9 from (0:inf);
    parameter real f_0_8 = 4e9 from (0:inf), f_1_8 = 4e9 from (0:inf), f_2_8 = 4e9 from (0:inf), f_3_8 = 4e9 from (0:inf), f_4_8 = 4e9 from (0:inf), f_5_8 = 4e9 from (0:inf), f_6_8 = 4e9 from (0:inf), f_7_8 = 4e9 from (0:inf);
    parameter real f_0_9 = 4e9 from (0:inf), f_1_9 = 4e9 from (0:inf), f_2_9 = 4e9 from (0:inf), f_3_9 = 4e9 from (0:inf), f_4_9 = 4e9 from (0:inf), f_5_9 = 4e9 from (0:inf), f_6_9 = 4e9 from (0:inf), f_7_9 = 4e9 from (0:inf);
    parameter real f_0_10 = 4e9 from (0:inf), f_1_10 = 4e9 from (0:inf), f_2_10 = 4e9 from (0:inf), f_3_10 = 4e9 from (0:inf), f_4_10 = 4e9 from (0:inf), f_5_10 = 4e9 from (0:inf), f_6_10 = 4e9 from (0:inf), f_7_10 = 4e9 from (0:inf);
    parameter real f_0_11 = 4e9 from (0:inf), f_1_11 = 4e9 from (0:inf), f_2_11 = 4e9 from (0:inf), f_3_11 = 4e9 from (0:inf), f_4_11 = 4e9 from (0:inf), f_5_11 = 4e9 from (0:inf), f_6_11 = 4e9 from (0:inf), f_7_11 = 4e9 from (0:inf);
    parameter real f_0_12 = 4e9 from (0:inf), f_1_12 = 4e9 from (0:inf), f_2_12 = 4e9 from (0:inf), f_3_12 = 4e9 from (0:inf), f_4_12 = 4e9 from (0:inf), f_5_12 = 4e9 from (0:inf), f_6_12 = 4e9 from (0:inf), f_7_12 = 4e9 from (0:inf);
    parameter real f_0_13 = 4e9 from (0:inf), f_1_13 = 4e9 from (0:inf), f_2_13 = 4e9 from (0:inf), f_3_13 = 4e9 from (0:inf), f_4_13 = 4e9 from (0:inf), f_5_13 = 4e9 from (0:inf), f_6_13 = 4e9 from (0:inf), f_7_13 = 4e9 from (0:inf);
    parameter real f_0_14 = 4e9 from (0:inf), f_1_14 = 4e9 from (0:inf), f_2_14 = 4e9 from (0:inf), f_3_14 = 4e9 from (0:inf), f_4_14 = 4e9 from (0:inf), f_5_14 = 4e9 from (0:inf), f_6_14 = 4e9 from (0:inf), f_7_14 = 4e9 from (0:inf);
    parameter real f_0_15 = 4e9 from (0:inf), f_1_15 = 4e9 from (0:inf), f_2_15 = 4e9 from (0:inf), f_3_15 = 4e9 from (0:inf), f_4_15 = 4e9 from (0:inf), f_5_15 = 4e9 from (0:inf), f_6_15 = 4e9 from (0:inf), f_7_15 = 4e9 from (0:inf);
    parameter real f_0_16 = 4e9 from (0:inf), f_1_16 = 4e9 from (0:inf), f_2_16 = 4e9 from (0:inf), f_3_16 = 4e9 from (0:inf), f_4_16 = 4e9 from (0:inf), f_5_16 = 4e9 from (0:inf), f_6_16 = 4e9 from (0:inf), f_7_16 = 4e9 from (0:inf);
    parameter real f_0_17 = 4e9 from (0:inf), f_1_17 = 4e9 from (0:inf), f_2_17 = 4e9 from (0:inf), f_3_17 = 4e9 from (0:inf), f_4_17 = 4e9 from (0:inf), f_5_17 = 4e9 from (0:inf), f_6_17 = 4e9 from (0:inf), f_7_17 = 4e9 from (0:inf);
    parameter real f_0_18 = 4e9 from (0:inf), f_1_18 = 4e9 from (0:inf), f_2_18 = 4e9 from (0:inf), f_3_18 = 4e9 from (0:inf), f_4_18 = 4e9 from (0:inf), f_5_18 = 4e9 from (0:inf), f_6_18 = 4e9 from (0:inf), f_7_18 = 4e9 from (0:inf);
    parameter real f_0_19 = 4e9 from (0:inf), f_1_19 = 4e9 from (0:inf), f_2_19 = 4e9 from (0:inf), f_3_19 = 4e9 from (0:inf), f_4_19 = 4e9 from (0:inf), f_5_19 = 4e9 from (0:inf), f_6_19 = 4e9 from (0:inf), f_7_19 = 4e9 from (0:inf);
    parameter real f_0_20 = 4e9 from (0:inf), f_1_20 = 4e9 from (0:inf), f_2_20 = 4e9 from (0:inf), f_3_20 = 4e9 from (0:inf), f_4_20 = 4e9 from (0:inf), f_5_20 = 4e9 from (0:inf), f_6_20 = 4e9 from (0:inf), f_7_20 = 4e9 from (0:inf);
    parameter real f_0_21 = 4e9 from (0:inf), f_1_21 = 4e9 from (0:inf), f_2_21 = 4e9 from (0:inf), f_3_21 = 4e9 from (0:inf), f_4_21 = 4e9 from (0:inf), f_5_21 = 4e9 from (0:inf), f_6_21 = 4e9 from (0:inf), f_7_21 = 4e9 from (0:inf);
    parameter real f_0_22 = 4e9 from (0:inf), f_1_22 = 4e9 from (0:inf), f_2_22 = 4e9 from (0:inf), f_3_22 = 4e9 from (0:inf), f_4_22 = 4e9 from (0:inf), f_5_22 = 4e9 from (0:inf), f_6_22 = 4e9 from (0:inf), f_7_22 = 4e9 from (0:inf);
    parameter real f_0_23 = 4e9 from (0:inf), f_1_23 = 4e9 from (0:inf), f_2_23 = 4e9 from (0:inf), f_3_23 = 4e9 from (0:inf), f_4_23 = 4e9 from (0:inf), f_5_23 = 4e9 from (0:inf), f_6_23 = 4e9 from (0:inf), f_7_23 = 4e9 from (0:inf);
    parameter real f_0_24 = 4e9 from (0:inf), f_1_24 = 4e9 from (0:inf), f_2_24 = 4e9 from (0:inf), f_3_24 = 4e9 from (0:inf), f_4_24 = 4e9 from (0:inf), f_5_24 = 4e9 from (0:inf), f_6_24 = 4e9 from (0:inf), f_7_24 = 4e9 from (0:inf);
    parameter real f_0_25 = 4e9 from (0:inf), f_1_25 = 4e9 from (0:inf), f_2_25 = 4e9 from (0:inf), f_3_25 = 4e9 from (0:inf), f_4_25 = 4e9 from (0:inf), f_5_25 = 4e9 from (0:inf), f_6_25 = 4e9 from (0:inf), f_7_25 = 4e9 from (0:inf);
    parameter real f_0_26 = 4e9 from (0:inf), f_1_26 = 4e9 from (0:inf), f_2_26 = 4e9 from (0:inf), f_3_26 = 4e9 from (0:inf), f_4_26 = 4e9 from (0:inf), f_5_26 = 4e9 from (0:inf), f_6_26 = 4e9 from (0:inf), f_7_26 = 4e9 from (0:inf);
    parameter real f_0_27 = 4e9 from (0:inf), f_1_27 = 4e9 from (0:inf), f_2_27 = 4e9 from (0:inf), f_3_27 = 4e9 from (0:inf), f_4_27 = 4e9 from (0:inf), f_5_27 = 4e9 from (0:inf), f_6_27 = 4e9 from (0:inf), f_7_27 = 4e9 from (0:inf);
    parameter real f_0_28 = 4e9 from (0:inf), f_1_28 = 4e9 from (0:inf), f_2_28 = 4e9 from (0:inf), f_3_28 = 4e9 from (0:inf), f_4_28 = 4e9 from (0:inf), f_5_28 = 4e9 from (0:inf), f_6_28 = 4e9 from (0:inf), f_7_28 = 4e9 from (0:inf);
    parameter real f_0_29 = 4e9 from (0:inf), f_1_29 = 4e9 from (0:inf), f_2_29 = 4e9 from (0:inf), f_3_29 = 4e9 from (0:inf), f_4_29 = 4e9 from (0:inf), f_5_29 = 4e9 from (0:inf), f_6_29 = 4e9 from (0:inf), f_7_29 = 4e9 from (0:inf);
    parameter real f_0_30 = 4e9 from (0:inf), f_1_30 = 4e9 from (0:inf), f_2_30 = 4e9 from (0:inf), f_3_30 = 4e9 from (0:inf), f_4_30 = 4e9 from (0:inf), f_5_30 = 4e9 from (0:inf), f_6_30 = 4e9 from (0:inf), f_7_30 = 4e9 from (0:inf);
    parameter real f_0_31 = 4e9 from (0:inf), f_1_31 = 4e9 from (0:inf), f_2_31 = 4e9 from (0:inf), f_3_31 = 4e9 from (0:inf), f_4_31 = 4e9 from (0:inf), f_5_31 = 4e9 from (0:inf), f_6_31 = 4e9 from (0:inf), f_7_31 = 4e9 from (0:inf);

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
    real f0, f1, f2, f3, f4, f5, f6, f7, d0, d1, d2, d3, d4, d5, d6, m0, m1, m2, m3, m4, m5, m6, m7;
    real a, b, radius, v, v_a, v_b, f_a, f_b, m_a, m_b, width, t, frequency, run, delayed;

    analog begin
        code = (V(b0) > vdd / 2) + 2 * (V(b1) > vdd / 2) + 4 * (V(b2) > vdd / 2)
               + 8 * (V(b3) > vdd / 2) + 16 * (V(b4) > vdd / 2);
        case (code)
            0: begin f0 = f_0_0; f1 = f_1_0; f2 = f_2_0; f3 = f_3_0; f4 = f_4_0; f5 = f_5_0; f6 = f_6_0; f7 = f_7_0; end
            1: begin f0 = f_0_1; f1 = f_1_1; f2 = f_2_1; f3 = f_3_1; f4 = f_4_1; f5 = f_5_1; f6 = f_6_1; f7 = f_7_1; end
            2: begin f0 = f_0_2; f1 = f_1_2; f2 = f_2_2; f3 = f_3_2; f4 = f_4_2; f5 = f_5_2; f6 = f_6_2; f7 = f_7_2; end
            3: begin f0 = f_0_3; f1 = f_1_3; f2 = f_2_3; f3 = f_3_3; f4 = f_4_3; f5 = f_5_3; f6 = f_6_3; f7 = f_7_3; end
            4: begin f0 = f_0_4; f1 = f_1_4; f2 = f_2_4; f3 = f_3_4; f4 = f_4_4; f5 = f_5_4; f6 = f_6_4; f7 = f_7_4; end
            5: begin f0 = f_0_5; f1 = f_1_5; f2 = f_2_5; f3 = f_3_5; f4 = f_4_5; f5 = f_5_5; f6 = f_6_5; f7 = f_7_5; end
            6: begin f0 = f_0_6; f1 = f_1_6; f2 = f_2_6; f3 = f_3_6; f4 = f_4_6; f5 = f_5_6; f6 = f_6_6; f7 = f_7_6; end
            7: begin f0 = f_0_7; f1 = f_1_7; f2 = f_2_7; f3 = f_3_7; f4 = f_4_7; f5 = f_5_7; f6 = f_6_7; f7 = f_7_7; end
            8: begin f0 = f_0_8; f1 = f_1_8; f2 = f_2_8; f3 = f_3_8; f4 = f_4_8; f5 = f_5_8; f6 = f_6_8; f7 = f_7_8; end
            9: begin f0 = f_0_9; f1 = f_1_9; f2 = f_2_9; f3 = f_3_9; f4 = f_4_9; f5 = f_5_9; f6 = f_6_9; f7 = f_7_9; end
            10: begin f0 = f_0_10; f1 = f_1_10; f2 = f_2_10; f3 = f_3_10; f4 = f_4_10; f5 = f_5_10; f6 = f_6_10; f7 = f_7_10; end
            11: begin f0 = f_0_11; f1 = f_1_11; f2 = f_2_11; f3 = f_3_11; f4 = f_4_11; f5 = f_5_11; f6 = f_6_11; f7 = f_7_11; end
            12: begin f0 = f_0_12; f1 = f_1_12; f2 = f_2_12; f3 = f_3_12; f4 = f_4_12; f5 = f_5_12; f6 = f_6_12; f7 = f_7_12; end
            13: begin f0 = f_0_13; f1 = f_1_13; f2 = f_2_13; f3 = f_3_13; f4 = f_4_13; f5 = f_5_13; f6 = f_6_13; f7 = f_7_13; end
            14: begin f0 = f_0_14; f1 = f_1_14; f2 = f_2_14; f3 = f_3_14; f4 = f_4_14; f5 = f_5_14; f6 = f_6_14; f7 = f_7_14; end
            15: begin f0 = f_0_15; f1 = f_1_15; f2 = f_2_15; f3 = f_3_15; f4 = f_4_15; f5 = f_5_15; f6 = f_6_15; f7 = f_7_15; end
            16: begin f0 = f_0_16; f1 = f_1_16; f2 = f_2_16; f3 = f_3_16; f4 = f_4_16; f5 = f_5_16; f6 = f_6_16; f7 = f_7_16; end
            17: begin f0 = f_0_17; f1 = f_1_17; f2 = f_2_17; f3 = f_3_17; f4 = f_4_17; f5 = f_5_17; f6 = f_6_17; f7 = f_7_17; end
            18: begin f0 = f_0_18; f1 = f_1_18; f2 = f_2_18; f3 = f_3_18; f4 = f_4_18; f5 = f_5_18; f6 = f_6_18; f7 = f_7_18; end
            19: begin f0 = f_0_19; f1 = f_1_19; f2 = f_2_19; f3 = f_3_19; f4 = f_4_19; f5 = f_5_19; f6 = f_6_19; f7 = f_7_19; end
            20: begin f0 = f_0_20; f1 = f_1_20; f2 = f_2_20; f3 = f_3_20; f4 = f_4_20; f5 = f_5_20; f6 = f_6_20; f7 = f_7_20; end
            21: begin f0 = f_0_21; f1 = f_1_21; f2 = f_2_21; f3 = f_3_21; f4 = f_4_21; f5 = f_5_21; f6 = f_6_21; f7 = f_7_21; end
            22: begin f0 = f_0_22; f1 = f_1_22; f2 = f_2_22; f3 = f_3_22; f4 = f_4_22; f5 = f_5_22; f6 = f_6_22; f7 = f_7_22; end
            23: begin f0 = f_0_23; f1 = f_1_23; f2 = f_2_23; f3 = f_3_23; f4 = f_4_23; f5 = f_5_23; f6 = f_6_23; f7 = f_7_23; end
            24: begin f0 = f_0_24; f1 = f_1_24; f2 = f_2_24; f3 = f_3_24; f4 = f_4_24; f5 = f_5_24; f6 = f_6_24; f7 = f_7_24; end
            25: begin f0 = f_0_25; f1 = f_1_25; f2 = f_2_25; f3 = f_3_25; f4 = f_4_25; f5 = f_5_25; f6 = f_6_25; f7 = f_7_25; end
            26: begin f0 = f_0_26; f1 = f_1_26; f2 = f_2_26; f3 = f_3_26; f4 = f_4_26; f5 = f_5_26; f6 = f_6_26; f7 = f_7_26; end
            27: begin f0 = f_0_27; f1 = f_1_27; f2 = f_2_27; f3 = f_3_27; f4 = f_4_27; f5 = f_5_27; f6 = f_6_27; f7 = f_7_27; end
            28: begin f0 = f_0_28; f1 = f_1_28; f2 = f_2_28; f3 = f_3_28; f4 = f_4_28; f5 = f_5_28; f6 = f_6_28; f7 = f_7_28; end
            29: begin f0 = f_0_29; f1 = f_1_29; f2 = f_2_29; f3 = f_3_29; f4 = f_4_29; f5 = f_5_29; f6 = f_6_29; f7 = f_7_29; end
            30: begin f0 = f_0_30; f1 = f_1_30; f2 = f_2_30; f3 = f_3_30; f4 = f_4_30; f5 = f_5_30; f6 = f_6_30; f7 = f_7_30; end
            31: begin f0 = f_0_31; f1 = f_1_31; f2 = f_2_31; f3 = f_3_31; f4 = f_4_31; f5 = f_5_31; f6 = f_6_31; f7 = f_7_31; end
        endcase

        // secants, then three-point slopes, zero where the secants change sign
        d0 = (f1 - f0) / (v_1 - v_0);
        d1 = (f2 - f1) / (v_2 - v_1);
        d2 = (f3 - f2) / (v_3 - v_2);
        d3 = (f4 - f3) / (v_4 - v_3);
        d4 = (f5 - f4) / (v_5 - v_4);
        d5 = (f6 - f5) / (v_6 - v_5);
        d6 = (f7 - f6) / (v_7 - v_6);
        m0 = d0;
        m1 = (d0 * d1 > 0) ? ((v_2 - v_1) * d0 + (v_1 - v_0) * d1) / (v_2 - v_0) : 0;
        m2 = (d1 * d2 > 0) ? ((v_3 - v_2) * d1 + (v_2 - v_1) * d2) / (v_3 - v_1) : 0;
        m3 = (d2 * d3 > 0) ? ((v_4 - v_3) * d2 + (v_3 - v_2) * d3) / (v_4 - v_2) : 0;
        m4 = (d3 * d4 > 0) ? ((v_5 - v_4) * d3 + (v_4 - v_3) * d4) / (v_5 - v_3) : 0;
        m5 = (d4 * d5 > 0) ? ((v_6 - v_5) * d4 + (v_5 - v_4) * d5) / (v_6 - v_4) : 0;
        m6 = (d5 * d6 > 0) ? ((v_7 - v_6) * d5 + (v_6 - v_5) * d6) / (v_7 - v_5) : 0;
        m7 = d6;

        // Fritsch-Carlson limit, interval by interval from the low end
        if (d0 == 0) begin
            m0 = 0;
            m1 = 0;
        end else begin
            a = m0 / d0;
            b = m1 / d0;
            radius = a * a + b * b;
            if (radius > 9) begin
                m0 = 3 * a * d0 / sqrt(radius);
                m1 = 3 * b * d0 / sqrt(radius);
            end
        end
        if (d1 == 0) begin
            m1 = 0;
            m2 = 0;
        end else begin
            a = m1 / d1;
            b = m2 / d1;
            radius = a * a + b * b;
            if (radius > 9) begin
                m1 = 3 * a * d1 / sqrt(radius);
                m2 = 3 * b * d1 / sqrt(radius);
            end
        end
        if (d2 == 0) begin
            m2 = 0;
            m3 = 0;
        end else begin
            a = m2 / d2;
            b = m3 / d2;
            radius = a * a + b * b;
            if (radius > 9) begin
                m2 = 3 * a * d2 / sqrt(radius);
                m3 = 3 * b * d2 / sqrt(radius);
            end
        end
        if (d3 == 0) begin
            m3 = 0;
            m4 = 0;
        end else begin
            a = m3 / d3;
            b = m4 / d3;
            radius = a * a + b * b;
            if (radius > 9) begin
                m3 = 3 * a * d3 / sqrt(radius);
                m4 = 3 * b * d3 / sqrt(radius);
            end
        end
        if (d4 == 0) begin
            m4 = 0;
            m5 = 0;
        end else begin
            a = m4 / d4;
            b = m5 / d4;
            radius = a * a + b * b;
            if (radius > 9) begin
                m4 = 3 * a * d4 / sqrt(radius);
                m5 = 3 * b * d4 / sqrt(radius);
            end
        end
        if (d5 == 0) begin
            m5 = 0;
            m6 = 0;
        end else begin
            a = m5 / d5;
            b = m6 / d5;
            radius = a * a + b * b;
            if (radius > 9) begin
                m5 = 3 * a * d5 / sqrt(radius);
                m6 = 3 * b * d5 / sqrt(radius);
            end
        end
        if (d6 == 0) begin
            m6 = 0;
            m7 = 0;
        end else begin
            a = m6 / d6;
            b = m7 / d6;
            radius = a * a + b * b;
            if (radius > 9) begin
                m6 = 3 * a * d6 / sqrt(radius);
                m7 = 3 * b * d6 / sqrt(radius);
            end
        end

        // monotone cubic between the points, straight lines with the end slopes outside them
        v = V(vctrl);
        if (v < v_0)
            frequency = f0 + m0 * (v - v_0);
        else if (v > v_7)
            frequency = f7 + m7 * (v - v_7);
        else begin
            if (v < v_1) begin
                v_a = v_0; v_b = v_1; f_a = f0; f_b = f1; m_a = m0; m_b = m1;
            end else if (v < v_2) begin
                v_a = v_1; v_b = v_2; f_a = f1; f_b = f2; m_a = m1; m_b = m2;
            end else if (v < v_3) begin
                v_a = v_2; v_b = v_3; f_a = f2; f_b = f3; m_a = m2; m_b = m3;
            end else if (v < v_4) begin
                v_a = v_3; v_b = v_4; f_a = f3; f_b = f4; m_a = m3; m_b = m4;
            end else if (v < v_5) begin
                v_a = v_4; v_b = v_5; f_a = f4; f_b = f5; m_a = m4; m_b = m5;
            end else if (v < v_6) begin
                v_a = v_5; v_b = v_6; f_a = f5; f_b = f6; m_a = m5; m_b = m6;
            end else begin
                v_a = v_6; v_b = v_7; f_a = f6; f_b = f7; m_a = m6; m_b = m7;
            end
            width = v_b - v_a;
            t = (v - v_a) / width;
            frequency = (2 * t * t * t - 3 * t * t + 1) * f_a + (t * t * t - 2 * t * t + t) * width * m_a
                        + (3 * t * t - 2 * t * t * t) * f_b + (t * t * t - t * t) * width * m_b;
        end
        frequency = max(frequency + offset, 0.05 * f4);

        // phase in ring cycles, held at phase_start for the operating point
        run = ($abstime > 0) ? 1 : 0;
        I(phase) <+ ddt(scale * V(phase)) - scale * run * frequency + leak * (V(phase) - phase_start);

        // divided clocks, rising where the delayed phase crosses a multiple of 4 or 16
        delayed = V(phase) - frequency * divider_delay;
        V(div4) <+ vdd / 2 * (1 + tanh(sharpness_div4 * sin(`M_TWO_PI * delayed / 4)));
        V(div16) <+ vdd / 2 * (1 + tanh(sharpness_div16 * sin(`M_TWO_PI * delayed / 16)));
    end
endmodule
