// -----------------------------------------------------------------------------
// ldo_model.sv  real-number model of the termination-rail regulator macro
// -----------------------------------------------------------------------------
// The sequencer is the RTL itself (rtl/ldo_seq.sv). The analog part is the
// charge balance of four nodes, VOUT, GP, GN and FB, and of the two Miller
// capacitors, stepped at a fixed MODEL_STEP_NS:
//
//   VOUT  C_OUT + C_BENCH to ground; pass currents I_MP(GP) - I_MN(GN);
//         ladder (VOUT - FB)/R_UP; the bench's load and termination;
//         C_GD to each gate, C_FF to FB; each Miller branch R_MILLER + C_MILLER
//   GP    C_GP to ground, changing as MP's channel inverts; amplifier current
//         in, floating pair current out
//   GN    C_GN to ground, changing as MN's; floating pair current in,
//         amplifier current out
//   FB    C_FB to ground; (VOUT - FB)/R_UP in, FB/R_DOWN out; while the
//         pass devices are held, the preset's R_UP and R_DOWN, which set the
//         ladder's 90-unit fraction whatever the code
//
//   pass devices    I = Is L^2/(1 + theta L), L = ln(1 + e^((Vdrive - Vt)/(2 n UT))),
//                   times 1 + lambda (Vds - Vds at rest)
//   gates           held between VSS and VIN: the amplifier's output devices
//                   and the clamps can't take them past the rails
//   floating pair   I_pair = I_MFP(GP) + I_MFN(-GN) + G_PAIR ((GP - GN) - at rest),
//                   each half the same law with theta = 0; at rest the amplifier
//                   sources I_pair into GP and sinks it from GN
//   amplifier       into GP: I_pair,rest + a(FB - VREF_ss - offset), where
//                   a(x) = A tanh(gm x / A), A the peak current on that side;
//                   likewise out of GN; each through two equal lags
//   soft start      VREF_ss rises to VREF with SOFTSTART_TAU after release
//   release         only with en_pass and BIAS_OK (BIAS_OK_DELAY after
//                   en_bias); otherwise GP at VIN, GN at 0, pair and soft start
//                   held: VOUT is high-impedance (ladder, load, termination)
//   power-good      window comparator with hysteresis on VOUT, enabled by
//                   en_amp and BIAS_OK, its edges PG_DELAY after VOUT's,
//                   and held low for PG_BLANK after each release
//   trim            the codes as the sequencer's select lines give them:
//                   VOUT c = 8 svc + svf - 32, UV u = suv - 4, OV o = sov - 4
//                   (the index of the line that is high). The ladder of
//                   147 units has FB at 98 - c/4 units from VSS, UV at
//                   105 - u/2 and OV at 92 - o/2, each trip where its tap
//                   is at VREF, so
//                     FB fraction  k(c) = k0 (98 - c/4)/98, the total kept
//                     UV trips     x 105/(105 - u/2)
//                     OV trips     x 92/(92 - o/2)
//                   k0 and the trips the fit's, at code 0; VOUT at rest is
//                   then VOUT0 x 98/(98 - c/4)
//
// The three coupling capacitors all meet at VOUT, so the capacitance matrix
// is a star and solves in closed form: each node k with own capacitance Ck
// and coupling Cx to VOUT adds Ck Cx/(Ck + Cx) to VOUT's capacitance and
// passes Cx/(Ck + Cx) of its current to VOUT. While the clamps hold GP and GN,
// each gate is a fixed node: VOUT sees its full C_GD, and the amplifier's
// currents into the gates go into the clamps, not to VOUT. Every parameter comes from
// ldo_model_params.svh, written by model/fit.py from block simulations.
`timescale 1ns / 1ps

module ldo_model (
    input  logic       clk,        // 10 MHz sequencer clock
    input  logic       rst_n,      // asynchronous, active low
    input  logic       en,         // wake request
    input  logic       test,       // test state: amplifier and power-good on, pass clamped
    input  logic [5:0] trim_vout,  // static trim pins, two's complement
    input  logic [2:0] trim_uv,
    input  logic [2:0] trim_ov,
    input  real        iload_a,    // bench load, A, positive sourced from VOUT
    input  real        gterm_s,    // termination conductance from VOUT to vterm_v, S (0: none)
    input  real        vterm_v,    // termination voltage, V
    output real        vout_v,     // V
    output logic       pg,
    output logic       ready,
    output logic       fault,
    output logic       en_bias,
    output logic       en_amp,
    output logic       en_pass,
    output logic [7:0] svf,        // the sequencer's select lines
    output logic [7:0] svc,
    output logic [7:0] suv,
    output logic [7:0] sov
);

`include "ldo_model_params.svh"

  localparam real StepS = MODEL_STEP_NS * 1e-9;

  // ladder taps, in units of the 147-unit ladder from VSS, and trim steps
  localparam real FbTapUnits  = 98.0;
  localparam real PresetUnits = 90.0;
  localparam real UvTapUnits  = 105.0;
  localparam real OvTapUnits  = 92.0;
  localparam real FbStepUnits = 0.25;
  localparam real PgStepUnits = 0.5;

  // the ladder as FB sees it while the pass devices are held: the preset's
  // 90-unit node, the total kept
  localparam real RDownHeldOhm = R_LADDER_DOWN_OHM * PresetUnits / FbTapUnits;
  localparam real RUpHeldOhm   = R_LADDER_UP_OHM + R_LADDER_DOWN_OHM - RDownHeldOhm;

  // ---- sequencer ----------------------------------------------------------
  ldo_seq u_seq (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .pg       (pg),
      .test     (test),
      .trim_vout(trim_vout),
      .trim_uv  (trim_uv),
      .trim_ov  (trim_ov),
      .en_bias  (en_bias),
      .en_amp   (en_amp),
      .en_pass  (en_pass),
      .ready    (ready),
      .fault    (fault),
      .svf      (svf),
      .svc      (svc),
      .suv      (suv),
      .sov      (sov)
  );

  // ---- laws ------------------------------------------------------------------
  function automatic real softplus(input real u);
    if (u > 0.0) softplus = u + $ln(1.0 + $exp(-u));
    else softplus = $ln(1.0 + $exp(u));
  endfunction

  function automatic real ekv(input real drive_v, input real is_a, input real vt_v,
                              input real n, input real theta);
    real ell;
    ell = softplus((drive_v - vt_v) / (2.0 * n * UT_V));
    ekv = is_a * ell * ell / (1.0 + theta * ell);
  endfunction

  function automatic real limited(input real x, input real gm_s, input real rise_a,
                                  input real fall_a);
    if (x >= 0.0) limited = rise_a * $tanh(gm_s * x / rise_a);
    else limited = fall_a * $tanh(gm_s * x / fall_a);
  endfunction

  // a gate voltage held between the rails
  function automatic real rail(input real v);
    rail = (v < 0.0) ? 0.0 : ((v > VIN_V) ? VIN_V : v);
  endfunction

  // a gate's capacitance: fixed part plus the inverted channel's, which
  // follows the logistic of the EKV drive (the derivative of L)
  function automatic real gate_capacitance(input real drive_v, input real fixed_f,
                                           input real on_f, input real vt_v, input real n);
    gate_capacitance = fixed_f + on_f / (1.0 + $exp(-(drive_v - vt_v) / (2.0 * n * UT_V)));
  endfunction

  function automatic real pair_current(input real gp_v, input real gn_v);
    pair_current = ekv(gp_v, MFP_IS_A, MFP_VT_V, MFP_N, 0.0)
                 + ekv(-gn_v, MFN_IS_A, MFN_VT_V, MFN_N, 0.0)
                 + G_PAIR_S * ((gp_v - gn_v) - (GP0_V - GN0_V));
  endfunction

  // the index of the one high line, or -1 where none, more than one, or an
  // unknown one is high
  function automatic int hot(input logic [7:0] lines);
    int n, at;
    n = 0;
    at = -1;
    for (int i = 0; i < 8; i++)
      if (lines[i] === 1'b1) begin
        n = n + 1;
        at = i;
      end else if (lines[i] !== 1'b0) n = 8;
    hot = (n == 1) ? at : -1;
  endfunction

  // ---- trim: the ladder and the trips at the latched codes -----------------------
  // Updated when a select line moves; a group that is not one-hot (before
  // reset) keeps the last codes, code 0 from the start.
  int  code_vout = 0, code_uv = 0, code_ov = 0;
  real r_up_ohm = R_LADDER_UP_OHM, r_down_ohm = R_LADDER_DOWN_OHM;
  real uv_scale = 1.0, ov_scale = 1.0;

  always @(svf or svc or suv or sov) begin : trim
    int f, c, u, o;
    real k0, k;
    f = hot(svf);
    c = hot(svc);
    u = hot(suv);
    o = hot(sov);
    if (f >= 0 && c >= 0) code_vout = 8 * c + f - 32;
    if (u >= 0) code_uv = u - 4;
    if (o >= 0) code_ov = o - 4;
    k0 = R_LADDER_DOWN_OHM / (R_LADDER_UP_OHM + R_LADDER_DOWN_OHM);
    k  = k0 * (FbTapUnits - FbStepUnits * code_vout) / FbTapUnits;
    r_down_ohm = (R_LADDER_UP_OHM + R_LADDER_DOWN_OHM) * k;
    r_up_ohm   = (R_LADDER_UP_OHM + R_LADDER_DOWN_OHM) * (1.0 - k);
    uv_scale = UvTapUnits / (UvTapUnits - PgStepUnits * code_uv);
    ov_scale = OvTapUnits / (OvTapUnits - PgStepUnits * code_ov);
  end

  // ---- state -------------------------------------------------------------------
  real v_out, v_gp, v_gn, v_fb;      // node voltages
  real v_mp, v_mn;                   // across each Miller capacitor, VOUT side +
  real v_ss;                         // soft-start reference
  real i_ea_p1, i_ea_p, i_ea_n1, i_ea_n;  // amplifier currents through their lags
  real t_bias_s;                     // time since en_bias rose
  real i_rest_a;                     // pair current at rest
  logic bias_ok, released, amp_on, window_good, pg_raw;
  real t_pg_s;                       // time since the window's state changed
  real t_release_s;                  // time since release, up to PG_BLANK_S

  initial begin
    v_out = 0.0;  v_fb = 0.0;  v_gp = VIN_V;  v_gn = 0.0;
    v_mp = -VIN_V;  v_mn = 0.0;  v_ss = 0.0;
    i_ea_p1 = 0.0;  i_ea_p = 0.0;  i_ea_n1 = 0.0;  i_ea_n = 0.0;
    t_bias_s = 0.0;  t_pg_s = 0.0;  t_release_s = 0.0;
    bias_ok = 1'b0;  window_good = 1'b0;  pg_raw = 1'b0;
    i_rest_a = pair_current(GP0_V, GN0_V);
  end

  assign vout_v = v_out;
  assign pg = pg_raw && !(released && t_release_s < PG_BLANK_S);

  // ---- one fixed step -------------------------------------------------------------
  always #(MODEL_STEP_NS) begin : step
    real i_mp, i_mn, i_up, i_down, i_zp, i_zn, i_pair, i_out, i_gp, i_gn, i_fb;
    real x, target_p, target_n, c_eff, dv_out, dv_gp, dv_gn, dv_fb;
    real k_p, k_n, k_f, c_gp, c_gn;

    // enables: BIAS_OK follows en_bias after its delay; release needs both
    if (!en_bias) t_bias_s = 0.0;
    else if (t_bias_s < BIAS_OK_DELAY_S) t_bias_s = t_bias_s + StepS;
    bias_ok  = en_bias && (t_bias_s >= BIAS_OK_DELAY_S);
    amp_on   = en_amp && bias_ok;
    released = en_pass && bias_ok;
    if (!released) t_release_s = 0.0;
    else if (t_release_s < PG_BLANK_S) t_release_s = t_release_s + StepS;

    // pass devices
    i_mp = ekv(VIN_V - v_gp, MP_IS_A, MP_VT_V, MP_N, MP_THETA)
         * (1.0 + MP_LAMBDA_PER_V * (VOUT0_V - v_out));
    i_mn = ekv(v_gn, MN_IS_A, MN_VT_V, MN_N, MN_THETA)
         * (1.0 + MN_LAMBDA_PER_V * (v_out - VOUT0_V));

    // ladder and Miller branches
    i_up   = (v_out - v_fb) / (released ? r_up_ohm : RUpHeldOhm);
    i_down = v_fb / (released ? r_down_ohm : RDownHeldOhm);
    i_zp   = (v_out - v_gp - v_mp) / R_MILLER_P_OHM;
    i_zn   = (v_out - v_gn - v_mn) / R_MILLER_N_OHM;

    // amplifier: its input against the soft-started reference, two lags
    x = v_fb - v_ss - EA_OFFSET_V;
    target_p = amp_on ? i_rest_a + limited(x, EA_GP_GM_S, EA_GP_RISE_A, EA_GP_FALL_A) : 0.0;
    target_n = amp_on ? i_rest_a - limited(x, EA_GN_GM_S, EA_GN_RISE_A, EA_GN_FALL_A) : 0.0;
    i_ea_p1 = i_ea_p1 + StepS / EA_GP_TAU_S * (target_p - i_ea_p1);
    i_ea_p  = i_ea_p  + StepS / EA_GP_TAU_S * (i_ea_p1 - i_ea_p);
    i_ea_n1 = i_ea_n1 + StepS / EA_GN_TAU_S * (target_n - i_ea_n1);
    i_ea_n  = i_ea_n  + StepS / EA_GN_TAU_S * (i_ea_n1 - i_ea_n);
    i_pair = (amp_on && released) ? pair_current(v_gp, v_gn) : 0.0;

    // node currents, conductive parts
    i_out = i_mp - i_mn - i_up - i_zp - i_zn - iload_a - gterm_s * (v_out - vterm_v);
    i_gp  = i_zp + i_ea_p - i_pair;
    i_gn  = i_zn + i_pair - i_ea_n;
    i_fb  = i_up - i_down;

    // capacitive star around VOUT, solved in closed form
    c_gp = gate_capacitance(VIN_V - v_gp, C_GP_F, C_GP_ON_F, MP_VT_V, MP_N);
    c_gn = gate_capacitance(v_gn, C_GN_F, C_GN_ON_F, MN_VT_V, MN_N);
    k_p = C_GD_P_F / (c_gp + C_GD_P_F);
    k_n = C_GD_N_F / (c_gn + C_GD_N_F);
    k_f = C_FF_F / (C_FB_F + C_FF_F);
    // while the clamps hold the gates, the amplifier's currents into GP and GN
    // flow into the clamps, and each gate is a fixed node behind its C_GD
    if (released) begin
      c_eff = C_OUT_F + C_BENCH_F + c_gp * k_p + c_gn * k_n + C_FB_F * k_f;
      dv_out = StepS * (i_out + k_p * i_gp + k_n * i_gn + k_f * i_fb) / c_eff;
    end else begin
      c_eff = C_OUT_F + C_BENCH_F + C_GD_P_F + C_GD_N_F + C_FB_F * k_f;
      dv_out = StepS * (i_out + k_f * i_fb) / c_eff;
    end
    dv_gp  = (StepS * i_gp + C_GD_P_F * dv_out) / (c_gp + C_GD_P_F);
    dv_gn  = (StepS * i_gn + C_GD_N_F * dv_out) / (c_gn + C_GD_N_F);
    dv_fb  = (StepS * i_fb + C_FF_F * dv_out) / (C_FB_F + C_FF_F);

    v_out = v_out + dv_out;
    v_fb  = v_fb + dv_fb;
    v_mp  = v_mp + StepS * i_zp / C_MILLER_P_F;
    v_mn  = v_mn + StepS * i_zn / C_MILLER_N_F;
    if (released) begin
      v_gp = rail(v_gp + dv_gp);
      v_gn = rail(v_gn + dv_gn);
      v_ss = v_ss + StepS / SOFTSTART_TAU_S * (VREF_V - v_ss);
    end else begin
      // clamps: the pass devices off, the soft-start capacitor discharged
      v_gp = VIN_V;
      v_gn = 0.0;
      v_ss = 0.0;
    end

    // power-good: window with hysteresis, then the comparators' delay
    if (!(amp_on)) begin
      window_good = 1'b0;
      pg_raw = 1'b0;
      t_pg_s = 0.0;
    end else begin
      if (window_good) window_good = (v_out > PG_UV_FALL_V * uv_scale)
                                  && (v_out < PG_OV_RISE_V * ov_scale);
      else window_good = (v_out > PG_UV_RISE_V * uv_scale) && (v_out < PG_OV_FALL_V * ov_scale);
      if (window_good == pg_raw) t_pg_s = 0.0;
      else begin
        t_pg_s = t_pg_s + StepS;
        if (t_pg_s >= PG_DELAY_S) begin
          pg_raw = window_good;
          t_pg_s = 0.0;
        end
      end
    end
  end

endmodule
