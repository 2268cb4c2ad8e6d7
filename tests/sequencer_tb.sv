`timescale 1ns / 1ps

// Self-checking sequencer testbench around a behavioural model of the analog
module sequencer_tb;

  localparam real PERIOD_NS        = 100.0;
  localparam real WAKE_LIMIT_NS    = 2000.0;
  localparam real ARM_DELAY_NS     = 2.0;
  localparam real WAKE_PULSE_AT_NS = 640.0;
  localparam real WAKE_PULSE_NS    = 5.0;
  localparam real COMP_PULSE_NS    = 30.0;
  localparam int  WAKE_EDGES       = 22;
  localparam int  TARGET_EDGES     = 5;
  localparam int  TIMEOUT_EDGES    = 65535;
  localparam int  HOLD_EDGES       = 21;

  logic       clk     = 1'b0;
  logic       rst_n;
  logic       start   = 1'b0;
  logic [2:0] addr    = 3'd0;
  logic       rewrite = 1'b0;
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

  // Analog model
  // comp pulses for WAKE_PULSE_NS at WAKE_PULSE_AT_NS after pd falls in every
  // wake, as cgbus rises, and for COMP_PULSE_NS at trip_ns after arm (none for
  // a negative trip_ns). extra_ns adds a pulse of extra_width_ns, timed from
  // pd falling like the wake pulse.
  real  trip_ns        = -1.0;
  real  extra_ns       = -1.0;
  real  extra_width_ns = WAKE_PULSE_NS;
  logic wake_pulse     = 1'b0;
  logic trip_pulse     = 1'b0;
  logic extra_pulse    = 1'b0;
  wire  comp           = wake_pulse | trip_pulse | extra_pulse;

  // inj_en reaches the latch ARM_DELAY_NS after the clock edge, so a comp pulse
  // can cover the arming edge and still end before the latch is armed.
  logic armed;
  assign #(ARM_DELAY_NS) armed = inj_en;

  realtime pd_fall_time;
  realtime arm_time;

  always @(negedge pd) begin
    pd_fall_time = $realtime;
    fork
      begin
        #(WAKE_PULSE_AT_NS) wake_pulse = 1'b1;
        #(WAKE_PULSE_NS)    wake_pulse = 1'b0;
      end
      if (extra_ns >= 0.0) begin
        #(extra_ns)       extra_pulse = 1'b1;
        #(extra_width_ns) extra_pulse = 1'b0;
      end
    join_none
  end

  always @(posedge inj_en) arm_time = $realtime;

  always @(posedge armed) begin
    if (trip_ns >= 0.0) begin
      #(trip_ns)       trip_pulse = 1'b1;
      #(COMP_PULSE_NS) trip_pulse = 1'b0;
    end
  end

  // Set-dominant stop latch, cleared by inj_en low
  always @* begin
    if (!armed)    stopped = comp;
    else if (comp) stopped = 1'b1;
  end

  // Bookkeeping
  int passed = 0;
  int failed = 0;
  int case_passed = 0;
  int case_failed = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;

  wire [14:0] outputs = {pd, sel, inj_en, busy, done, at_target, timeout, refused};

  always @(negedge clk) begin
    if (watching && $isunknown(outputs)) unknown_outputs++;
  end

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s (pd %b sel %b inj_en %b busy %b done %b at_target %b timeout %b refused %b)",
               $realtime, what, pd, sel, inj_en, busy, done, at_target, timeout, refused);
    end
  endtask

  // One line for each case, with the checks made since the last one
  task automatic close_case(input string name);
    $display("case %-64s %4d passed, %0d failed", name, passed - case_passed, failed - case_failed);
    case_passed = passed;
    case_failed = failed;
  endtask

  task automatic asleep(input string what);
    check(pd === 1'b1 && sel === 8'd0 && inj_en === 1'b0 && busy === 1'b0, what);
  endtask

  // Stimulus
  task automatic request(input logic [2:0] address, input logic again);
    @(negedge clk);
    addr    = address;
    rewrite = again;
    start   = 1'b1;
    @(negedge clk);
    start   = 1'b0;
    rewrite = 1'b0;
  endtask

  // One accepted write, counting the edges of each step. Edges are counted
  // 1 ns after the clock so that the outputs have settled.
  task automatic write_cell(input logic [2:0] address, input logic again, input real trip,
                            output int wake_edges, output int inject_edges, output int hold_edges);
    logic [7:0] selected;
    bit         held;

    selected     = 8'd1 << address;
    trip_ns      = trip;
    wake_edges   = 0;
    inject_edges = 0;
    hold_edges   = 0;
    request(address, again);
    check(pd === 1'b0 && sel === selected && busy === 1'b1 && inj_en === 1'b0,
          $sformatf("cell %0d woken and selected", address));
    check(done === 1'b0 && at_target === 1'b0 && timeout === 1'b0 && refused === 1'b0,
          "status cleared by the accepted start");

    // wake
    held = 1'b1;
    while (inj_en !== 1'b1 && wake_edges < 100) begin
      @(posedge clk);
      #1;
      wake_edges++;
      held &= pd === 1'b0 && sel === selected && busy === 1'b1;
      held &= done === 1'b0 && at_target === 1'b0 && timeout === 1'b0;
    end
    check(held, "pd low, cell selected, busy and no status through the wake");
    check(arm_time - pd_fall_time >= WAKE_LIMIT_NS,
          $sformatf("armed %0.1f ns after pd fell, after the analog is ready", arm_time - pd_fall_time));

    // inject
    held = 1'b1;
    while (inj_en === 1'b1 && inject_edges < TIMEOUT_EDGES + 10) begin
      @(posedge clk);
      #1;
      inject_edges++;
      held &= pd === 1'b0 && sel === selected && busy === 1'b1;
    end
    check(held, "pd low, cell selected and busy through injection");

    // stop and hold
    held = 1'b1;
    while (pd !== 1'b1 && hold_edges < 100) begin
      @(posedge clk);
      #1;
      hold_edges++;
      if (pd !== 1'b1) held &= sel === selected && inj_en === 1'b0 && busy === 1'b1;
    end
    check(held, "loop closed with the cell selected through the hold");
    asleep("asleep after the hold");
    extra_ns       = -1.0;
    extra_width_ns = WAKE_PULSE_NS;
  endtask

  int wake_edges;
  int inject_edges;
  int hold_edges;

  initial begin : tests
    logic [3:0] status;

    // Reset test
    // A declaration initialiser makes no edge, so reset is asserted here from x.
    $timeformat(-9, 1, " ns", 0);
    rst_n = 1'b0;
    #1;
    check(!$isunknown(outputs), "no unknown output during reset, before any clock");
    asleep("asleep during reset");
    check(done === 1'b0 && at_target === 1'b0 && timeout === 1'b0 && refused === 1'b0, "status clear during reset");
    repeat (3) @(negedge clk);
    rst_n    = 1'b1;
    watching = 1'b1;
    repeat (3) @(negedge clk);
    check(!$isunknown(outputs), "no unknown output after reset");
    asleep("asleep after reset");
    close_case("reset from power-up");

    // Cell at target when armed
    write_cell(3'd3, 1'b0, 150.0, wake_edges, inject_edges, hold_edges);
    check(wake_edges == WAKE_EDGES, $sformatf("wake of %0d edges", wake_edges));
    check(inject_edges <= TARGET_EDGES, $sformatf("stop seen %0d edges after arm", inject_edges));
    check(at_target === 1'b1 && done === 1'b0 && timeout === 1'b0, "at_target for a stop right after arm");
    check(hold_edges == HOLD_EDGES, $sformatf("pd rose %0d edges after inj_en fell", hold_edges));
    close_case("cell at target when armed, stop 1.5 cycles after arm");

    // Ordinary write: synchroniser latency is the next edge plus two
    write_cell(3'd4, 1'b0, 20030.0, wake_edges, inject_edges, hold_edges);
    check(wake_edges == WAKE_EDGES, $sformatf("wake of %0d edges", wake_edges));
    check(inject_edges == 203, $sformatf("stop seen %0d edges after arm, 203 expected", inject_edges));
    check(done === 1'b1 && at_target === 1'b0 && timeout === 1'b0, "done for a stop well after arm");
    check(hold_edges == HOLD_EDGES, $sformatf("pd rose %0d edges after inj_en fell", hold_edges));
    close_case("ordinary write, stop 200 cycles after arm");

    // Edge of the target window, stopped 2.5 and 3.5 cycles after arm
    write_cell(3'd1, 1'b0, 250.0, wake_edges, inject_edges, hold_edges);
    check(inject_edges == TARGET_EDGES && at_target === 1'b1 && done === 1'b0,
          $sformatf("at_target at %0d edges after arm", inject_edges));
    write_cell(3'd2, 1'b0, 350.0, wake_edges, inject_edges, hold_edges);
    check(inject_edges == TARGET_EDGES + 1 && done === 1'b1 && at_target === 1'b0,
          $sformatf("done at %0d edges after arm", inject_edges));
    close_case("edge of the target window, stop 2.5 and 3.5 cycles after arm");

    // Repeat write refused, status kept
    status = {done, at_target, timeout, refused};
    request(3'd4, 1'b0);
    check(refused === 1'b1, "repeat write of a written cell refused");
    check({done, at_target, timeout} === status[3:1], "status kept by a refused start");
    asleep("no wake for a refused start");
    repeat (30) begin
      @(negedge clk);
      asleep("still asleep after a refused start");
    end
    close_case("repeat write refused, status kept");

    // Rewrite override
    write_cell(3'd4, 1'b1, 1030.0, wake_edges, inject_edges, hold_edges);
    check(done === 1'b1 && refused === 1'b0, "rewrite of a written cell goes ahead");
    close_case("rewrite override");

    // Starts while busy are ignored
    fork
      begin
        repeat (12) @(negedge clk);
        addr  = 3'd6;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (18) @(negedge clk);
        addr  = 3'd3;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
      end
    join_none
    write_cell(3'd5, 1'b0, 1030.0, wake_edges, inject_edges, hold_edges);
    check(wake_edges == WAKE_EDGES && done === 1'b1 && refused === 1'b0,
          "starts during a write change neither its timing nor its status");
    check(inject_edges == 13, $sformatf("stop seen %0d edges after arm, 13 expected", inject_edges));
    close_case("starts while busy are ignored");

    // comp pulse over each wake edge
    // Each pulse covers wake edge k and ends 1.5 ns after it, so the one over
    // the arming edge (k = 22) is gone before inj_en reaches the latch.
    for (int k = 1; k <= WAKE_EDGES; k++) begin
      extra_ns = k * PERIOD_NS - 3.5;
      write_cell(3'd6, 1'b1, 1030.0, wake_edges, inject_edges, hold_edges);
      check(wake_edges == WAKE_EDGES && inject_edges == 13,
            $sformatf("comp over wake edge %0d: stop seen %0d edges after arm, 13 expected", k, inject_edges));
      check(done === 1'b1 && at_target === 1'b0 && timeout === 1'b0,
            $sformatf("comp over wake edge %0d: done for the real trip only", k));
    end
    close_case("comp pulse over each of the 22 wake edges");

    // comp high over the last seven edges of the wake, falling 50 ns before arm
    extra_ns       = 1500.0;
    extra_width_ns = 650.0;
    write_cell(3'd6, 1'b1, 1030.0, wake_edges, inject_edges, hold_edges);
    check(wake_edges == WAKE_EDGES && inject_edges == 13,
          $sformatf("stop seen %0d edges after arm, 13 expected", inject_edges));
    check(done === 1'b1 && at_target === 1'b0 && timeout === 1'b0, "done for the real trip only");
    close_case("comp high late in the wake, low at arm");

    // Cell at target at arm: comp as inj_en reaches the latch, 50 ns later,
    // and high from before arm until after it
    write_cell(3'd6, 1'b1, 0.0, wake_edges, inject_edges, hold_edges);
    check(inject_edges == 3 && at_target === 1'b1 && done === 1'b0 && timeout === 1'b0,
          $sformatf("comp at arm: at_target %0d edges after arm", inject_edges));
    write_cell(3'd6, 1'b1, 50.0, wake_edges, inject_edges, hold_edges);
    check(inject_edges == 3 && at_target === 1'b1 && done === 1'b0 && timeout === 1'b0,
          $sformatf("comp 50 ns after arm: at_target %0d edges after arm", inject_edges));
    extra_ns       = 2150.0;
    extra_width_ns = 300.0;
    write_cell(3'd6, 1'b1, -1.0, wake_edges, inject_edges, hold_edges);
    check(inject_edges <= TARGET_EDGES && at_target === 1'b1 && done === 1'b0 && timeout === 1'b0,
          $sformatf("comp high over arm: at_target %0d edges after arm", inject_edges));
    close_case("cell at target at arm");

    // Timeout with no stop
    write_cell(3'd0, 1'b0, -1.0, wake_edges, inject_edges, hold_edges);
    check(inject_edges == TIMEOUT_EDGES, $sformatf("timeout after %0d edges", inject_edges));
    check(timeout === 1'b1 && done === 1'b0 && at_target === 1'b0, "timeout flagged alone");
    check(hold_edges == HOLD_EDGES, $sformatf("pd rose %0d edges after a timeout", hold_edges));
    close_case("timeout with no stop");

    // A timed-out cell is written
    status = {done, at_target, timeout, refused};
    request(3'd0, 1'b0);
    check(refused === 1'b1, "start to a timed-out cell refused without rewrite");
    check({done, at_target, timeout} === status[3:1], "status kept by a refused start");
    repeat (30) begin
      @(negedge clk);
      asleep("asleep after a refused start to a timed-out cell");
    end
    write_cell(3'd0, 1'b1, 530.0, wake_edges, inject_edges, hold_edges);
    check(done === 1'b1 && refused === 1'b0, "timed-out cell written again with rewrite");
    close_case("timed-out cell refused without rewrite, taken with it");

    // Reset in the middle of injection
    trip_ns = -1.0;
    request(3'd7, 1'b0);
    wait (inj_en === 1'b1);
    #437;
    rst_n = 1'b0;
    #1;
    asleep("reset ends injection at once");
    check(done === 1'b0 && at_target === 1'b0 && timeout === 1'b0 && refused === 1'b0, "reset clears the status");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    close_case("reset in the middle of injection");

    // Reset forgets the written cells
    write_cell(3'd3, 1'b0, 150.0, wake_edges, inject_edges, hold_edges);
    check(at_target === 1'b1 && refused === 1'b0, "written flags cleared by reset");
    close_case("reset forgets the written cells");

    check(unknown_outputs == 0, $sformatf("%0d unknown outputs seen after reset", unknown_outputs));
    close_case("no unknown output after reset");

    // Failures end the run normally, so that a non-zero exit from vvp means
    // the testbench did not finish.
    $display("sequencer_tb: %0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Watchdog
  initial begin
    #20ms;
    $fatal(1, "sequencer_tb did not finish, %0d passed and %0d failed so far", passed, failed);
  end

endmodule
