// -----------------------------------------------------------------------------
// tb_model_trim.sv  the real-number model at trim codes, for tests/model
// -----------------------------------------------------------------------------
// Wakes model/ldo_model.sv at VOUT code 0 and prints VOUT 10 us after ready,
// then at TRIM_C (no load, no termination) and prints VOUT 15 us after
// en_pass: at the range's ends the ideal ladder puts VOUT outside the
// power-good window, so ready need not come there. Then wakes it in the
// test state at UV code TRIM_U and OV code TRIM_O, forces VOUT through 10 ohm
// and ramps it at 2 mV/us down through the undervoltage trip and up through
// the overvoltage trip, and prints VOUT at each fall of power-good. Plusargs
// +trim_c=<int> +trim_u=<int> +trim_o=<int>. Prints "name = value" lines;
// ends with $fatal where ready (code 0), en_pass or a power-good edge does
// not come.
`timescale 1ns / 1ps

module tb_model_trim;
  localparam real RampVPerUs = 2e-3;
  localparam real TermS = 0.1;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, test = 1'b0;
  logic [5:0] trim_vout = '0;
  logic [2:0] trim_uv = '0, trim_ov = '0;
  real  gterm_s = 0.0, vterm_v = 0.0, vout_v;
  logic pg, ready, fault, en_bias, en_amp, en_pass;
  logic [7:0] svf, svc, suv, sov;
  int   c, u, o, falls = 0;
  real  v_fell = -1.0;

  ldo_model dut (
      .clk, .rst_n, .en, .test, .trim_vout, .trim_uv, .trim_ov,
      .iload_a(0.0), .gterm_s, .vterm_v,
      .vout_v, .pg, .ready, .fault, .en_bias, .en_amp, .en_pass,
      .svf, .svc, .suv, .sov
  );

  always #50 clk = ~clk;

  always @(negedge pg) begin
    falls = falls + 1;
    v_fell = vout_v;
  end

  task automatic wake_ready(input string what);
    #330 en = 1'b1;
    for (int i = 0; i < 400 && ready !== 1'b1; i++) @(posedge clk);
    if (ready !== 1'b1) $fatal(1, "tb_model_trim: no ready at %s", what);
    #10000;
  endtask

  task automatic wake_released(input string what);
    #330 en = 1'b1;
    for (int i = 0; i < 400 && en_pass !== 1'b1; i++) @(posedge clk);
    if (en_pass !== 1'b1) $fatal(1, "tb_model_trim: no en_pass at %s", what);
    #15000;
  endtask

  task automatic power_down();
    en = 1'b0;
    repeat (6) @(posedge clk);
  endtask

  task automatic ramp(input real to_v);
    real from_v;
    int  n;
    from_v = vterm_v;
    n = $rtoi((to_v > from_v ? to_v - from_v : from_v - to_v) / (RampVPerUs * 0.01)) + 1;
    for (int i = 1; i <= n; i++) begin
      #10;
      vterm_v = from_v + (to_v - from_v) * i / n;
    end
  endtask

  initial begin
    if (!$value$plusargs("trim_c=%d", c)) $fatal(1, "tb_model_trim: no +trim_c");
    if (!$value$plusargs("trim_u=%d", u)) $fatal(1, "tb_model_trim: no +trim_u");
    if (!$value$plusargs("trim_o=%d", o)) $fatal(1, "tb_model_trim: no +trim_o");
    #200 rst_n = 1'b1;

    wake_ready("code 0");
    $display("vout_code0_v = %.7f", vout_v);
    power_down();
    trim_vout = c[5:0];
    wake_released("the VOUT code");
    $display("vout_trimmed_v = %.7f", vout_v);
    power_down();

    trim_vout = '0;
    trim_uv = u[2:0];
    trim_ov = o[2:0];
    test = 1'b1;
    #330 en = 1'b1;
    repeat (70) @(posedge clk);
    if (en_amp !== 1'b1 || en_pass !== 1'b0) $fatal(1, "tb_model_trim: not in the test state");
    gterm_s = TermS;
    vterm_v = 0.87;
    #3000;
    if (pg !== 1'b1) $fatal(1, "tb_model_trim: no power-good at 0.87 V in the test state");
    falls = 0;
    ramp(0.81);
    #2000;
    if (falls != 1) $fatal(1, "tb_model_trim: %0d power-good falls on the downward ramp", falls);
    $display("uv_fall_v = %.7f", v_fell);
    vterm_v = 0.93;
    #3000;
    ramp(0.99);
    #2000;
    if (falls != 2) $fatal(1, "tb_model_trim: %0d power-good falls after the upward ramp", falls);
    $display("ov_rise_v = %.7f", v_fell);
    $display("ramp_v_per_s = %.4g", RampVPerUs * 1e6);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "tb_model_trim: guard reached");
  end
endmodule
