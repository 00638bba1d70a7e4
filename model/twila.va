`include "constants.vams"
`include "disciplines.vams"

module twila(vdd, vss, pin, out, atest, pd);
    inout vdd, vss, pin, out, atest, pd;
    electrical vdd, vss, pin, out, atest, pd;
    electrical pole, wake;

    // transfer at the default codes and TNOM
    parameter real S = 0.5 from (0:inf);            // slope, V/decade
    parameter real V_0 = 0.69;                      // output at I_0, V
    parameter real I_0 = 5e-6 from (0:inf);         // reference pin current, A
    parameter real C = 0.0;                         // curvature, V/decade^2
    parameter real I_MIN = 1e-9 from (0:inf);       // floor on the log argument, A

    // output stage
    parameter real R_OUT = 40e3 from (0:inf);       // output resistance at V_0 and the default codes, ohm
    parameter real A_2 = 0.0;                       // load conductance terms, 1/V and 1/V^2
    parameter real A_3 = 0.0;
    parameter real V_LOAD_MAX = 1.5 from (0:inf);  // end of the span the load terms were fitted on, V
    // TAU was set against the settling bench on transistors at tt (2.08 us up, 2.77 us down,
    // the model gives 2.27 and 2.62 us), because the load's chains add lag that R_OUT does not
    parameter real TAU = 0.2e-6 from [0:inf);       // internal pole ahead of R_OUT, s

    // trim codes and the code laws
    parameter integer GAIN_CODE = 8 from [0:15];
    parameter integer SLOPE_CODE = 8 from [0:15];
    parameter real GAIN_BASE = 56;
    parameter real R_X_BASE = 109.20e3 from (0:inf); // string base, ohm
    parameter real R_X_STEP = 1.012e3 from [0:inf);  // string step, ohm a code
    parameter real V_PTAT = 0.5727 from (0:inf);     // string voltage at slope code 8 and TNOM, V
    parameter real V_OVR = 0.015;                    // replica overdrive at TNOM, V

    // temperature
    parameter real TNOM = 27;                        // fit temperature, C
    parameter real TC1_S = 0.0;                      // residual slope terms, 1/K and 1/K^2
    parameter real TC2_S = 0.0;
    parameter real TC1_V0 = 0.0;                     // residual intercept terms, 1/K and 1/K^2
    parameter real TC2_V0 = 0.0;
    parameter real TC1_C = 0.0;                      // curvature terms, V/decade^2 a K and a K^2
    parameter real TC2_C = 0.0;

    // pin, one emitter-base junction to vss
    parameter real IS = 1e-16 from (0:inf);          // saturation current at TNOM, A
    parameter real N = 1.0 from (0:inf);
    parameter real EG = 1.11 from (0:inf);
    parameter real XTI = 3.0;
    parameter real C_PIN = 0.0 from [0:inf);         // pin capacitance, F

    // per-part departures of the temperature law at the two ends of the range, zero at the trim
    parameter real T_TRIM = 27;                      // C
    parameter real T_COLD = -40 from (-inf:T_TRIM);  // C
    parameter real T_HOT = 125 from (T_TRIM:inf);    // C
    (*type="instance"*) parameter real DV0_COLD = 0.0;   // intercept, V
    (*type="instance"*) parameter real DV0_HOT = 0.0;
    (*type="instance"*) parameter real DS_COLD = 0.0;    // slope, V/decade
    (*type="instance"*) parameter real DS_HOT = 0.0;
    (*type="instance"*) parameter real DVP_COLD = 0.0;   // ATEST's V_PTAT, relative
    (*type="instance"*) parameter real DVP_HOT = 0.0;

    // atest: 0 and 3 open, 1 V_PTAT behind its source resistance, 2 joined to out
    (*type="instance"*) parameter integer TEST_MODE = 0 from [0:3];
    parameter real TC1_VP = 0.0;                     // V_PTAT against T / TNOM, 1/K and 1/K^2
    parameter real TC2_VP = 0.0;
    parameter real R_ATEST = 130.7e3 from (0:inf);   // at slope code 8 and TNOM, ohm
    parameter real TC1_RA = 9.0e-4;                  // 1/K and 1/K^2
    parameter real TC2_RA = 1.9e-6;
    parameter real R_IDIFF = 300 from (0:inf);       // I_DIFF switch, ohm
    parameter real G_OPEN = 1e-12 from (0:inf);      // atest with every switch open, S

    // power-down on pd, a vddl-level input
    parameter real V_PD = 0.8 from (0:inf);          // threshold, V
    parameter real V_PD_WIDTH = 0.05 from (0:inf);   // smoothing of the threshold, V
    // the wake is a first-order lag, because OpenVAF has no timers
    parameter real TAU_WAKE = 1.5e-6 from (0:inf);   // s
    parameter real TAU_SLEEP = 0.1e-6 from (0:inf);  // s
    parameter real R_PD = 20e3 from (0:inf);         // out's pull-down in power-down, ohm
    parameter real IDD_PD = 0.1e-6 from [0:inf);     // supply current in power-down, A

    // supply
    parameter real IDD = 316e-6 from [0:inf);

    real t_kelvin, t_nom, ratio, dt, vt, vt_nom;
    real v_ptat_code, i_s, i_pin;
    real gain_law, slope_law, drive_nom, drive_t, ptat_law, s_t, v0_t, c_t, x;
    real v_default, u_default, u_code, a_2, a_3, g_linear, g_code, v_out, v_held, rise;
    real dt_trim, dt_cold, dt_hot, cold, hot, v_atest, r_atest;
    real enable, tau, awake;

    analog begin
        t_kelvin = $temperature;
        t_nom = TNOM + `P_CELSIUS0;
        ratio = t_kelvin / t_nom;
        dt = t_kelvin - t_nom;
        vt = $vt;
        vt_nom = `P_K * t_nom / `P_Q;

        // pin junction
        i_s = IS * pow(ratio, XTI / N) * limexp(EG / (N * vt_nom) - EG / (N * vt));
        i_pin = i_s * (limexp(V(pin, vss) / (N * vt)) - 1.0);
        I(pin, vss) <+ i_pin;
        I(pin, vss) <+ C_PIN * ddt(V(pin, vss));

        // code laws: the mirror gain scales I_DIFF, the string sets the load's drive
        v_ptat_code = V_PTAT * (R_X_BASE + SLOPE_CODE * R_X_STEP) / (R_X_BASE + 8 * R_X_STEP);
        gain_law = (GAIN_BASE + GAIN_CODE) / (GAIN_BASE + 8);
        slope_law = (V_PTAT + V_OVR) / (v_ptat_code + V_OVR);

        // per-part terms pass through zero at T_TRIM and reach their values at T_COLD and T_HOT
        dt_trim = t_kelvin - (T_TRIM + `P_CELSIUS0);
        dt_cold = T_COLD - T_TRIM;
        dt_hot = T_HOT - T_TRIM;
        cold = dt_trim * (dt_trim - dt_hot) / (dt_cold * (dt_cold - dt_hot));
        hot = dt_trim * (dt_trim - dt_cold) / (dt_hot * (dt_hot - dt_cold));

        // S follows V_T / (V_PTAT + V_ovr), both PTAT, so only the residual terms move it
        drive_nom = V_PTAT + V_OVR;
        drive_t = drive_nom * ratio;
        ptat_law = (vt / vt_nom) * (drive_nom / drive_t);
        s_t = S * ptat_law * (1.0 + TC1_S * dt + TC2_S * dt * dt) + DS_COLD * cold + DS_HOT * hot;
        v0_t = V_0 * ptat_law * (1.0 + TC1_V0 * dt + TC2_V0 * dt * dt) + DV0_COLD * cold + DV0_HOT * hot;
        c_t = (C + TC1_C * dt + TC2_C * dt * dt) * ptat_law;

        // transfer at the default codes, log() is base 10
        x = log(max(i_pin, I_MIN) / I_0);
        v_default = v0_t + s_t * x + c_t * x * x;

        // the codes scale I_DIFF and the load's linear part, never its rise with voltage
        u_default = v_default * (1.0 + A_2 * v_default + A_3 * v_default * v_default);
        u_code = u_default * gain_law * slope_law;
        a_2 = A_2 * slope_law;
        a_3 = A_3 * slope_law;
        g_linear = 1.0 / (R_OUT * (1.0 + 2.0 * A_2 * V_0 + 3.0 * A_3 * V_0 * V_0));
        g_code = g_linear / slope_law;

        // power-down: wake is 1 when every bias runs, 0 when stopped
        enable = 0.5 * (1.0 - tanh((V(pd, vss) - V_PD) / V_PD_WIDTH));
        tau = (enable > V(wake, vss)) ? TAU_WAKE : TAU_SLEEP;
        I(wake, vss) <+ (V(wake, vss) - enable) * TAU_WAKE / tau;
        I(wake, vss) <+ ddt(TAU_WAKE * V(wake, vss));
        awake = min(max(V(wake, vss), 0.0), 1.0);

        // internal pole, then the load
        I(pole, vss) <+ V(pole, vss) - u_code;
        I(pole, vss) <+ ddt(TAU * V(pole, vss));
        // the load terms are continued as a straight line outside their span, because the
        // cubic has far roots of its own that a transient can jump to
        v_out = V(out, vss);
        v_held = min(max(v_out, 0.0), V_LOAD_MAX);
        rise = a_2 * v_held * v_held + a_3 * v_held * v_held * v_held
               + (2.0 * a_2 * v_held + 3.0 * a_3 * v_held * v_held) * (v_out - v_held);
        I(out, vss) <+ awake * g_code * (v_out + rise - V(pole, vss));
        I(out, vss) <+ (1.0 - awake) * v_out / R_PD;

        // atest, opened in power-down
        v_atest = v_ptat_code * ratio * (1.0 + TC1_VP * dt + TC2_VP * dt * dt)
                  * (1.0 + DVP_COLD * cold + DVP_HOT * hot);
        r_atest = R_ATEST * (1.0 + TC1_RA * dt + TC2_RA * dt * dt);
        I(atest, vss) <+ G_OPEN * V(atest, vss);
        if (TEST_MODE == 1)
            I(atest, vss) <+ awake * (V(atest, vss) - v_atest) / r_atest;
        if (TEST_MODE == 2)
            I(atest, out) <+ awake * V(atest, out) / R_IDIFF;

        I(vdd, vss) <+ awake * IDD + (1.0 - awake) * IDD_PD;
    end
endmodule
