// -----------------------------------------------------------------------------
// tb_seq_bench.sv  self-checking bench of the sequencer around the real-number model
// -----------------------------------------------------------------------------
// Drives model/ldo_model.sv (which wraps rtl/ldo_seq.sv) through wake-ups into
// 90 ohm terminations, load steps at ready, a load it cannot hold, power-downs
// with the clock running and stopped, en pulses shorter than a clock period,
// trimmed wake-ups with the pins moved while ready, and the test state, in
// which VOUT is forced through 10 ohm to find the power-good trips.
// Each case prints "PASS  name  (what it saw)" or "FAIL  name  (what it saw)";
// the last line is "failures = N". The expected timing is the datasheet's
// (doc/datasheet.md, section 6), written out below, not read from the RTL.
`timescale 1ns / 1ps

module tb_seq_bench;

  // ---------------------------------------------------------------------------
  // specification
  localparam int  LeadEdges    = 3;    // en_bias on the 3rd edge after en rises
  localparam int  BiasCycles   = 20;   // en_bias to en_amp
  localparam int  AmpCycles    = 40;   // en_amp to en_pass
  localparam int  IgnoreCycles = 40;   // pg ignored after en_pass
  localparam int  GoodSamples  = 4;    // consecutive high pg samples for ready
  localparam int  PgSyncEdges  = 2;    // pg reaches the phase logic 2 edges late
  localparam int  FaultCycles  = 200;  // en_pass to fault without power-good
  localparam real TclkNs       = 100.0;

  localparam real VnomV      = 0.9;
  localparam real PgLowV     = 0.92 * VnomV;     // power-good window
  localparam real PgHighV    = 1.08 * VnomV;
  localparam real StepDevV   = 0.2;              // load step: 0.9 V +-200 mV
  localparam real StepA      = 10e-3;            // rated load, either sign
  localparam real TermS      = 1.0 / 90.0;       // one 90 ohm termination
  localparam real RailV      = 1.8;              // termination's upper rail
  localparam real HizV       = 0.1;              // high-impedance: VOUT within
                                                 // 0.1 V of the termination
  localparam real HizWaitNs  = 2000.0;           // after en falls

  // A load the macro cannot hold: VOUT shorted to ground through 10 ohm, which
  // needs 83 mA at the power-good threshold, eight times the rated source
  // current. The pass device's fitted law gives about 60 mA with its gate at
  // ground, so VOUT should sit near 0.65 V, below the window. The short is a
  // termination, so VOUT stays bounded; 10 ohm keeps its time constant with
  // 15 pF (0.15 ns) above the model's step. The overload of the fault and
  // power-good cases.
  localparam real OverTermS  = 1.0 / 10.0;

  // trim: the divider's 147 units hold FB at 98 - c/4 units from VSS, UV at
  // 105 - u/2 and OV at 92 - o/2, each trip where its tap is at VREF; so
  // VOUT scales by 98/(98 - c/4), the UV trips by 105/(105 - u/2) and the OV
  // trips by 92/(92 - o/2). The test state forces VOUT through the
  // overload's 10 ohm, whose time constant the model can step, ramped at
  // RampVPerUs.
  localparam real RatioTol   = 0.001;            // relative; a code step is 0.25% or 0.48%
  localparam real HoldTolV   = 0.0002;           // VOUT held while pins move
  localparam real RampVPerUs = 2e-3;
  localparam real SettleNs   = 10000.0;          // from ready to the VOUT reading
  localparam real PassSettleNs = 15000.0;        // from en_pass, at the range's ends

  // ---------------------------------------------------------------------------
  // stimulus and the model
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, test = 1'b0;
  logic [5:0] trim_vout = '0;
  logic [2:0] trim_uv = '0, trim_ov = '0;
  logic clk_run = 1'b1;
  real  iload_a = 0.0, gterm_s = 0.0, vterm_v = 0.0;
  real  vout_v;
  logic pg, ready, fault, en_bias, en_amp, en_pass;
  logic [7:0] svf, svc, suv, sov;

  ldo_model dut (
    .clk, .rst_n, .en, .test, .trim_vout, .trim_uv, .trim_ov, .iload_a, .gterm_s, .vterm_v,
    .vout_v, .pg, .ready, .fault, .en_bias, .en_amp, .en_pass, .svf, .svc, .suv, .sov
  );

  // 10 MHz clock, rising edges at 50 + 100 k ns
  // Stopping finishes a high phase, then holds the clock low.
  initial forever begin
    #(TclkNs / 2.0);
    if (clk_run || clk) clk = ~clk;
  end

  // edge counter; blocking, so an output flopped on edge k records k
  int cyc = 0;
  always @(posedge clk) cyc = cyc + 1;

  // ---------------------------------------------------------------------------
  // power-good as the sequencer samples it
  // pg is sampled 1 ps after each edge. Where pg changed in the edge's own
  // time step, the synchroniser may have seen either value: "maybe" is high
  // if either was high, "sure" if both were.
  logic    pg_last = 1'b0, pg_before = 1'b0;
  realtime t_pg_change = -1.0;
  localparam int MaxEdges = 1 << 16;   // 6.5 ms of edges; the guard is at 5 ms
  bit      pg_maybe[MaxEdges], pg_sure[MaxEdges];
  realtime t_edge[MaxEdges];

  function automatic bit edge_known(input int k);
    return k >= 1 && k < MaxEdges && k <= cyc;
  endfunction

  always @(pg) begin
    pg_before   = pg_last;
    pg_last     = pg;
    t_pg_change = $realtime;
  end

  always @(posedge clk) begin : sample_pg
    realtime te;
    int      k;
    te = $realtime;
    #0.001;
    k = cyc;
    if (k < MaxEdges) begin
      t_edge[k] = te;
      if (t_pg_change == te) begin
        pg_maybe[k] = (pg_before === 1'b1) || (pg === 1'b1);
        pg_sure[k]  = (pg_before === 1'b1) && (pg === 1'b1);
      end else begin
        pg_maybe[k] = (pg === 1'b1);
        pg_sure[k]  = (pg === 1'b1);
      end
    end
  end

  // ready may rise on edge r when en_pass rose on edge p, r >= p + 44
  // (40 ignored, then 4 samples), and pg was high at the samples of edges
  // r-5 .. r-2 (4 samples, 2 edges of synchroniser).
  function automatic bit pg_held(input int r, input bit sure);
    for (int j = r - PgSyncEdges - GoodSamples + 1; j <= r - PgSyncEdges; j++) begin
      if (!edge_known(j))          return 1'b0;
      if (sure  && !pg_sure[j])    return 1'b0;
      if (!sure && !pg_maybe[j])   return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic bit qualified(input int r, input int p, input bit sure);
    return p > 0 && r >= p + IgnoreCycles + GoodSamples && pg_held(r, sure);
  endfunction

  // first edge from p on at which ready is due; 0 if none up to last
  function automatic int first_qualified(input int p, input int last, input bit sure);
    for (int r = p + IgnoreCycles + GoodSamples; r <= last; r++)
      if (qualified(r, p, sure)) return r;
    return 0;
  endfunction

  // ---------------------------------------------------------------------------
  // monitor: every rise of ready against the power-good samples
  // Early: ready rose where pg had not been held (or off an edge, or without
  // en_pass). Late: after an edge at which pg had surely been held, ready is
  // still low with en_pass high.
  int mon_pass = 0;              // edge of en_pass's latest rise
  int mon_rises = 0, mon_early = 0, mon_late = 0;
  string mon_note = "";

  always @(posedge en_pass) mon_pass = cyc;

  always @(posedge ready) begin : ready_rise_check
    int r;
    r = cyc;
    #0.002;
    mon_rises = mon_rises + 1;
    if (!(edge_known(r) && $realtime - 0.002 - t_edge[r] < 0.0005)
        || en_pass !== 1'b1 || !qualified(r, mon_pass, 1'b0)) begin
      mon_early = mon_early + 1;
      if (mon_note == "")
        mon_note = $sformatf("ready rose at edge %0d, en_pass at %0d, pg not held", r, mon_pass);
    end
  end

  always @(posedge clk) begin : ready_late_check
    int k;
    #0.002;
    k = cyc;
    if (en_pass === 1'b1 && ready !== 1'b1 && en === 1'b1
        && qualified(k, mon_pass, 1'b1)) begin
      mon_late = mon_late + 1;
      if (mon_note == "")
        mon_note = $sformatf("ready low after edge %0d, pg held since en_pass at %0d", k, mon_pass);
    end
  end

  // ---------------------------------------------------------------------------
  // output edge log, by edge number
  int bias_rise, amp_rise, pass_rise, ready_rise, fault_rise;
  int bias_fall, amp_fall, pass_fall, ready_fall, fault_fall;
  int pg_rises, pg_falls;
  always @(posedge en_bias) bias_rise  = cyc;
  always @(posedge en_amp)  amp_rise   = cyc;
  always @(posedge en_pass) pass_rise  = cyc;
  always @(posedge ready)   ready_rise = cyc;
  always @(posedge fault)   fault_rise = cyc;
  always @(negedge en_bias) bias_fall  = cyc;
  always @(negedge en_amp)  amp_fall   = cyc;
  always @(negedge en_pass) pass_fall  = cyc;
  always @(negedge ready)   ready_fall = cyc;
  always @(negedge fault)   fault_fall = cyc;
  always @(posedge pg)      pg_rises   = pg_rises + 1;
  always @(negedge pg)      pg_falls   = pg_falls + 1;

  task automatic clear_log();
    bias_rise = -1; amp_rise = -1; pass_rise = -1; ready_rise = -1; fault_rise = -1;
    bias_fall = -1; amp_fall = -1; pass_fall = -1; ready_fall = -1; fault_fall = -1;
    pg_rises = 0; pg_falls = 0;
  endtask

  // select lines: exactly one high in each group at every edge from the
  // first edge after reset is released
  int  lines_bad = 0, lines_seen = 0;
  bit  lines_watch = 1'b0;
  string lines_note = "";

  function automatic int ones(input logic [7:0] v);
    int n = 0;
    for (int i = 0; i < 8; i++) if (v[i] === 1'b1) n = n + 1;
    return n;
  endfunction

  function automatic string lines_text();
    return $sformatf("svf %b svc %b suv %b sov %b", svf, svc, suv, sov);
  endfunction

  always @(posedge clk) begin
    #0.001;
    if (lines_watch) begin
      lines_seen = lines_seen + 1;
      if (!(ones(svf) == 1 && ones(svc) == 1 && ones(suv) == 1 && ones(sov) == 1)) begin
        lines_bad = lines_bad + 1;
        if (lines_note == "") lines_note = $sformatf(", first at edge %0d: %s", cyc, lines_text());
      end
    end
  end

  // the lines that codes c, u, o give: t = c + 32 raises svf[t mod 8] and
  // svc[t div 8]; suv[u + 4], sov[o + 4]
  function automatic logic [31:0] lines_for(input int c, input int u, input int o);
    return {8'b0000_0001 << ((c + 32) % 8), 8'b0000_0001 << ((c + 32) / 8),
            8'b0000_0001 << (u + 4), 8'b0000_0001 << (o + 4)};
  endfunction

  task automatic set_codes(input int c, input int u, input int o);
    trim_vout = c[5:0];
    trim_uv   = u[2:0];
    trim_ov   = o[2:0];
  endtask

  // VOUT at power-good's latest edges
  real v_pg_fell = -1.0, v_pg_rose = -1.0;
  always @(negedge pg) v_pg_fell = vout_v;
  always @(posedge pg) v_pg_rose = vout_v;

  // order at each rise: what is already on, what is still off
  logic [3:0] at_bias, at_amp, at_pass;   // {en_bias, en_amp, en_pass, ready}
  always @(posedge en_bias) #0.001 at_bias = {en_bias, en_amp, en_pass, ready};
  always @(posedge en_amp)  #0.001 at_amp  = {en_bias, en_amp, en_pass, ready};
  always @(posedge en_pass) #0.001 at_pass = {en_bias, en_amp, en_pass, ready};

  // VOUT extremes while watched
  real vmin, vmax;
  bit  watch_v = 1'b0;
  always @(vout_v) if (watch_v) begin
    if (vout_v < vmin) vmin = vout_v;
    if (vout_v > vmax) vmax = vout_v;
  end

  task automatic watch_start();
    vmin = vout_v;
    vmax = vout_v;
    watch_v = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // checks
  int passed = 0, failed = 0;
  task automatic check(input string name, input bit ok, input string saw);
    if (ok) begin
      passed = passed + 1;
      $display("PASS  %s  (%s)", name, saw);
    end else begin
      failed = failed + 1;
      $display("FAIL  %s  (%s)", name, saw);
    end
  endtask

  function automatic string outs();
    return $sformatf("bias %b amp %b pass %b ready %b fault %b pg %b, VOUT %.3f V",
                     en_bias, en_amp, en_pass, ready, fault, pg, vout_v);
  endfunction

  function automatic bit in_window(input real v);
    return v >= PgLowV && v <= PgHighV;
  endfunction

  // closing line; run with vvp -N
  task automatic finish();
    $display("%0d checks, %0d passed", passed + failed, passed);
    $display("failures = %0d", failed);
    $finish(0);
  endtask

  // ---------------------------------------------------------------------------
  // helpers
  `include "clock_waits.svh"

  task automatic wait_pass(input int limit);
    for (int i = 0; i < limit && en_pass !== 1'b1; i++) @(posedge clk);
    #1;
  endtask

  task automatic terminate(input real g, input real v);
    gterm_s = g;
    vterm_v = v;
  endtask

  // the termination voltage ramped at RampVPerUs, in 10 ns steps
  task automatic ramp_vterm(input real to_v);
    real from_v;
    int  n;
    from_v = vterm_v;
    n = $rtoi((to_v > from_v ? to_v - from_v : from_v - to_v) / (RampVPerUs * 0.01)) + 1;
    for (int i = 1; i <= n; i++) begin
      #10;
      vterm_v = from_v + (to_v - from_v) * i / n;
    end
  endtask

  // a settled VOUT at a code: wake with no termination and no load, read
  // VOUT SettleNs after ready
  task automatic trimmed_wake(input string tag, input int c, input int u, input int o,
                              output real v);
    int e;
    set_codes(c, u, o);
    wake(e);
    check_wake(tag, e);
    #(SettleNs);
    v = vout_v;
    check($sformatf("%s: select lines for codes %0d, %0d, %0d", tag, c, u, o),
          {svf, svc, suv, sov} === lines_for(c, u, o), lines_text());
  endtask

  // a settled VOUT at an end of the VOUT range, read PassSettleNs after
  // en_pass: the ideal ladder puts code -32 under the UV trip and +31 at the
  // OV trip, so the wake-up may end in fault rather than ready. The lines
  // are also checked against want, written out by the caller.
  task automatic end_wake(input string tag, input int c, input int u, input int o,
                          input logic [31:0] want, output real v);
    int e;
    set_codes(c, u, o);
    clear_log();
    mid();
    en = 1'b1;
    e = cyc;
    wait_pass(400);
    check({tag, ": en_bias, en_amp, en_pass in order with their counts"},
          bias_rise == e + LeadEdges && amp_rise - bias_rise == BiasCycles
          && pass_rise - amp_rise == AmpCycles,
          $sformatf("en rose after edge %0d, en_bias at %0d, en_amp at %0d, en_pass at %0d",
                    e, bias_rise, amp_rise, pass_rise));
    #(PassSettleNs);
    v = vout_v;
    check($sformatf("%s: select lines for codes %0d, %0d, %0d", tag, c, u, o),
          {svf, svc, suv, sov} === lines_for(c, u, o) && {svf, svc, suv, sov} === want,
          lines_text());
  endtask

  // a 1 us edge in 100 steps, as the transistor load-step bench
  task automatic ramp_load(input real from_a, input real to_a);
    for (int i = 1; i <= 100; i++) begin
      #10;
      iload_a = from_a + (to_a - from_a) * i / 100.0;
    end
  endtask

  // wake from OFF; returns the edge after which en rose
  task automatic wake(output int en_edge);
    clear_log();
    mid();
    en = 1'b1;
    en_edge = cyc;
    wait_ready(400);
  endtask

  // order and counts of one wake-up, power-good held early
  task automatic check_wake(input string tag, input int en_edge);
    int r_early, r_late;
    check({tag, ": en_bias on the 3rd edge after en rises"},
          bias_rise == en_edge + LeadEdges,
          $sformatf("en rose after edge %0d, en_bias at %0d", en_edge, bias_rise));
    check({tag, ": en_amp 20 clocks after en_bias"},
          bias_rise > 0 && amp_rise - bias_rise == BiasCycles,
          $sformatf("en_bias at %0d, en_amp at %0d", bias_rise, amp_rise));
    check({tag, ": en_pass 40 clocks after en_amp"},
          amp_rise > 0 && pass_rise - amp_rise == AmpCycles,
          $sformatf("en_amp at %0d, en_pass at %0d", amp_rise, pass_rise));
    check({tag, ": order, each enable rises alone after the one before"},
          at_bias == 4'b1000 && at_amp == 4'b1100 && at_pass == 4'b1110
          && bias_fall < bias_rise && amp_fall < bias_rise,
          $sformatf("at en_bias %b, at en_amp %b, at en_pass %b (bias amp pass ready), falls %0d %0d",
                    at_bias, at_amp, at_pass, bias_fall, amp_fall));
    r_early = first_qualified(pass_rise, cyc, 1'b0);
    r_late  = first_qualified(pass_rise, cyc, 1'b1);
    check({tag, ": ready on the first edge after qualified power-good"},
          pass_rise > 0 && ready_rise > 0 && r_early > 0
          && ready_rise >= r_early && (r_late == 0 || ready_rise <= r_late),
          $sformatf("en_pass at %0d, ready at %0d, due at %0d..%0d", pass_rise,
                    ready_rise, r_early, r_late));
    check({tag, ": all on, no fault, VOUT in the power-good window at ready"},
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11110 && in_window(vout_v),
          outs());
  endtask

  // power-down with the clock running, from READY; with a termination,
  // VOUT must follow it once the pass devices are off
  task automatic power_down_running(input string tag);
    int      t0;
    realtime t_fall;
    clear_log();
    mid();
    t0 = cyc;
    en = 1'b0;
    t_fall = $realtime;
    #1;
    check({tag, ": en_pass and ready fall with en, before a clock edge"},
          en_pass === 1'b0 && ready === 1'b0 && en_amp === 1'b1 && en_bias === 1'b1
          && cyc == t0, outs());
    edges(3);
    #1;
    check({tag, ": en_amp falls on the next edge, en_bias on the one after"},
          amp_fall == t0 + 1 && bias_fall == t0 + 2
          && {en_bias, en_amp, en_pass, ready, fault} === 5'b00000,
          $sformatf("en fell after edge %0d, en_amp fell at %0d, en_bias at %0d",
                    t0, amp_fall, bias_fall));
    if (gterm_s == 0.0) return;
    #(t_fall + HizWaitNs - $realtime);
    check($sformatf("%s: VOUT high-impedance, within %.1f V of the termination's %.1f V %0.0f ns after en falls",
                    tag, HizV, vterm_v, HizWaitNs),
          vout_v >= vterm_v - HizV && vout_v <= vterm_v + HizV, outs());
  endtask

  // ---------------------------------------------------------------------------
  int      e, t0, p, k;
  realtime t_fall;
  real     v_code0, v_mid, v_top, v_bottom, v_held;
  real     uv_trip[2], ov_trip[2];

  initial begin
    clear_log();
    terminate(TermS, 0.0);

    // reset, released between edges
    edges(2);
    #30;
    rst_n = 1'b1;
    edges(5);
    #1;
    check("reset: all outputs low after release with en low",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());
    check("reset: select lines at code 0 (svf0, svc4, suv4, sov4)",
          {svf, svc, suv, sov} === lines_for(0, 0, 0), lines_text());
    lines_watch = 1'b1;

    // -------------------------------------------------------------------
    // wake-up sourcing 10 mA into 90 ohm to ground, power-down running
    wake(e);
    check_wake("wake, 90 ohm to 0 V", e);
    power_down_running("power-down, 90 ohm to 0 V, clock running");

    // -------------------------------------------------------------------
    // wake-up sinking 10 mA from 90 ohm to 1.8 V, power-down running
    terminate(TermS, RailV);
    edges(2);
    wake(e);
    check_wake("wake, 90 ohm to 1.8 V", e);
    power_down_running("power-down, 90 ohm to 1.8 V, clock running");

    // -------------------------------------------------------------------
    // power-down with the clock stopped, 90 ohm to 1.8 V
    edges(2);
    wake(e);
    check_wake("wake before a stopped clock", e);
    clear_log();
    @(negedge clk);
    clk_run = 1'b0;
    #300;
    t0 = cyc;
    en = 1'b0;
    t_fall = $realtime;
    #1;
    check("clock stopped: en_pass and ready low within 1 ns of en, no edge",
          en_pass === 1'b0 && ready === 1'b0 && cyc == t0, outs());
    check("clock stopped: en_amp and en_bias wait for the clock",
          en_amp === 1'b1 && en_bias === 1'b1, outs());
    #(t_fall + HizWaitNs - $realtime);
    check("clock stopped: VOUT high-impedance, towards 1.8 V without an edge",
          cyc == t0 && vout_v >= RailV - HizV && vout_v <= RailV + HizV,
          $sformatf("%0d edges since en fell; %s", cyc - t0, outs()));
    clk_run = 1'b1;
    edges(1);
    #1;
    check("clock restarted: en_amp falls on the 1st edge, en_bias holds",
          en_amp === 1'b0 && en_bias === 1'b1, outs());
    edges(1);
    #1;
    check("clock restarted: en_bias falls on the 2nd edge",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());

    // -------------------------------------------------------------------
    // a 50 ns low pulse on en in READY, between two edges
    terminate(TermS, 0.0);
    edges(2);
    wake(e);
    clear_log();
    @(posedge clk);
    #1;
    t0 = cyc;
    #19;
    en = 1'b0;
    #1;
    check("en low 50 ns between edges: en_pass and ready low during the pulse",
          en_pass === 1'b0 && ready === 1'b0, outs());
    #49;
    en = 1'b1;
    wait_ready(400);
    check("en low 50 ns between edges: full power-down, en_amp then en_bias, then OFF",
          amp_fall == t0 + 1 && bias_fall == t0 + 2 && bias_rise == t0 + LeadEdges,
          $sformatf("pulse after edge %0d: en_amp fell at %0d, en_bias fell at %0d, rose at %0d",
                    t0, amp_fall, bias_fall, bias_rise));
    check_wake("wake after the 50 ns pulse", t0);

    // a 50 ns low pulse on en across an edge: that edge samples en low, so
    // the new wake-up starts one edge later
    clear_log();
    @(posedge clk);
    #1;
    t0 = cyc;
    #79;
    en = 1'b0;
    #50;
    en = 1'b1;
    wait_ready(400);
    check("en low 50 ns across an edge: full power-down, then a wake-up one edge later",
          amp_fall == t0 + 1 && bias_fall == t0 + 2 && bias_rise == t0 + LeadEdges + 1,
          $sformatf("pulse from 20 ns before edge %0d: en_amp fell at %0d, en_bias fell at %0d, rose at %0d",
                    t0 + 1, amp_fall, bias_fall, bias_rise));
    check_wake("wake after the pulse across an edge", t0 + 1);

    // -------------------------------------------------------------------
    // en high pulses shorter than a clock period, in OFF: the RTL ignores
    // them, since the synchroniser's first flop is cleared by en's fall
    // before a second edge can pass it on
    power_down_running("power-down before the short high pulses");
    edges(3);
    clear_log();
    mid();
    #10;
    en = 1'b1;                // 40 .. 90 ns after an edge, no edge inside
    #50;
    en = 1'b0;
    edges(30);
    #1;
    check("en high 50 ns between edges: ignored, every output stays low",
          bias_rise < 0 && amp_rise < 0 && pass_rise < 0 && ready_rise < 0 && fault_rise < 0
          && {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());
    clear_log();
    mid();
    #40;
    en = 1'b1;                // 70 ns after an edge to 30 ns after the next
    #60;
    en = 1'b0;
    edges(30);
    #1;
    check("en high 60 ns across an edge: ignored, every output stays low",
          bias_rise < 0 && amp_rise < 0 && pass_rise < 0 && ready_rise < 0 && fault_rise < 0
          && {en_bias, en_amp, en_pass, ready, fault} === 5'b00000, outs());

    // -------------------------------------------------------------------
    // load steps at ready, no termination: 0 to +10 mA and 0 to -10 mA with
    // 1 us edges from 0.1 us after ready, held 12 us (the settling limit is
    // 10 us), back to 0 mA and 8 us more
    terminate(0.0, 0.0);
    for (int s = 0; s < 2; s++) begin
      real istep;
      string tag;
      istep = (s == 0) ? StepA : -StepA;
      tag = (s == 0) ? "load step 0 to +10 mA at ready" : "load step 0 to -10 mA at ready";
      wake(e);
      check({tag, ": ready reached"}, ready === 1'b1, outs());
      clear_log();
      #99;
      watch_start();
      ramp_load(0.0, istep);
      #12000;
      ramp_load(istep, 0.0);
      #8000;
      watch_v = 1'b0;
      check({tag, ": VOUT within 0.9 V +-200 mV"},
            vmin >= VnomV - StepDevV && vmax <= VnomV + StepDevV,
            $sformatf("VOUT from %.3f to %.3f V", vmin, vmax));
      check({tag, ": ready stays high"}, ready === 1'b1 && ready_fall < 0, outs());
      power_down_running({tag, ", then power-down"});
      edges(2);
    end

    // -------------------------------------------------------------------
    // power-good lost inside the qualification window: the 10 ohm short for
    // 2 us, from 10 clocks before power-good stops being ignored (or from
    // power-good's rise, if later)
    terminate(0.0, 0.0);
    clear_log();
    mid();
    en = 1'b1;
    wait_pass(400);
    p = pass_rise;
    while (cyc < p + IgnoreCycles - 10 || (pg !== 1'b1 && cyc < p + IgnoreCycles + 2))
      @(posedge clk);
    #30;
    k = cyc;
    check("overload in the window: power-good high before it, inside the window",
          pg === 1'b1 && k < p + IgnoreCycles + 2,
          $sformatf("en_pass at %0d, overload after edge %0d; %s", p, k, outs()));
    terminate(OverTermS, 0.0);
    #2000;
    check("overload in the window: power-good falls, no ready",
          pg_falls > 0 && ready !== 1'b1,
          $sformatf("%0d pg falls; %s", pg_falls, outs()));
    terminate(0.0, 0.0);
    wait_ready(400);
    check("overload in the window: ready later than 44 clocks, on qualified power-good",
          ready_rise > p + IgnoreCycles + GoodSamples
          && ready_rise >= first_qualified(p, cyc, 1'b0)
          && (first_qualified(p, cyc, 1'b1) == 0 || ready_rise <= first_qualified(p, cyc, 1'b1)),
          $sformatf("en_pass at %0d, ready at %0d, due at %0d..%0d", p, ready_rise,
                    first_qualified(p, cyc, 1'b0), first_qualified(p, cyc, 1'b1)));
    power_down_running("power-down after the overload");

    // -------------------------------------------------------------------
    // fault: the 10 ohm short from en_pass on, power-good never comes
    edges(2);
    clear_log();
    mid();
    en = 1'b1;
    wait_pass(400);
    terminate(OverTermS, 0.0);
    // power-good is counted from the short on: before release VOUT still
    // floats where the last power-down left it, and may sit in the window
    pg_rises = 0;
    p = pass_rise;
    while (cyc < p + FaultCycles + 60) @(posedge clk);
    #1;
    check("overload from release: fault 200 clocks after en_pass",
          fault_rise == p + FaultCycles,
          $sformatf("en_pass at %0d, fault at %0d, VOUT %.3f V", p, fault_rise, vout_v));
    check("overload from release: keeps waiting (bias, amp, pass on, not ready), pg never high",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11101 && pg_rises == 0
          && pg === 1'b0 && pass_fall < 0, outs());
    terminate(0.0, 0.0);
    wait_ready(400);
    check("overload removed: ready on qualified power-good, fault stays",
          {en_bias, en_amp, en_pass, ready, fault} === 5'b11111, outs());
    mid();
    en = 1'b0;
    #1;
    check("power-down clears fault with en_pass and ready, before a clock edge",
          fault === 1'b0 && en_pass === 1'b0 && ready === 1'b0, outs());
    edges(4);

    // -------------------------------------------------------------------
    // trim: VOUT at code 0 and at +15; the pins moved to the bottom code
    // -32 while ready, taken at the next wake-up; then the top code +31;
    // no termination, no load
    edges(2);
    terminate(0.0, 0.0);
    iload_a = 0.0;
    trimmed_wake("trim, code 0", 0, 0, 0, v_code0);
    power_down_running("power-down at code 0");
    edges(2);
    trimmed_wake("trim, VOUT +15", 15, 0, 0, v_mid);
    check("trim, VOUT +15: VOUT x 98/94.25 of code 0's",
          v_mid / v_code0 > (98.0 / 94.25) * (1.0 - RatioTol)
          && v_mid / v_code0 < (98.0 / 94.25) * (1.0 + RatioTol),
          $sformatf("%.5f V against %.5f V at code 0: ratio %.5f, wanted %.5f",
                    v_mid, v_code0, v_mid / v_code0, 98.0 / 94.25));
    clear_log();
    mid();
    set_codes(-32, -4, 3);    // pins moved while ready
    #10000;
    v_held = vout_v;
    check("trim: pins moved while ready, lines and VOUT held at +15",
          {svf, svc, suv, sov} === lines_for(15, 0, 0) && ready === 1'b1 && ready_fall < 0
          && v_held > v_mid - HoldTolV && v_held < v_mid + HoldTolV,
          $sformatf("VOUT %.5f V, %.5f V before; %s", v_held, v_mid, lines_text()));
    power_down_running("power-down at code +15");
    edges(2);
    #1;
    check("trim: code 0 on the lines two edges after en_bias falls",
          {svf, svc, suv, sov} === lines_for(0, 0, 0), lines_text());
    edges(2);
    end_wake("trim, VOUT -32 taken at the next wake-up", -32, -4, 3,
             {8'b0000_0001, 8'b0000_0001, 8'b0000_0001, 8'b1000_0000}, v_bottom);
    check("trim, VOUT -32: VOUT x 98/106 of code 0's",
          v_bottom / v_code0 > (98.0 / 106.0) * (1.0 - RatioTol)
          && v_bottom / v_code0 < (98.0 / 106.0) * (1.0 + RatioTol),
          $sformatf("%.5f V against %.5f V at code 0: ratio %.5f, wanted %.5f",
                    v_bottom, v_code0, v_bottom / v_code0, 98.0 / 106.0));
    power_down_running("power-down at code -32");
    edges(2);
    end_wake("trim, VOUT +31", 31, 3, -4,
             {8'b1000_0000, 8'b1000_0000, 8'b1000_0000, 8'b0000_0001}, v_top);
    check("trim, VOUT +31: VOUT x 98/90.25 of code 0's",
          v_top / v_code0 > (98.0 / 90.25) * (1.0 - RatioTol)
          && v_top / v_code0 < (98.0 / 90.25) * (1.0 + RatioTol),
          $sformatf("%.5f V against %.5f V at code 0: ratio %.5f, wanted %.5f",
                    v_top, v_code0, v_top / v_code0, 98.0 / 90.25));
    power_down_running("power-down at code +31");

    // -------------------------------------------------------------------
    // test state: at code 0, then at UV +3 and OV -4, the wake-up holds in
    // TEST after AMP; VOUT forced through 10 ohm from before en rises, as a
    // tester's force is connected first, at 0.90 V, inside the window at
    // both codes' hysteresis (UV +3 raises the undervoltage rise to about
    // 0.867 V, OV -4 lowers the overvoltage fall to about 0.923 V); ramped
    // down through the undervoltage trip, back to 0.90 V, and up through
    // the overvoltage trip
    for (int m = 0; m < 2; m++) begin
      string tag;
      tag = (m == 0) ? "test, code 0" : "test, UV +3 and OV -4";
      edges(2);
      set_codes(0, m ? 3 : 0, m ? -4 : 0);
      test = 1'b1;
      terminate(OverTermS, 0.90);
      #3000;
      clear_log();
      mid();
      en = 1'b1;
      e = cyc;
      for (int i = 0; i < 200 && en_amp !== 1'b1; i++) @(posedge clk);
      edges(AmpCycles + 5);
      #1;
      check({tag, ": BIAS, AMP, then held in TEST: en_bias, en_amp on, en_pass, ready low"},
            bias_rise == e + LeadEdges && amp_rise - bias_rise == BiasCycles
            && {en_bias, en_amp, en_pass, ready, fault} === 5'b11000 && pass_rise < 0, outs());
      #3000;
      check({tag, ": power-good on in TEST, VOUT forced to 0.90 V"},
            pg === 1'b1 && vout_v > 0.899 && vout_v < 0.901, outs());
      ramp_vterm(0.82);
      #2000;
      uv_trip[m] = v_pg_fell;
      terminate(OverTermS, 0.90);
      #3000;
      ramp_vterm(0.98);
      #2000;
      ov_trip[m] = v_pg_fell;
      terminate(OverTermS, 0.90);
      #3000;
      check({tag, ": both trips seen, power-good high again at 0.90 V, still in TEST"},
            pg_falls == 2 && pg === 1'b1 && en_pass === 1'b0 && ready === 1'b0 && pass_rise < 0
            && {svf, svc, suv, sov} === lines_for(0, m ? 3 : 0, m ? -4 : 0),
            $sformatf("%0d pg falls, UV trip %.4f V, OV trip %.4f V; %s",
                      pg_falls, uv_trip[m], ov_trip[m], outs()));
      if (m == 0) begin
        // power-down from TEST, VOUT still forced
        clear_log();
        mid();
        t0 = cyc;
        en = 1'b0;
        #1;
        check("test: en falls in TEST, en_pass and ready stay low",
              en_pass === 1'b0 && ready === 1'b0 && en_amp === 1'b1, outs());
        edges(3);
        #1;
        check("test: power-down from TEST, en_amp on the next edge, en_bias on the one after, pg low",
              amp_fall == t0 + 1 && bias_fall == t0 + 2 && pg === 1'b0
              && {en_bias, en_amp, en_pass, ready, fault} === 5'b00000,
              $sformatf("en fell after %0d, en_amp fell at %0d, en_bias at %0d; %s",
                        t0, amp_fall, bias_fall, outs()));
        terminate(0.0, 0.0);
      end else begin
        // leave TEST: the termination off, then test falls between edges
        terminate(0.0, 0.0);
        clear_log();
        mid();
        t0 = cyc;
        test = 1'b0;
        wait_ready(400);
        check("test: leaves TEST on test's fall, en_pass on the 3rd edge, then ready",
              pass_rise == t0 + 3 && ready_rise >= pass_rise + IgnoreCycles + GoodSamples
              && {en_bias, en_amp, en_pass, ready, fault} === 5'b11110 && in_window(vout_v),
              $sformatf("test fell after %0d, en_pass at %0d, ready at %0d; %s",
                        t0, pass_rise, ready_rise, outs()));
        power_down_running("power-down after the test state");
      end
    end
    check("test: UV trip at +3 is 105/103.5 of code 0's",
          uv_trip[1] / uv_trip[0] > (105.0 / 103.5) * (1.0 - RatioTol)
          && uv_trip[1] / uv_trip[0] < (105.0 / 103.5) * (1.0 + RatioTol),
          $sformatf("%.5f V against %.5f V: ratio %.5f, wanted %.5f",
                    uv_trip[1], uv_trip[0], uv_trip[1] / uv_trip[0], 105.0 / 103.5));
    check("test: OV trip at -4 is 92/94 of code 0's",
          ov_trip[1] / ov_trip[0] > (92.0 / 94.0) * (1.0 - RatioTol)
          && ov_trip[1] / ov_trip[0] < (92.0 / 94.0) * (1.0 + RatioTol),
          $sformatf("%.5f V against %.5f V: ratio %.5f, wanted %.5f",
                    ov_trip[1], ov_trip[0], ov_trip[1] / ov_trip[0], 92.0 / 94.0));
    set_codes(0, 0, 0);
    check("select lines one-hot in each group at every edge from reset",
          lines_seen > 1000 && lines_bad == 0,
          $sformatf("%0d of %0d edges not one-hot%s", lines_bad, lines_seen, lines_note));

    // -------------------------------------------------------------------
    // every rise of ready in this run
    if (mon_note != "") mon_note = {"; ", mon_note};
    check("monitor: every ready rise on qualified power-good, none early or late",
          mon_rises >= 10 && mon_early == 0 && mon_late == 0,
          $sformatf("%0d rises, %0d early, %0d late%s", mon_rises, mon_early,
                    mon_late, mon_note));

    finish();
  end

  // runaway guard, in simulated time
  initial begin
    #5ms;
    check("bench finished within 5 ms of simulated time", 1'b0, "guard reached");
    finish();
  end

endmodule
