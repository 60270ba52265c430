// -----------------------------------------------------------------------------
// tb_seq_reset.sv  unknown outputs of the sequencer after reset, in Icarus
// -----------------------------------------------------------------------------
// Runs rtl/ldo_seq.sv alone: the figure is about the sequencer's flops, and
// driving pg directly holds it in RELEASE, READY or with fault high for as long
// as a case needs, which the model's analog output would not. The model adds
// no flop of its own to these outputs.
//
// Every output bit (en_bias, en_amp, en_pass, ready, fault and the 32 select
// lines svf, svc, suv, sov) is sampled 1 ns after each rising clock edge, from
// the first edge after rst_n falls until the case ends, and each sample that
// is x or z counts one. A case resets the sequencer in one state, with the
// trim pins at a code other than 0 so that the select lines are away from
// their reset value, holds reset for 4 edges, releases it with en and pg high
// and test low (a full wake-up to READY follows), then powers down. Two
// instances power up with every flop unknown, as Icarus starts every variable
// at x. Each case prints "case NAME: K of M samples unknown"; the last line
// is "unknown_outputs = N", N the sum of K.
`timescale 1ns / 1ps

module tb_seq_reset;

  localparam real TclkNs = 100.0;
  localparam int  HoldEdges = 4;      // edges with rst_n low
  localparam int  RunEdges  = 130;    // after release: wake-up to READY is 107
  localparam int  DownEdges = 4;      // after en falls: power-down is 2

  // 10 MHz clock, rising edges at 50 + 100 k ns
  logic clk = 1'b0;
  always #(TclkNs / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // main instance: power-up with rst_n, en, pg, test and the trim pins
  // unknown, then every state
  logic rst_n, en, pg, test;          // x until driven
  logic [5:0] trim_vout;
  logic [2:0] trim_uv, trim_ov;
  logic en_bias, en_amp, en_pass, ready, fault;
  logic [7:0] svf, svc, suv, sov;

  ldo_seq dut (
    .clk, .rst_n, .en, .pg, .test, .trim_vout, .trim_uv, .trim_ov,
    .en_bias, .en_amp, .en_pass, .ready, .fault, .svf, .svc, .suv, .sov
  );

  // second instance: power-up with rst_n low from time 0, so without a
  // falling edge, en and pg high (an enable tied on), test low and the trim
  // pins tied to VOUT -32, UV +3, OV -4
  logic rst_on_n = 1'b0;
  logic on_bias, on_amp, on_pass, on_ready, on_fault;
  logic [7:0] on_svf, on_svc, on_suv, on_sov;

  ldo_seq dut_on (
    .clk, .rst_n(rst_on_n), .en(1'b1), .pg(1'b1), .test(1'b0),
    .trim_vout(6'b100000), .trim_uv(3'b011), .trim_ov(3'b100),
    .en_bias(on_bias), .en_amp(on_amp), .en_pass(on_pass),
    .ready(on_ready), .fault(on_fault),
    .svf(on_svf), .svc(on_svc), .suv(on_suv), .sov(on_sov)
  );

  // ---------------------------------------------------------------------------
  // counting
  localparam int Bits = 37;           // 5 enables and flags, 32 select lines

  function automatic int unknown_bits(input logic [Bits-1:0] v);
    int n = 0;
    for (int i = 0; i < Bits; i++)
      if (v[i] === 1'bx || v[i] === 1'bz) n = n + 1;
    return n;
  endfunction

  bit counting = 1'b0, counting_on = 1'b0;
  int unknown = 0, samples = 0, unknown_on = 0, samples_on = 0;
  int total_unknown = 0, cases = 0;
  string first_seen = "";

  always @(posedge clk) begin
    #1;
    if (counting) begin
      unknown = unknown + unknown_bits({en_bias, en_amp, en_pass, ready, fault,
                                        svf, svc, suv, sov});
      samples = samples + Bits;
      if (first_seen == "" && unknown != 0)
        first_seen = $sformatf(", first at %.0f ns: bias %b amp %b pass %b ready %b fault %b svf %b svc %b suv %b sov %b",
                               $realtime, en_bias, en_amp, en_pass, ready, fault, svf, svc, suv, sov);
    end
    if (counting_on) begin
      unknown_on = unknown_on + unknown_bits({on_bias, on_amp, on_pass, on_ready, on_fault,
                                              on_svf, on_svc, on_suv, on_sov});
      samples_on = samples_on + Bits;
    end
  end

  task automatic report(input string name, input int k, input int m, input string note);
    if (m == 0) begin
      $display("case %s: no samples taken", name);
      $fatal(1, "a case took no samples");
    end
    $display("case %s: %0d of %0d samples unknown%s", name, k, m, note);
    total_unknown = total_unknown + k;
    cases = cases + 1;
  endtask

  // ---------------------------------------------------------------------------
  // helpers
  `include "clock_waits.svh"

  typedef enum int {S_OFF, S_BIAS, S_AMP, S_TEST, S_RELEASE, S_READY, S_FAULT} state_t;

  function automatic logic [4:0] outs();
    return {en_bias, en_amp, en_pass, ready, fault};
  endfunction

  // the outputs that identify each state
  function automatic logic [4:0] pattern(input state_t s);
    case (s)
      S_OFF:     return 5'b00000;
      S_BIAS:    return 5'b10000;
      S_AMP:     return 5'b11000;
      S_TEST:    return 5'b11000;
      S_RELEASE: return 5'b11100;
      S_READY:   return 5'b11110;
      default:   return 5'b11101;
    endcase
  endfunction

  // the outputs show state s; an unknown bit matches, since unknowns are
  // what the cases count, not a reason to stop
  function automatic bit shows(input state_t s);
    logic [4:0] v, w;
    v = outs();
    w = pattern(s);
    for (int i = 0; i < 5; i++)
      if ((v[i] === 1'b0 || v[i] === 1'b1) && v[i] !== w[i]) return 1'b0;
    return 1'b1;
  endfunction

  // drive into state s from OFF, wait 5 edges into it (fault: 5 edges
  // after it rose; TEST: 45 edges after en_amp rose, past AMP's 40), and
  // stop the run if a known output shows another state
  task automatic enter(input state_t s, input string name);
    int i;
    pg = (s == S_RELEASE || s == S_FAULT) ? 1'b0 : 1'b1;
    en = (s == S_OFF) ? 1'b0 : 1'b1;
    test = (s == S_TEST);
    trim_vout = 6'b100000;    // VOUT -32, UV +3, OV -4
    trim_uv = 3'b011;
    trim_ov = 3'b100;
    for (i = 0; i < 400 && !shows(s); i++) @(posedge clk);
    if (s == S_TEST) edges(40);
    edges(5);
    #1;
    if (!shows(s)) begin
      $display("case %s: state not reached (outputs %b, wanted %b)", name, outs(), pattern(s));
      $fatal(1, "state not reached");
    end
  endtask

  // reset in state s; at_edge: assert and release in a clock edge's time step
  task automatic reset_in(input state_t s, input bit at_edge, input string name);
    enter(s, name);
    unknown = 0;
    samples = 0;
    first_seen = "";
    if (at_edge) @(posedge clk); else mid();
    counting = 1'b1;
    rst_n = 1'b0;
    edges(HoldEdges);
    if (at_edge) @(posedge clk); else mid();
    pg = 1'b1;
    en = 1'b1;
    test = 1'b0;
    rst_n = 1'b1;
    edges(RunEdges);
    #1;
    if (ready === 1'b0) begin
      $display("case %s: no wake-up after reset (outputs %b)", name, outs());
      $fatal(1, "no wake-up after reset");
    end
    mid();
    en = 1'b0;
    edges(DownEdges);
    counting = 1'b0;
    #2;
    report(name, unknown, samples, first_seen);
  endtask

  // ---------------------------------------------------------------------------
  initial begin
    // the counter itself
    if (unknown_bits(5'bxxxxx) != 5 || unknown_bits(5'b0z1x0) != 2
        || unknown_bits(5'b10101) != 0 || unknown_bits(5'bzzzzz) != 5) begin
      $display("the unknown-bit counter is wrong");
      $fatal(1, "counter");
    end

    // power-up: rst_n falls from x between the first two edges, en, pg, test
    // and the trim pins unknown while reset holds, low before release
    #120;
    counting = 1'b1;
    rst_n = 1'b0;
    edges(HoldEdges + 1);
    #10;
    en = 1'b0;
    pg = 1'b0;
    test = 1'b0;
    trim_vout = '0;
    trim_uv = '0;
    trim_ov = '0;
    mid();
    rst_n = 1'b1;
    edges(10);
    counting = 1'b0;
    #2;
    report("power-up, rst_n from x to 0, en, pg, test and trim pins x in reset", unknown, samples, first_seen);

    reset_in(S_OFF,     1'b0, "reset in OFF");
    reset_in(S_BIAS,    1'b0, "reset in BIAS");
    reset_in(S_AMP,     1'b0, "reset in AMP");
    reset_in(S_TEST,    1'b0, "reset in TEST");
    reset_in(S_RELEASE, 1'b0, "reset in RELEASE");
    reset_in(S_READY,   1'b0, "reset in READY");
    reset_in(S_FAULT,   1'b0, "reset with fault high");
    reset_in(S_READY,   1'b1, "reset in READY, asserted and released on clock edges");
    reset_in(S_FAULT,   1'b1, "reset with fault high, asserted and released on clock edges");

    // the second instance, counted from its first edge
    report("power-up, rst_n low from time 0, en and pg high, trim pins at a code", unknown_on, samples_on, "");

    $display("%0d cases", cases);
    $display("unknown_outputs = %0d", total_unknown);
    $finish(0);
  end

  // the second instance: reset held from time 0 over 5 edges, then a
  // wake-up to READY
  initial begin
    @(posedge clk);
    counting_on = 1'b1;
    edges(4);
    #30;
    rst_on_n = 1'b1;
    edges(RunEdges);
    counting_on = 1'b0;
  end

  // runaway guard, in simulated time
  initial begin
    #2ms;
    $display("guard reached before the last case");
    $fatal(1, "guard");
  end

endmodule
