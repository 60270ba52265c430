// -----------------------------------------------------------------------------
// tb_ldo_seq.sv  self-checking test of the ldo_seq sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_ldo_seq;

  // stimulus and outputs
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, pg = 1'b0;
  logic en_bias, en_amp, en_pass, ready, fault;
  logic clk_run = 1'b1;

  ldo_seq dut (
    .clk, .rst_n, .en, .pg,
    .en_bias, .en_amp, .en_pass, .ready, .fault
  );

  // 10 MHz clock, rising edges at 50 + 100 k ns
  // Stopping finishes a high phase, then holds the clock low.
  initial forever begin
    #50;
    if (clk_run || clk) clk = ~clk;
  end

  // edge counter
  // Blocking, so an output flopped on edge k records k.
  int cyc = 0;
  always @(posedge clk) cyc = cyc + 1;

  // output edge log
  int bias_rise, amp_rise, pass_rise, ready_rise, fault_rise;
  int bias_fall, amp_fall;
  always @(posedge en_bias) bias_rise  = cyc;
  always @(posedge en_amp)  amp_rise   = cyc;
  always @(posedge en_pass) pass_rise  = cyc;
  always @(posedge ready)   ready_rise = cyc;
  always @(posedge fault)   fault_rise = cyc;
  always @(negedge en_bias) bias_fall  = cyc;
  always @(negedge en_amp)  amp_fall   = cyc;

  task automatic clear_log();
    bias_rise = -1; amp_rise = -1; pass_rise = -1; ready_rise = -1;
    fault_rise = -1; bias_fall = -1; amp_fall = -1;
  endtask

  // known outputs
  // Sampled just before every edge once the first edge after reset is past.
  // Hazard: Icarus 13 $isunknown misreports known vectors; use ^v === x.
  int  unknown = 0;
  bit  watch_known = 1'b0;
  always @(posedge clk) begin
    if (watch_known && (^{en_bias, en_amp, en_pass, ready, fault}) === 1'bx)
      unknown = unknown + 1;
    if (!rst_n) watch_known = 1'b1;
  end

  // checks
  int passed = 0, failed = 0;
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed = passed + 1;
      $display("PASS  %s", name);
    end else begin
      failed = failed + 1;
      $display("FAIL  %s  (%s)", name, detail);
    end
  endtask

  function automatic string outs();
    return $sformatf("bias=%b amp=%b pass=%b ready=%b fault=%b",
                     en_bias, en_amp, en_pass, ready, fault);
  endfunction

  // summary, last line
  // Run with vvp -N: $stop(0) then exits with status 1, silently.
  task automatic finish();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $stop(0);
    $finish(0);
  endtask

  // helpers
  `include "clock_waits.svh"

  // wake from OFF and check order and counts; returns the en edge
  task automatic wake_and_check(input string tag, input int lead);
    int en_edge;
    clear_log();
    mid();
    en = 1'b1;
    en_edge = cyc;            // en rises between edge en_edge and the next
    wait_ready(400);
    check({tag, ": bias on 3rd edge after en"}, bias_rise == en_edge + lead,
          $sformatf("en after edge %0d, bias at %0d", en_edge, bias_rise));
    check({tag, ": amp 20 clocks after bias"}, amp_rise - bias_rise == 20,
          $sformatf("bias %0d amp %0d", bias_rise, amp_rise));
    check({tag, ": pass 40 clocks after amp"}, pass_rise - amp_rise == 40,
          $sformatf("amp %0d pass %0d", amp_rise, pass_rise));
    check({tag, ": ready 44 clocks after pass (40 ignored + 4 good)"},
          ready_rise - pass_rise == 44,
          $sformatf("pass %0d ready %0d", pass_rise, ready_rise));
    check({tag, ": all on, no fault"},
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11110, outs());
  endtask

  // power down from READY with the clock running
  task automatic power_down();
    mid();
    en = 1'b0;
    edges(4);
    #1;
  endtask

  int p, t0;

  initial begin
    clear_log();

    // -------------------------------------------------------------------
    // reset
    // rst_n low from time 0 without an edge: flops are cleared on the first
    // clock edge, as in silicon.
    @(posedge clk);
    #1;
    check("reset: all outputs low from the first edge with rst_n low",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());
    #29;
    rst_n = 1'b1;
    edges(5);
    #1;
    check("reset: OFF after release with en low",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());

    // -------------------------------------------------------------------
    // normal wake-up, pg already high (balanced terminations)
    pg = 1'b1;
    wake_and_check("wake, pg high early", 3);

    // pg drop in READY: no state change
    mid();
    pg = 1'b0;
    edges(20);
    #1;
    check("READY: pg drop keeps ready, no fault",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11110, outs());
    pg = 1'b1;

    // -------------------------------------------------------------------
    // power-down with the clock stopped
    @(negedge clk);
    clk_run = 1'b0;
    #300;
    t0 = cyc;
    en = 1'b0;
    #1;
    check("clock stopped: en_pass and ready low within 1 ns of en",
          en_pass === 1'b0 && ready === 1'b0, outs());
    check("clock stopped: amp and bias wait for the clock",
          en_amp === 1'b1 && en_bias === 1'b1, outs());
    #2000;
    check("clock stopped: nothing moves for 2 us",
          {en_bias, en_amp, en_pass, ready} === 4'b1100 && cyc == t0, outs());
    clear_log();
    clk_run = 1'b1;
    edges(1);
    #1;
    check("restart: amp falls on 1st edge, bias holds",
          en_amp === 1'b0 && en_bias === 1'b1, outs());
    edges(1);
    #1;
    check("restart: bias falls on 2nd edge (OFF)",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());
    edges(3);

    // -------------------------------------------------------------------
    // pg glitch after the ignore window restarts the four samples
    wake_and_check("wake again", 3);
    power_down();
    clear_log();
    mid();
    en = 1'b1;
    @(posedge en_pass);
    #1;
    p = pass_rise;
    while (cyc < p + 41) begin
      @(posedge clk);
      #1;
    end
    #29;
    pg = 1'b0;                // sampled low on edge p+42 only
    @(posedge clk);
    #30;
    pg = 1'b1;
    wait_ready(100);
    check("pg glitch at sample 1: ready 48 clocks after pass",
          ready_rise - pass_rise == 48,
          $sformatf("pass %0d ready %0d", pass_rise, ready_rise));

    // -------------------------------------------------------------------
    // 50 ns low pulse on en in READY, between two edges
    clear_log();
    @(posedge clk);
    #1;
    t0 = cyc;                 // pulse lies between edges t0 and t0+1
    #19;
    en = 1'b0;
    #1;
    check("en pulse: en_pass and ready low during the pulse",
          en_pass === 1'b0 && ready === 1'b0, outs());
    #49;
    en = 1'b1;
    wait_ready(400);
    check("en pulse: amp falls on the next edge", amp_fall == t0 + 1,
          $sformatf("pulse after %0d, amp fell at %0d", t0, amp_fall));
    check("en pulse: bias falls on the edge after (OFF)", bias_fall == t0 + 2,
          $sformatf("pulse after %0d, bias fell at %0d", t0, bias_fall));
    check("en pulse: wakes again from OFF, bias next edge",
          bias_rise == t0 + 3,
          $sformatf("pulse after %0d, bias rose at %0d", t0, bias_rise));
    check("en pulse: second wake in order with counts",
          amp_rise - bias_rise == 20 && pass_rise - amp_rise == 40 &&
          ready_rise - pass_rise == 44,
          $sformatf("bias %0d amp %0d pass %0d ready %0d",
                    bias_rise, amp_rise, pass_rise, ready_rise));

    // -------------------------------------------------------------------
    // fault: no pg, keeps waiting in RELEASE
    power_down();
    pg = 1'b0;
    clear_log();
    mid();
    en = 1'b1;
    @(posedge en_pass);
    #1;
    while (cyc < pass_rise + 260) begin
      @(posedge clk);
      #1;
    end
    check("no pg: fault 200 clocks after pass", fault_rise - pass_rise == 200,
          $sformatf("pass %0d fault %0d", pass_rise, fault_rise));
    check("no pg: stays in RELEASE (bias, amp, pass on, not ready)",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11101, outs());
    mid();
    pg = 1'b1;
    wait_ready(20);
    check("late pg: ready still reached, fault stays",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11111, outs());
    mid();
    en = 1'b0;
    #1;
    check("late pg: power-down clears fault at once",
          fault === 1'b0 && en_pass === 1'b0 && ready === 1'b0, outs());
    edges(4);

    // -------------------------------------------------------------------
    // reset mid-sequence (in AMP), en held high
    clear_log();
    mid();
    en = 1'b1;
    @(posedge en_amp);
    edges(10);
    #30;
    rst_n = 1'b0;
    #1;
    check("reset in AMP: all outputs low at once",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());
    edges(3);
    #1;
    check("reset in AMP: held OFF while rst_n low",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());
    clear_log();
    mid();
    t0 = cyc;
    rst_n = 1'b1;
    wait_ready(400);
    check("reset release: bias on 5th edge (reset + en synchronisers)",
          bias_rise == t0 + 5,
          $sformatf("release after %0d, bias at %0d", t0, bias_rise));
    check("reset release: wake in order with counts",
          amp_rise - bias_rise == 20 && pass_rise - amp_rise == 40 &&
          ready_rise - pass_rise == 44,
          $sformatf("bias %0d amp %0d pass %0d ready %0d",
                    bias_rise, amp_rise, pass_rise, ready_rise));

    // -------------------------------------------------------------------
    // known outputs throughout
    check("outputs known (no x/z) at every edge after reset", unknown == 0,
          $sformatf("%0d edges with x or z", unknown));

    finish();
  end

  // runaway guard
  initial begin
    #2ms;
    failed = failed + 1;
    $display("FAIL  timeout");
    finish();
  end

endmodule
