// -----------------------------------------------------------------------------
// tb_ldo_seq.sv  self-checking test of the ldo_seq sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_ldo_seq;

  // stimulus and outputs
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, pg = 1'b0, test = 1'b0;
  logic [5:0] trim_vout = '0;
  logic [2:0] trim_uv = '0, trim_ov = '0;
  logic en_bias, en_amp, en_pass, ready, fault;
  logic [7:0] svf, svc, suv, sov;
  logic clk_run = 1'b1;

  ldo_seq dut (
    .clk, .rst_n, .en, .pg, .test, .trim_vout, .trim_uv, .trim_ov,
    .en_bias, .en_amp, .en_pass, .ready, .fault, .svf, .svc, .suv, .sov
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
  int bias_fall, amp_fall, lines_change;
  always @(svf or svc or suv or sov) lines_change = cyc;
  always @(posedge en_bias) bias_rise  = cyc;
  always @(posedge en_amp)  amp_rise   = cyc;
  always @(posedge en_pass) pass_rise  = cyc;
  always @(posedge ready)   ready_rise = cyc;
  always @(posedge fault)   fault_rise = cyc;
  always @(negedge en_bias) bias_fall  = cyc;
  always @(negedge en_amp)  amp_fall   = cyc;

  task automatic clear_log();
    bias_rise = -1; amp_rise = -1; pass_rise = -1; ready_rise = -1;
    fault_rise = -1; bias_fall = -1; amp_fall = -1; lines_change = -1;
  endtask

  // known outputs
  // Sampled just before every edge once the first edge after reset is past.
  // Hazard: Icarus 13 $isunknown misreports known vectors; use ^v === x.
  // Each select group must have exactly one line high at the same samples.
  int  unknown = 0, not_one_hot = 0;
  bit  watch_known = 1'b0;
  string first_not_one_hot = "";
  always @(posedge clk) begin
    if (watch_known && (^{en_bias, en_amp, en_pass, ready, fault, svf, svc, suv, sov}) === 1'bx)
      unknown = unknown + 1;
    if (watch_known && !(ones(svf) == 1 && ones(svc) == 1 && ones(suv) == 1 && ones(sov) == 1)) begin
      not_one_hot = not_one_hot + 1;
      if (first_not_one_hot == "") first_not_one_hot = $sformatf(" first before edge %0d: %s", cyc + 1, lines_text());
    end
    if (!rst_n) watch_known = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // select lines, from the datasheet's tables rather than the RTL:
  // VOUT code c gives t = c + 32 in 0..63, svf[t mod 8] and svc[t div 8];
  // UV (OV) code u gives suv[u + 4] (sov[o + 4])
  function automatic int ones(input logic [7:0] v);
    int n = 0;
    for (int i = 0; i < 8; i++) if (v[i] === 1'b1) n = n + 1;
    return n;
  endfunction

  function automatic logic [31:0] lines_for(input int c, input int u, input int o);
    logic [7:0] f, k, lu, lo;
    f  = 8'b0000_0001 << ((c + 32) % 8);
    k  = 8'b0000_0001 << ((c + 32) / 8);
    lu = 8'b0000_0001 << (u + 4);
    lo = 8'b0000_0001 << (o + 4);
    return {f, k, lu, lo};
  endfunction

  function automatic logic [31:0] lines();
    return {svf, svc, suv, sov};
  endfunction

  function automatic string lines_text();
    return $sformatf("svf=%b svc=%b suv=%b sov=%b", svf, svc, suv, sov);
  endfunction

  localparam logic [31:0] Code0 = {8'b0000_0001, 8'b0001_0000, 8'b0001_0000, 8'b0001_0000};

  // the ends of every range, written out: VOUT +31 is svf7 svc7, VOUT -32
  // svf0 svc0; UV (OV) +3 is line 7, -4 line 0
  localparam logic [31:0] TopVoutTopUvBottomOv =
      {8'b1000_0000, 8'b1000_0000, 8'b1000_0000, 8'b0000_0001};
  localparam logic [31:0] BottomVoutBottomUvTopOv =
      {8'b0000_0001, 8'b0000_0001, 8'b0000_0001, 8'b1000_0000};

  // the trim pins, in two's complement
  task automatic set_codes(input int c, input int u, input int o);
    trim_vout = c[5:0];
    trim_uv   = u[2:0];
    trim_ov   = o[2:0];
  endtask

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

  function automatic string phase_text();
    return $sformatf("%s; %s", outs(), lines_text());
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

  int p, t0, mismatches;
  string first_mismatch;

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
    check("reset: select lines at code 0 (svf0 svc4 suv4 sov4) from the first edge with rst_n low",
          lines() === Code0, lines_text());
    #29;
    rst_n = 1'b1;
    edges(5);
    #1;
    check("reset: OFF after release with en low",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());
    check("reset: select lines at code 0 after release", lines() === Code0, lines_text());

    // -------------------------------------------------------------------
    // normal wake-up, pg already high (balanced terminations), trimmed:
    // VOUT +31 (the top), UV +3 (the top), OV -4 (the bottom)
    pg = 1'b1;
    set_codes(31, 3, -4);
    wake_and_check("wake, pg high early", 3);
    check("trim: codes taken as en_bias rises, lines one edge later",
          lines_change == bias_rise + 1 && lines() === lines_for(31, 3, -4),
          $sformatf("en_bias at %0d, lines changed at %0d; %s", bias_rise, lines_change, lines_text()));
    check("decode: VOUT +31, UV +3, OV -4 give svf7 svc7 suv7 sov0",
          lines() === TopVoutTopUvBottomOv, lines_text());

    // pins changed while READY: the lines hold
    clear_log();
    mid();
    set_codes(-32, -4, 3);
    edges(30);
    #1;
    check("trim: pin change in READY leaves the lines at the latched codes",
          lines_change < 0 && lines() === lines_for(31, 3, -4) && ready === 1'b1, phase_text());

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
    #1;
    check("trim: lines back to code 0 two edges after en_bias falls",
          lines_change == bias_fall + 2 && lines() === Code0,
          $sformatf("en_bias fell at %0d, lines changed at %0d; %s", bias_fall, lines_change, lines_text()));

    // -------------------------------------------------------------------
    // pg glitch after the ignore window restarts the four samples
    wake_and_check("wake again", 3);
    check("trim: the pins changed in READY are taken at the next wake-up",
          lines_change == bias_rise + 1 && lines() === lines_for(-32, -4, 3),
          $sformatf("en_bias at %0d, lines changed at %0d; %s", bias_rise, lines_change, lines_text()));
    check("decode: VOUT -32, UV -4, OV +3 give svf0 svc0 suv0 sov7",
          lines() === BottomVoutBottomUvTopOv, lines_text());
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
    // every code: a wake-up to BIAS with the pins set, the lines two edges
    // after en_bias rises, then power-down; VOUT codes -32..31, UV and OV
    // through -4..3 beside them (UV and OV in opposite orders)
    power_down();
    mismatches = 0;
    first_mismatch = "";
    for (int c = -32; c <= 31; c++) begin
      int u, o;
      u = ((c + 32) % 8) - 4;
      o = 3 - ((c + 32) % 8);
      set_codes(c, u, o);
      clear_log();
      mid();
      en = 1'b1;
      @(posedge en_bias);
      edges(2);
      #1;
      if (lines() !== lines_for(c, u, o)) begin
        mismatches = mismatches + 1;
        if (first_mismatch == "")
          first_mismatch = $sformatf(", first at codes %0d %0d %0d: %s", c, u, o, lines_text());
      end
      en = 1'b0;
      edges(4);
    end
    check("decode: every VOUT code and every UV and OV code gives its lines",
          mismatches == 0, $sformatf("%0d of 64 wake-ups wrong%s", mismatches, first_mismatch));
    #1;
    check("decode: code 0 again after the last power-down", lines() === Code0, lines_text());

    // -------------------------------------------------------------------
    // test state: test high before en; OFF, BIAS, AMP, then TEST with
    // en_bias and en_amp high, en_pass and ready low, held past the fault
    // time, with pg high and low
    set_codes(-9, 2, -3);
    test = 1'b1;
    pg = 1'b1;
    clear_log();
    mid();
    en = 1'b1;
    t0 = cyc;
    @(posedge en_amp);
    edges(40);
    #1;
    check("test: BIAS and AMP as usual, then TEST (bias, amp on, pass, ready, fault low)",
          bias_rise == t0 + 3 && amp_rise - bias_rise == 20
          && {en_bias, en_amp, en_pass, ready, fault} === 5'b11000 && pass_rise < 0,
          $sformatf("en after %0d, bias at %0d, amp at %0d; %s", t0, bias_rise, amp_rise, outs()));
    edges(250);
    mid();
    pg = 1'b0;
    edges(30);
    #1;
    check("test: held 280 clocks with pg high then low, no pass, no ready, no fault",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11000
          && pass_rise < 0 && ready_rise < 0 && fault_rise < 0, outs());
    check("test: the latched codes on the lines in TEST",
          lines() === lines_for(-9, 2, -3), lines_text());
    set_codes(4, -1, 1);      // pins moved in TEST: no effect
    pg = 1'b1;
    // test falls between edges: two synchroniser edges, then RELEASE
    mid();
    t0 = cyc;
    test = 1'b0;
    wait_ready(200);
    check("test: leaves on test's fall, en_pass on the 3rd edge, then ready 44 clocks later",
          pass_rise == t0 + 3 && ready_rise - pass_rise == 44
          && {en_bias, en_amp, en_pass, ready, fault} === 5'b11110,
          $sformatf("test fell after %0d, pass at %0d, ready at %0d; %s",
                    t0, pass_rise, ready_rise, outs()));
    check("test: codes held from the wake-up through TEST and RELEASE to READY",
          lines() === lines_for(-9, 2, -3), lines_text());
    mid();
    test = 1'b1;              // test raised in READY: no effect
    edges(20);
    #1;
    check("test: raised in READY, no change",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11110, outs());
    power_down();
    check("test: power-down from READY with test high, codes dropped",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000 && lines() === Code0, phase_text());

    // power-down from TEST, the pins (4, -1, 1) taken at this wake-up
    clear_log();
    mid();
    en = 1'b1;
    @(posedge en_amp);
    edges(45);
    #1;
    check("test: second wake-up in TEST with the new codes",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11000 && lines() === lines_for(4, -1, 1),
          phase_text());
    clear_log();
    mid();
    t0 = cyc;
    en = 1'b0;
    #1;
    check("test: en falling in TEST leaves pass and ready low, amp and bias for the clock",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11000, outs());
    edges(4);
    #1;
    check("test: power-down from TEST, en_amp on the next edge, en_bias on the one after",
          amp_fall == t0 + 1 && bias_fall == t0 + 2 && pass_rise < 0
          && {en_bias, en_amp, en_pass, ready, fault} === 5'b00000,
          $sformatf("en fell after %0d, amp fell at %0d, bias at %0d", t0, amp_fall, bias_fall));
    check("test: codes dropped two edges after en_bias falls",
          lines_change == bias_fall + 2 && lines() === Code0,
          $sformatf("bias fell at %0d, lines at %0d; %s", bias_fall, lines_change, lines_text()));

    // reset in TEST: everything low at once, lines at code 0 at once
    mid();
    en = 1'b1;
    @(posedge en_amp);
    edges(45);
    #30;
    rst_n = 1'b0;
    #1;
    check("test: reset in TEST, outputs low and lines at code 0 at once",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000 && lines() === Code0, phase_text());
    mid();
    test = 1'b0;
    en = 1'b0;
    rst_n = 1'b1;
    edges(5);
    set_codes(0, 0, 0);

    // -------------------------------------------------------------------
    // known outputs throughout
    check("outputs known (no x/z) at every edge after reset", unknown == 0,
          $sformatf("%0d edges with x or z", unknown));
    check("select lines one-hot in each group at every edge after reset", not_one_hot == 0,
          $sformatf("%0d edges not one-hot%s", not_one_hot, first_not_one_hot));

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
