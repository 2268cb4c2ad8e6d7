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
  localparam int  ERASE_EDGES      = 3;

  logic       clk     = 1'b0;
  logic       rst_n;
  logic       start   = 1'b0;
  logic [2:0] addr    = 3'd0;
  logic       rewrite = 1'b0;
  logic       erase   = 1'b0;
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

  // The clock stops low when clock_running falls after a falling edge.
  bit clock_running = 1'b1;
  int rising_edges  = 0;

  always #(PERIOD_NS / 2.0) if (clock_running) clk = ~clk;

  always @(posedge clk) rising_edges++;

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

  task automatic erased(input string what);
    asleep(what);
    check(done === 1'b0 && at_target === 1'b0 && timeout === 1'b0 && refused === 1'b0,
          $sformatf("%s, with no status", what));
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

  // erase rises between clock edges, and the outputs are checked 1 ns later,
  // before any edge.
  task automatic raise_erase(input string when);
    int edges_before;

    edges_before = rising_edges;
    erase = 1'b1;
    #1;
    check(rising_edges == edges_before, $sformatf("no clock edge between the erase %s and the check", when));
    erased($sformatf("asleep at once after the erase %s", when));
  endtask

  // Asleep with no status on every falling edge for some cycles
  task automatic quiet(input int cycles, output bit held);
    held = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      held &= pd === 1'b1 && sel === 8'd0 && inj_en === 1'b0 && busy === 1'b0;
      held &= done === 1'b0 && at_target === 1'b0 && timeout === 1'b0 && refused === 1'b0;
    end
  endtask

  // Keeps erase high for some clock cycles, checking the outputs on every
  // falling edge, and drops it 20 ns after a falling edge.
  task automatic hold_erase(input int cycles, input string when);
    bit held;

    quiet(cycles, held);
    check(held, $sformatf("asleep with no status through the erase %s", when));
    #20;
    erase = 1'b0;
  endtask

  // After an erase that ended a write, nothing of that write may appear.
  task automatic nothing_after(input int cycles, input string when);
    bit held;

    quiet(cycles, held);
    check(held, $sformatf("no wake and no status in the %0d cycles after the erase %s", cycles, when));
  endtask

  // Waits for inj_en to reach a level, at most 10 us, so that a start that
  // was not taken fails a check instead of stalling the run.
  task automatic await_inj_en(input logic level, input string what);
    fork
      wait (inj_en === level);
      #10000;
    join_any
    disable fork;
    check(inj_en === level, what);
  endtask

  // Waits for busy to fall, at most a whole write
  task automatic finish_write(input string what);
    int waited;

    waited = 0;
    while (busy !== 1'b0 && waited < TIMEOUT_EDGES + 100) begin
      @(negedge clk);
      waited++;
    end
    check(busy === 1'b0, $sformatf("%s ended", what));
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

    // Erase while asleep
    // Every cell is written and the last start refused, so that the erase has
    // flags and a refused status to clear.
    for (int n = 0; n < 8; n++) begin
      write_cell(3'(n), 1'b1, 150.0, wake_edges, inject_edges, hold_edges);
    end
    request(3'd5, 1'b0);
    check(refused === 1'b1, "start to a written cell refused before the erase");
    #20;
    raise_erase("while asleep");
    hold_erase(20, "while asleep");
    repeat (ERASE_EDGES) @(negedge clk);
    erased("asleep after the erase");
    for (int n = 0; n < 8; n++) begin
      write_cell(3'(n), 1'b0, 150.0, wake_edges, inject_edges, hold_edges);
      check(at_target === 1'b1 && refused === 1'b0,
            $sformatf("cell %0d written without rewrite after the erase", n));
    end
    close_case("erase while asleep clears every written flag and refused");

    // Erase in the wake
    trip_ns = 1030.0;
    request(3'd2, 1'b1);
    repeat (7) @(negedge clk);
    #13;
    check(pd === 1'b0 && sel === 8'b0000_0100 && busy === 1'b1 && inj_en === 1'b0, "cell 2 in its wake");
    raise_erase("in the wake");
    hold_erase(10, "in the wake");
    nothing_after(40, "in the wake");
    write_cell(3'd2, 1'b0, 150.0, wake_edges, inject_edges, hold_edges);
    check(at_target === 1'b1 && refused === 1'b0, "cell 2 taken without rewrite after the erase in its wake");
    close_case("erase in the wake ends the write at once");

    // Erase in injection, with the stop already in the synchroniser
    // The stop is latched 1032 ns after arm and sampled 1100 ns after it, and
    // erase rises 37 ns later, two edges before done would be set.
    trip_ns = 1030.0;
    request(3'd4, 1'b1);
    await_inj_en(1'b1, "injection armed");
    #1137;
    check(stopped === 1'b1 && inj_en === 1'b1 && done === 1'b0, "stop latched, not yet seen, before the erase");
    raise_erase("in injection");
    #(ARM_DELAY_NS + 1.0);
    check(stopped === 1'b0, "stop latch cleared by inj_en falling");
    hold_erase(10, "in injection");
    nothing_after(40, "in injection");
    write_cell(3'd4, 1'b0, 150.0, wake_edges, inject_edges, hold_edges);
    check(at_target === 1'b1 && refused === 1'b0, "cell 4 taken without rewrite after the erase in its injection");
    close_case("erase in injection ends the write, neither done nor at_target");

    // Erase in the hold
    trip_ns = 150.0;
    request(3'd6, 1'b1);
    await_inj_en(1'b1, "injection armed");
    await_inj_en(1'b0, "injection ended");
    repeat (5) @(negedge clk);
    #20;
    check(at_target === 1'b1 && busy === 1'b1 && pd === 1'b0 && sel === 8'b0100_0000, "cell 6 in its hold, at target");
    raise_erase("in the hold");
    hold_erase(10, "in the hold");
    nothing_after(40, "in the hold");
    write_cell(3'd6, 1'b0, 150.0, wake_edges, inject_edges, hold_edges);
    check(at_target === 1'b1 && refused === 1'b0, "cell 6 taken without rewrite after the erase in its hold");
    close_case("erase in the hold clears the status and the flag");

    // Clock stopped for the whole erase, in the middle of injection
    // A start is held high from before the clock restarts. erase set the
    // synchroniser without the clock, so the start waits for its third edge.
    begin : clock_stopped
      int  edges_before;
      int  edges_to_busy;
      bit  held;

      trip_ns = -1.0;
      request(3'd1, 1'b1);
      await_inj_en(1'b1, "injection armed");
      repeat (10) @(negedge clk);
      clock_running = 1'b0;
      edges_before  = rising_edges;
      #30;
      check(inj_en === 1'b1 && busy === 1'b1 && clk === 1'b0, "clock stopped low in injection");
      raise_erase("with the clock stopped");
      held = 1'b1;
      repeat (100) begin
        #1000;
        held &= pd === 1'b1 && sel === 8'd0 && inj_en === 1'b0 && busy === 1'b0;
        held &= done === 1'b0 && at_target === 1'b0 && timeout === 1'b0 && refused === 1'b0;
      end
      check(held, "asleep with no status through 100 us of erase with the clock stopped");
      erase = 1'b0;
      #5000;
      erased("asleep after the erase, before the clock restarts");
      check(rising_edges == edges_before, $sformatf("%0d clock edges while stopped", rising_edges - edges_before));

      trip_ns = 150.0;
      addr    = 3'd1;
      rewrite = 1'b0;
      start   = 1'b1;
      #70;
      clock_running = 1'b1;
      edges_to_busy = 0;
      while (busy !== 1'b1 && edges_to_busy < 10) begin
        @(posedge clk);
        #1;
        edges_to_busy++;
      end
      check(edges_to_busy == ERASE_EDGES,
            $sformatf("held start taken at edge %0d after the clock restarts, %0d expected", edges_to_busy, ERASE_EDGES));
      @(negedge clk);
      start = 1'b0;
      finish_write("write of cell 1 after the erase");
      check(at_target === 1'b1 && done === 1'b0 && refused === 1'b0,
            "cell 1 taken without rewrite, and only its new write reported");
    end
    close_case("erase with the clock stopped for its whole length");

    // Start during an erase
    // Such a start is dropped with refused low, with or without rewrite, and
    // is not taken later.
    @(negedge clk);
    #20;
    raise_erase("before a start");
    repeat (3) @(negedge clk);
    request(3'd3, 1'b0);
    erased("start without rewrite during the erase dropped");
    request(3'd3, 1'b1);
    erased("start with rewrite during the erase dropped");
    hold_erase(5, "with starts");
    nothing_after(30, "with starts");
    close_case("start during an erase is dropped with refused low");

    // Start on each edge after erase falls
    // erase falls 40 ns before edge 1, and a one-cycle start is sampled only
    // at edge k.
    trip_ns = 150.0;
    for (int k = 1; k <= ERASE_EDGES; k++) begin
      @(negedge clk);
      #20;
      raise_erase($sformatf("before a start at edge %0d", k));
      hold_erase(3, $sformatf("before a start at edge %0d", k));
      addr    = 3'd0;
      rewrite = 1'b0;
      repeat (k - 1) @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      if (k < ERASE_EDGES) begin
        erased($sformatf("start at edge %0d after erase fell dropped", k));
      end else begin
        check(busy === 1'b1 && pd === 1'b0 && sel === 8'd1 && refused === 1'b0,
              $sformatf("start at edge %0d after erase fell taken", k));
        finish_write("write of cell 0 after the erase");
        check(at_target === 1'b1, "cell 0 written");
      end
    end
    close_case("start first taken at edge 3 after erase falls");

    // A 20 ns erase between edges, under a held start
    begin : short_erase
      int edges_to_busy;

      @(negedge clk);
      #20;
      raise_erase("of 20 ns");
      addr  = 3'd0;
      start = 1'b1;
      #19;
      erase = 1'b0;
      edges_to_busy = 0;
      while (busy !== 1'b1 && edges_to_busy < 10) begin
        @(posedge clk);
        #1;
        edges_to_busy++;
      end
      check(edges_to_busy == ERASE_EDGES,
            $sformatf("held start taken at edge %0d after a 20 ns erase, %0d expected", edges_to_busy, ERASE_EDGES));
      check(refused === 1'b0, "cell 0 taken without rewrite after the short erase");
      @(negedge clk);
      start = 1'b0;
      finish_write("write of cell 0 after the short erase");
    end
    close_case("erase of 20 ns between edges holds a start off to edge 3");

    // Reset after the erase cases
    // A reset over an erase leaves nothing of the erase behind, so a start
    // held over the release of rst_n is taken at the first edge, as it is
    // without an erase.
    begin : reset_over_erase
      int edges_to_busy;

      trip_ns = -1.0;
      request(3'd5, 1'b0);
      await_inj_en(1'b1, "injection armed");
      #437;
      rst_n = 1'b0;
      #1;
      erased("reset ends injection at once");
      @(negedge clk);
      #20;
      erase = 1'b1;
      repeat (2) @(negedge clk);
      #20;
      erase = 1'b0;
      repeat (2) @(negedge clk);
      erased("asleep through a reset over an erase");
      trip_ns = 150.0;
      addr    = 3'd5;
      rewrite = 1'b0;
      start   = 1'b1;
      #10;
      rst_n = 1'b1;
      edges_to_busy = 0;
      while (busy !== 1'b1 && edges_to_busy < 10) begin
        @(posedge clk);
        #1;
        edges_to_busy++;
      end
      check(edges_to_busy == 1, $sformatf("held start taken at edge %0d after reset, 1 expected", edges_to_busy));
      @(negedge clk);
      start = 1'b0;
      finish_write("write of cell 5 after the reset");
      check(at_target === 1'b1 && refused === 1'b0, "cell 5 written without rewrite after the reset");
    end
    request(3'd5, 1'b0);
    check(refused === 1'b1 && busy === 1'b0, "cell 5 refused again after its write");
    close_case("reset over an erase, start at the first edge after reset");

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
