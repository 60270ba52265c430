// -----------------------------------------------------------------------------
// clock_waits.svh  waits on the 10 MHz bench clock, shared by the sequencer's
// benches (tests/seq/tb_ldo_seq.sv, benches/seq/tb_seq_bench.sv and
// benches/seq/tb_seq_reset.sv). Included inside a bench module that has the
// signals clk and ready; compile with -I benches/seq.
// -----------------------------------------------------------------------------

  // n rising clock edges
  task automatic edges(input int n);
    repeat (n) @(posedge clk);
  endtask

  // mid-cycle: 30 ns after the next rising edge
  task automatic mid();
    @(posedge clk);
    #30;
  endtask

  // up to limit edges for ready, then 1 ns past the edge
  task automatic wait_ready(input int limit);
    for (int i = 0; i < limit && ready !== 1'b1; i++) @(posedge clk);
    #1;
  endtask
