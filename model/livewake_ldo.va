`include "constants.vams"
`include "disciplines.vams"

`define T_NOMINAL 300.15
`define POLY(c0, c1, c2, dt) ((c0) + (c1)*(dt) + (c2)*(dt)*(dt))

module livewake_ldo(VDD, VSS, VOUT, EN_BG, EN_EA, SS_N, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);
inout VDD, VSS, VOUT;
input EN_BG, EN_EA, SS_N, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
electrical VDD, VSS, VOUT, EN_BG, EN_EA, SS_N, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
electrical bg_first, vbg, vref, pg;

// PNP UNIT, EMITTER CURRENT LAW
parameter real pnp_is = 1e-17 from (0:inf);          // A, one unit at 27 C
parameter real pnp_n = 1.0 from (0.5:2);
parameter real pnp_eg = 1.12 from (0:2);             // V
parameter real pnp_xti = 3.0;

// CORE RESISTORS, AS RATIOS TO R1 = R1A + R1B
parameter real r1 = 180e3 from (0:inf);              // ohm at 27 C
parameter real r_tc1 = 0;                            // 1/K
parameter real r_tc2 = 0;                            // 1/K^2
parameter real tap_a = 0.7 from (0:1);               // R1A / R1, Q1 side tap
parameter real tap_b0 = 0.7 from (0:1);              // R2 above TB / R1 at code 0
parameter real tap_b_step = 0;                       // its change per code
parameter real branch_b = 1.1 from (0:inf);          // (R2 + R3) / R1
parameter real divider = 0.968 from (0:1);           // VDIV / VBG
parameter real divider_tc = 0;                       // 1/K

// RESIDUES THE TRIM DOES NOT REMOVE, NOMINAL PART
parameter real ota_offset_0 = 0;                     // V(TA) - V(TB) at balance, V
parameter real ota_offset_1 = 0;                     // V/K
parameter real ota_offset_2 = 0;                     // V/K^2
parameter real ea_offset_0 = 0;                      // VOUT - VREF at infinite gain, V
parameter real ea_offset_1 = 0;
parameter real ea_offset_2 = 0;

// MISMATCH OF ONE SAMPLE, ZERO FOR THE NOMINAL PART
parameter real is_q1_error = 0;                      // relative
parameter real is_q2_error = 0;                      // relative, eight units together
parameter real r1a_error = 0;
parameter real r1b_error = 0;
parameter real r2_top_error = 0;                     // R2 above the TB tap
parameter real r2_bottom_error = 0;                  // R2 below the tap and R3
parameter real tap_tc = 0;                           // 1/K, extra TC of R2 above the tap
parameter real tracking_tc = 0;                      // 1/K, extra TC of the Q2 string below the tap
parameter real tracking_tc2 = 0;                     // 1/K^2
parameter real gradient = 0;                         // K, Q1 warmer than Q2
parameter real divider_error = 0;                    // relative
parameter real ota_mismatch = 0;                     // V
parameter real ea_mismatch = 0;                      // V

// REGULATOR LOOP
parameter real ea_gm = 40e-6 from (0:inf);           // S
parameter real ea_current = 12e-6 from (0:inf);      // A, largest output current
parameter real ea_gain = 1000 from (1:inf);
parameter real pg_capacitance = 5e-12 from (0:inf);
parameter real miller_capacitance = 20e-12 from (0:inf);
parameter real pass_k_0 = 5e-3 from (0:inf);         // A/V^2
parameter real pass_k_1 = 0;
parameter real pass_k_2 = 0;
parameter real pass_vth_0 = 0.8;                     // V
parameter real pass_vth_1 = 0;
parameter real pass_vth_2 = 0;
parameter real droop_window = 0.02;                   // V, VOUT below VREF before PG is pulled down
parameter real droop_gm = 1e-3 from (0:inf);
parameter real droop_current = 50e-6 from (0:inf);
parameter real rise_window = 0.02;                    // V, VOUT above VREF before PG is pulled up
parameter real rise_gm = 1e-4 from (0:inf);
parameter real rise_current = 5e-6 from (0:inf);
parameter real bleed_current = 20e-6 from [0:inf);
parameter real pulldown_resistance = 100 from (0:inf);

// ENABLE TIMING
parameter real bg_tau = 0.4e-6 from (0:inf);         // each of two equal poles
parameter real ref_tau = 0.65e-6 from (0:inf);       // Rf Cf
parameter real hold_tau = 10e-9 from (0:inf);

real temp_k, dt, vt_1, vt_2, vdd_v, code, r_scale;
real r1a, r1b, r2_top, r2_rest, ota_offset, ea_offset;
real is_ratio, i1, i2, f, df, n_iter;
real vbe1, vbg_dc, vdiv;
real en_bg, en_ea, ss, pd_on, vin, vsg, pass_k, pass_vth, overdrive;

// Rounds the corner of the fast path's dead zone over 1 mV
analog function real softplus;
    input x;
    real x;
    begin
        if (x > 0)
            softplus = x + 0.001*ln(1 + exp(-x/0.001));
        else
            softplus = 0.001*ln(1 + exp(x/0.001));
    end
endfunction

analog function real logic_level;
    input v, supply;
    real v, supply;
    logic_level = 0.5*(1 + tanh((v - supply/2)/0.02));
endfunction

// VBE for emitter current i at temperature t, from the unit's saturation-current law
analog function real vbe;
    input i, t, is_unit, n, eg, xti;
    real i, t, is_unit, n, eg, xti;
    real vt;
    begin
        vt = `P_K*t/`P_Q;
        vbe = n*vt*ln(i/is_unit) - xti*vt*ln(t/`T_NOMINAL) - eg*(t/`T_NOMINAL - 1);
    end
endfunction

analog begin
    // CONDITIONS
    temp_k = $temperature;
    dt = temp_k - `T_NOMINAL;
    vdd_v = V(VDD, VSS);
    code = logic_level(V(TRIM0, VSS), vdd_v) + 2*logic_level(V(TRIM1, VSS), vdd_v)
        + 4*logic_level(V(TRIM2, VSS), vdd_v) + 8*logic_level(V(TRIM3, VSS), vdd_v)
        + 16*logic_level(V(TRIM4, VSS), vdd_v);
    en_bg = logic_level(V(EN_BG, VSS), vdd_v);
    en_ea = logic_level(V(EN_EA, VSS), vdd_v);
    ss = logic_level(V(SS_N, VSS), vdd_v);
    pd_on = logic_level(V(PD, VSS), vdd_v);

    // CORE RESISTORS AT TEMPERATURE
    r_scale = r1*(1 + r_tc1*dt + r_tc2*dt*dt);
    r1a = tap_a*r_scale*(1 + r1a_error);
    r1b = (1 - tap_a)*r_scale*(1 + r1b_error);
    r2_top = (tap_b0 + tap_b_step*code)*r_scale*(1 + r2_top_error)*(1 + tap_tc*dt);
    r2_rest = (branch_b - tap_b0 - tap_b_step*code)*r_scale*(1 + r2_bottom_error)
        *(1 + tracking_tc*dt + tracking_tc2*dt*dt);

    // CORE BALANCE
    // With the OTA holding V(TA) - V(TB) at its offset Vos:
    //   VBG = VBE1(I1) + I1 (R1A + R1B)
    //   VBG = VBE2(I2) + I2 (R2top + R2rest),  Q2 = eight units
    //   I2 R2top - I1 R1A = Vos
    // Newton on I1 with I2 from the third line. The loop runs a fixed count because the
    // residual is nearly linear in I1 and converges in a few steps from 1 uA.
    ota_offset = `POLY(ota_offset_0, ota_offset_1, ota_offset_2, dt) + ota_mismatch;
    is_ratio = 8*(1 + is_q2_error)/(1 + is_q1_error);
    vt_1 = `P_K*(temp_k + gradient/2)/`P_Q;
    vt_2 = `P_K*(temp_k - gradient/2)/`P_Q;
    i1 = 1e-6;
    for (n_iter = 0; n_iter < 12; n_iter = n_iter + 1) begin
        i2 = (i1*r1a + ota_offset)/r2_top;
        if (i2 < 1e-9)
            i2 = 1e-9;
        f = vbe(i1, temp_k + gradient/2, pnp_is*(1 + is_q1_error), pnp_n, pnp_eg, pnp_xti)
            + i1*(r1a + r1b)
            - vbe(i2, temp_k - gradient/2, pnp_is*is_ratio, pnp_n, pnp_eg, pnp_xti)
            - i2*(r2_top + r2_rest);
        df = pnp_n*vt_1/i1 + r1a + r1b - (pnp_n*vt_2/i2 + r2_top + r2_rest)*r1a/r2_top;
        i1 = i1 - f/df;
        if (i1 < 1e-9)
            i1 = 1e-9;
    end
    vbe1 = vbe(i1, temp_k + gradient/2, pnp_is*(1 + is_q1_error), pnp_n, pnp_eg, pnp_xti);
    vbg_dc = vbe1 + i1*(r1a + r1b);

    // BANDGAP SETTLING AND DIVIDER
    I(bg_first) <+ 1e-6*(V(bg_first) - en_bg*vbg_dc);
    I(bg_first) <+ ddt(1e-6*bg_tau*V(bg_first));
    I(vbg) <+ 1e-6*(V(vbg) - V(bg_first));
    I(vbg) <+ ddt(1e-6*bg_tau*V(vbg));
    vdiv = divider*(1 + divider_tc*dt)*(1 + divider_error)*V(vbg);

    // REFERENCE FILTER, HELD AT 0 V WHILE SS_N IS LOW
    I(vref) <+ 1e-6*(ss*(V(vref) - vdiv)/ref_tau + (1 - ss)*V(vref)/hold_tau);
    I(vref) <+ ddt(1e-6*V(vref));

    // ERROR AMPLIFIER
    // The finite gain is referred to VDD/2, and ea_offset is fitted with the same reference.
    ea_offset = `POLY(ea_offset_0, ea_offset_1, ea_offset_2, dt) + ea_mismatch;
    vin = V(vref) + ea_offset - V(VOUT, VSS);
    I(pg, VSS) <+ en_ea*(ea_current*tanh(ea_gm*vin/ea_current)
        + ea_gm/ea_gain*(V(pg, VSS) - vdd_v/2));
    I(pg, VSS) <+ ddt(pg_capacitance*V(pg, VSS));
    I(pg, VOUT) <+ ddt(miller_capacitance*V(pg, VOUT));
    I(VDD, pg) <+ (1 - en_ea)*V(VDD, pg)*1e-3;

    // FAST PATH
    I(pg, VSS) <+ en_ea*droop_current
        *tanh(droop_gm*softplus(V(vref) - V(VOUT, VSS) - droop_window)/droop_current);
    I(VDD, pg) <+ en_ea*rise_current
        *tanh(rise_gm*softplus(V(VOUT, VSS) - V(vref) - rise_window)/rise_current);

    // PASS DEVICE
    pass_k = `POLY(pass_k_0, pass_k_1, pass_k_2, dt);
    pass_vth = `POLY(pass_vth_0, pass_vth_1, pass_vth_2, dt);
    vsg = V(VDD, pg);
    overdrive = 0.03*ln(1 + exp((vsg - pass_vth)/0.03));
    I(VDD, VOUT) <+ pass_k*overdrive*overdrive;

    // BLEEDER AND PULL-DOWN
    I(VOUT, VSS) <+ en_ea*bleed_current*tanh(V(VOUT, VSS)/0.05);
    I(VOUT, VSS) <+ pd_on*V(VOUT, VSS)/pulldown_resistance;
end
endmodule
