// -----------------------------------------------------------------------------
// ldo_seq.sv  wake-up sequencer, trim latch and decoder, test state
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ldo_seq (
    input  logic       clk,        // 10 MHz
    input  logic       rst_n,      // asynchronous, active low
    input  logic       en,         // wake request, asynchronous
    input  logic       pg,         // power good, asynchronous
    input  logic       test,       // hold in TEST in place of RELEASE, asynchronous
    input  logic [5:0] trim_vout,  // static, two's complement; sampled as a wake-up starts
    input  logic [2:0] trim_uv,    // static, two's complement
    input  logic [2:0] trim_ov,    // static, two's complement
    output logic       en_bias,
    output logic       en_amp,
    output logic       en_pass,
    output logic       ready,
    output logic       fault,
    output logic [7:0] svf,        // FB fine select, one-hot
    output logic [7:0] svc,        // FB coarse select, one-hot
    output logic [7:0] suv,        // UV tap select, one-hot
    output logic [7:0] sov         // OV tap select, one-hot
);

  // sequence timing, in clocks
  localparam logic [7:0] BiasCycles   = 8'd20;
  localparam logic [7:0] AmpCycles    = 8'd40;
  localparam logic [7:0] IgnoreCycles = 8'd40;   // pass slews; pg may be high early
  localparam logic [1:0] GoodLast     = 2'd3;    // fourth good pg sample
  localparam logic [7:0] FaultCycles  = 8'd200;

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    BIAS    = 3'd1,
    AMP     = 3'd2,
    RELEASE = 3'd3,
    READY   = 3'd4,
    TEST    = 3'd5     // amplifier and power-good on, pass gates clamped
  } phase_t;

  // reset synchroniser
  logic reset_meta_n, reset_sync_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync_n, reset_meta_n} <= 2'b00;
    else        {reset_sync_n, reset_meta_n} <= {reset_meta_n, 1'b1};

  // en synchroniser
  // Cleared while en is low, so a low pulse of any width holds en_sync low
  // until the second edge after en returns: the phase logic below is reset
  // by en_sync (asynchronous assert, synchronous release).
  logic en_clear_n, en_meta;
  /* verilator lint_off SYNCASYNCNET */  // resets the phase, data elsewhere
  logic en_sync;
  /* verilator lint_on SYNCASYNCNET */
  assign en_clear_n = en & reset_sync_n;
  always_ff @(posedge clk or negedge en_clear_n)
    if (!en_clear_n) {en_sync, en_meta} <= 2'b00;
    else             {en_sync, en_meta} <= {en_meta, 1'b1};

  // pg synchroniser
  logic pg_meta, pg_sync;
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) {pg_sync, pg_meta} <= 2'b00;
    else               {pg_sync, pg_meta} <= {pg_meta, pg};

  // test synchroniser
  logic test_meta, test_sync;
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) {test_sync, test_meta} <= 2'b00;
    else               {test_sync, test_meta} <= {test_meta, test};

  // phase state
  phase_t     phase, phase_next;
  logic [7:0] count;             // clocks spent in the phase
  logic [1:0] good;              // consecutive pg samples, saturating
  logic       watching, qualified;

  assign watching  = (phase == RELEASE) && (count >= IgnoreCycles);
  assign qualified = watching && pg_sync && (good == GoodLast);

  // Hazard: en_amp and en_bias hold state across a power-down, so a new
  // wake-up waits for both to be low (power-down always completes to OFF).
  always_comb begin
    phase_next = phase;
    case (phase)
      OFF:     if (!en_bias && !en_amp)         phase_next = BIAS;
      BIAS:    if (count == BiasCycles - 8'd1)  phase_next = AMP;
      AMP:     if (count == AmpCycles - 8'd1) begin
                 if (test_sync)                 phase_next = TEST;
                 else                           phase_next = RELEASE;
               end
      TEST:    if (!test_sync)                  phase_next = RELEASE;
      RELEASE: if (qualified)                   phase_next = READY;
      READY:   phase_next = READY;              // pg drop ignored: no auto-retry
      default: phase_next = OFF;
    endcase
  end

  // phase registers
  // Held in OFF while en_sync is low; released on a clock edge, since
  // en_sync only rises through the synchroniser.
  always_ff @(posedge clk or negedge en_sync)
    if (!en_sync) begin
      phase <= OFF;
      count <= '0;
      good  <= '0;
      fault <= 1'b0;
    end else begin
      phase <= phase_next;
      if (phase_next != phase)        count <= '0;
      else if (count != FaultCycles)  count <= count + 8'd1;
      if (!watching || !pg_sync)      good  <= '0;
      else if (good != GoodLast)      good  <= good + 2'd1;
      if (phase == RELEASE && count == FaultCycles - 8'd1 && !qualified)
        fault <= 1'b1;           // keeps waiting; cleared by power-down only
    end

  // pass and ready
  // Cleared by en itself, at once and without a clock: they only turn the
  // pass devices off. Release waits for en_sync, so no recovery hazard.
  logic pass_clear_n;
  assign pass_clear_n = en & en_sync;
  always_ff @(posedge clk or negedge pass_clear_n)
    if (!pass_clear_n) begin
      en_pass <= 1'b0;
      ready   <= 1'b0;
    end else begin
      en_pass <= (phase_next == RELEASE) || (phase_next == READY);
      ready   <= (phase_next == READY);
    end

  // amplifier and bias
  // The only flops sampling the asynchronous fall of en_sync: each decides
  // alone, so a late sample only delays its own step by one clock.
  // Power-down: en_amp falls on the first edge, en_bias when en_amp is
  // low and en_sync was already low on the previous edge.
  logic en_sync_last;
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      en_sync_last <= 1'b0;
      en_amp       <= 1'b0;
      en_bias      <= 1'b0;
    end else begin
      en_sync_last <= en_sync;
      en_amp       <= en_sync && (phase_next == AMP || phase_next == TEST
                                  || phase_next == RELEASE || phase_next == READY);
      en_bias      <= (en_sync && (phase_next != OFF))
                   || (en_bias && (en_amp || en_sync_last));
    end

  // trim latch
  // Takes the pins on the edge that raises en_bias (OFF to BIAS), holds
  // them while en_bias is high, and is zero from the edge after en_bias
  // falls, so through the whole power-down. The pins are static and have no
  // synchroniser: they must be steady before en rises, which is two edges
  // or more before this one. The take decision sees en_sync's asynchronous
  // fall, like en_bias, so each bit may decide alone on that edge; the
  // decoder below reads these flops only, never that decision.
  logic       take;
  logic [5:0] code_vout;
  logic [2:0] code_uv, code_ov;
  assign take = en_sync && (phase == OFF) && (phase_next == BIAS);
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      code_vout <= '0;
      code_uv   <= '0;
      code_ov   <= '0;
    end else if (take) begin
      code_vout <= trim_vout;
      code_uv   <= trim_uv;
      code_ov   <= trim_ov;
    end else if (!en_bias) begin
      code_vout <= '0;
      code_uv   <= '0;
      code_ov   <= '0;
    end

  // select decoder
  // Offset binary: code + 32 (VOUT) or + 4 (UV, OV) is the code with its
  // sign bit inverted. VOUT: t = c + 32 raises svf[t mod 8] and svc[t div 8];
  // UV and OV: t = u + 4 raises suv[t]. Code 0 is svf[0], svc[4], suv[4],
  // sov[4]. Registered a clock after the latch, so every line comes from a
  // flop that samples settled codes; the reset value is code 0, one line
  // high in each group.
  logic [5:0] t_vout;
  logic [2:0] t_uv, t_ov;
  assign t_vout = {~code_vout[5], code_vout[4:0]};
  assign t_uv   = {~code_uv[2], code_uv[1:0]};
  assign t_ov   = {~code_ov[2], code_ov[1:0]};
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      svf <= 8'b0000_0001;
      svc <= 8'b0001_0000;
      suv <= 8'b0001_0000;
      sov <= 8'b0001_0000;
    end else begin
      svf <= 8'b0000_0001 << t_vout[2:0];
      svc <= 8'b0000_0001 << t_vout[5:3];
      suv <= 8'b0000_0001 << t_uv;
      sov <= 8'b0000_0001 << t_ov;
    end

endmodule
