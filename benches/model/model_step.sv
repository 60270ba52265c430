// -----------------------------------------------------------------------------
// model_step.sv  the real-number model through a load step, as benches/loadstep.sp
// -----------------------------------------------------------------------------
// The model wakes up through its sequencer (10 MHz clock, en from 0.5 us),
// settles at 0 mA, and takes +STEP A with a 1 us edge from STEP_AT_US on; the
// bench's 5 pF is in the model's parameters. Trim pins at code 0, test low.
// Writes "time_s vout_v" every 1 ns from 1.2 us before the edge to the end.
// Plusargs: +istep=<A> +trace=<file>. Ends with $fatal when ready has not
// come 5 us before the edge.
`timescale 1ns / 1ps

module model_step;
  localparam real StepAtUs = 40.0;   // edge start
  localparam real RunEndUs = 60.0;   // 20 us after it, as the transistor bench
  localparam real EdgeUs   = 1.0;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  real iload_a = 0.0, istep_a, vout_v;
  logic pg, ready, fault, en_bias, en_amp, en_pass;
  string trace;
  integer fd;

  ldo_model dut (
      .clk(clk), .rst_n(rst_n), .en(en),
      .test(1'b0), .trim_vout(6'd0), .trim_uv(3'd0), .trim_ov(3'd0),
      .iload_a(iload_a), .gterm_s(0.0), .vterm_v(0.0),
      .vout_v(vout_v), .pg(pg), .ready(ready), .fault(fault),
      .en_bias(en_bias), .en_amp(en_amp), .en_pass(en_pass),
      .svf(), .svc(), .suv(), .sov()
  );

  always #50 clk = ~clk;

  initial begin
    if (!$value$plusargs("istep=%f", istep_a)) $fatal(1, "model_step: no +istep");
    if (!$value$plusargs("trace=%s", trace)) $fatal(1, "model_step: no +trace");
    fd = $fopen(trace, "w");
    if (fd == 0) $fatal(1, "model_step: cannot write %s", trace);
    #200 rst_n = 1'b1;
    #300 en = 1'b1;
    #((StepAtUs - 5.0) * 1000.0 - 500.0);
    if (!ready || fault) $fatal(1, "model_step: not ready 5 us before the edge");
  end

  // the load: flat, then a 1 us ramp, updated every 0.1 ns (the model's
  // step), so that it lags the ramp by no more; VOUT written every 1 ns
  integer tick = 0;
  always #0.1 begin
    tick = tick + 1;
    if ($realtime >= (StepAtUs + EdgeUs) * 1000.0) iload_a = istep_a;
    else if ($realtime > StepAtUs * 1000.0)
      iload_a = istep_a * ($realtime - StepAtUs * 1000.0) / (EdgeUs * 1000.0);
    else iload_a = 0.0;
    if (tick % 10 == 0 && $realtime >= (StepAtUs - 1.2) * 1000.0)
      $fwrite(fd, "%.9e %.9e\n", $realtime * 1e-9, vout_v);
    if ($realtime >= RunEndUs * 1000.0) begin
      $fclose(fd);
      $finish;
    end
  end
endmodule
