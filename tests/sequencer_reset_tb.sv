`timescale 1ns / 1ps

// Sequencer outputs counted for x and z from power-up, through reset and writes
module sequencer_reset_tb;

  localparam real PERIOD_NS        = 100.0;
  localparam real WAKE_PULSE_AT_NS = 640.0;
  localparam real WAKE_PULSE_NS    = 5.0;
  localparam int  WRITE_EDGES      = 70000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic [2:0] addr;
  logic       rewrite;
  logic       erase;
  logic       stopped;
  logic       pd;
  logic [7:0] sel;
  logic       inj_en;
  logic       busy;
  logic       done;
  logic       at_target;
  logic       timeout;
  logic       refused;

  sequencer dut (.*);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Stop latch model
  // It runs only while the inputs are driven. comp pulses at every wake and
  // trip_ns after arm, and stopped follows it until inj_en holds it set.
  bit  modelling = 1'b0;
  real trip_ns   = -1.0;

  always @(negedge pd) begin
    if (modelling) begin
      #(WAKE_PULSE_AT_NS) stopped = 1'b1;
      #(WAKE_PULSE_NS)    stopped = 1'b0;
    end
  end

  always @(posedge inj_en) begin
    if (modelling && trip_ns >= 0.0) begin
      #(trip_ns) stopped = 1'b1;
    end
  end

  always @(negedge inj_en) begin
    if (modelling) stopped = 1'b0;
  end

  // Unknown output bits at every clock edge
  wire [14:0] outputs = {pd, sel, inj_en, busy, done, at_target, timeout, refused};
  int edges = 0;
  int unknown_outputs = 0;

  always @(clk) begin
    edges++;
    unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
  end

  // A stimulus step that does not happen leaves the count meaningless, so it
  // ends the run without a summary.
  task automatic expect_that(input bit ok, input string what);
    if (!ok) $fatal(1, "sequencer_reset_tb: %s", what);
  endtask

  task automatic request(input logic [2:0] address, input logic again);
    @(negedge clk);
    addr    = address;
    rewrite = again;
    start   = 1'b1;
    @(negedge clk);
    start   = 1'b0;
    rewrite = 1'b0;
  endtask

  task automatic write_cell(input logic [2:0] address, input logic again, input real trip);
    int waited;

    trip_ns = trip;
    request(address, again);
    expect_that(busy === 1'b1, $sformatf("start to cell %0d taken", address));
    waited = 0;
    while (busy !== 1'b0 && waited < WRITE_EDGES) begin
      @(negedge clk);
      waited++;
    end
    expect_that(busy === 1'b0, $sformatf("write of cell %0d ended", address));
  endtask

  // Inputs float and then go unknown while reset is asserted, as a host pin may
  // before the host itself leaves reset. Every output must stay known, because
  // each flop is reset asynchronously. The inputs are driven a cycle before
  // release, since an unknown start after release is the host's fault.
  task automatic hold_in_reset();
    modelling = 1'b0;
    {start, addr, rewrite, erase, stopped} = 7'bz;
    repeat (3) @(negedge clk);
    {start, addr, rewrite, erase, stopped} = 7'bx;
    repeat (3) @(negedge clk);
    {start, addr, rewrite, erase, stopped} = 7'b0;
    @(negedge clk);
    modelling = 1'b1;
    rst_n     = 1'b1;
  endtask

  // erase between clock edges, with a start while it is high. A start is taken
  // again from the third edge after erase falls.
  task automatic erase_for(input int cycles);
    #13;
    erase = 1'b1;
    repeat (cycles) @(negedge clk);
    addr  = 3'd7;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    expect_that(busy === 1'b0 && pd === 1'b1, "start during an erase dropped");
    #27;
    erase = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  initial begin : stimulus
    $timeformat(-9, 1, " ns", 0);

    // Power-up: reset is asserted from x, before the first clock edge
    rst_n = 1'b0;
    #1;
    unknown_outputs += $countbits(outputs, 1'bx, 1'bz);
    hold_in_reset();
    repeat (3) @(negedge clk);

    // Ordinary writes
    write_cell(3'd2, 1'b0, 1030.0);
    expect_that(done === 1'b1, "first write done");
    request(3'd2, 1'b0);
    expect_that(refused === 1'b1 && busy === 1'b0, "repeat start refused");
    write_cell(3'd2, 1'b1, 50.0);
    expect_that(at_target === 1'b1, "rewrite at target");
    fork
      begin
        repeat (10) @(negedge clk);
        addr  = 3'd4;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
      end
    join_none
    write_cell(3'd6, 1'b0, 530.0);
    write_cell(3'd5, 1'b0, -1.0);
    expect_that(timeout === 1'b1, "write with no stop timed out");

    // Reset during injection, between clock edges
    trip_ns = -1.0;
    request(3'd1, 1'b0);
    wait (inj_en === 1'b1);
    #437;
    rst_n = 1'b0;
    hold_in_reset();

    // Reset during the wake
    request(3'd3, 1'b0);
    repeat (7) @(negedge clk);
    #13;
    rst_n = 1'b0;
    hold_in_reset();

    // Erase in the wake, in injection and while asleep
    trip_ns = -1.0;
    request(3'd4, 1'b0);
    repeat (9) @(negedge clk);
    erase_for(4);
    request(3'd4, 1'b0);
    wait (inj_en === 1'b1);
    #437;
    erase_for(4);
    expect_that(busy === 1'b0 && done === 1'b0 && at_target === 1'b0, "write ended by the erase");
    write_cell(3'd2, 1'b0, 530.0);
    expect_that(done === 1'b1, "write after the erase done");
    @(negedge clk);
    erase_for(2);

    // Writes after the resets
    write_cell(3'd2, 1'b0, 1030.0);
    expect_that(done === 1'b1, "write after reset done");
    write_cell(3'd3, 1'b0, 150.0);
    repeat (5) @(negedge clk);

    $display("sequencer_reset_tb: %0d unknown output bits over %0d clock edges", unknown_outputs, edges);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Watchdog
  initial begin
    #20ms;
    $fatal(1, "sequencer_reset_tb did not finish, %0d clock edges so far", edges);
  end

endmodule
