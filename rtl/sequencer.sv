`timescale 1ns / 1ps

// The sequencer runs one write of the column at a time. An accepted start
// wakes the analog and selects the addressed cell, 22 cycles later it arms
// injection, and the synchronised stop latch or the timeout ends the write and
// marks the cell written before 20 cycles of readback and sleep. erase puts the
// macro to sleep and clears every status and written flag at once, without the
// clock, as rst_n does. A start is dropped while erase is high and for two
// edges after it falls, with refused left low, so refused only ever reports a
// written cell.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [2:0] addr,
  input  logic       stopped,
  // Each write adds charge. A written cell takes another write only with
  // rewrite set or after an erase, and a start without either is refused.
  input  logic       rewrite,
  // asynchronous, like rst_n
  input  logic       erase,
  output logic       pd,
  output logic [7:0] sel,
  output logic       inj_en,
  output logic       busy,
  output logic       done,
  output logic       at_target,
  output logic       timeout,
  // start to a written cell without rewrite
  output logic       refused
);

  localparam logic [15:0] WAKE_CYCLES    = 16'd22;
  localparam logic [15:0] TARGET_CYCLES  = 16'd5;
  localparam logic [15:0] TIMEOUT_CYCLES = 16'hffff;
  localparam logic [15:0] HOLD_CYCLES    = 16'd20;

  typedef enum logic [2:0] {
    SLEEP,
    WAKE,
    INJECT,
    STOP,
    HOLD
  } state_t;

  state_t      state;
  logic [15:0] cycles;
  logic [1:0]  stopped_sync;
  logic [7:0]  written;
  logic [1:0]  erase_sync;
  logic        clear_n;
  logic        request;

  // rst_n and erase clear the same registers
  assign clear_n = rst_n & ~erase;

  // erase synchroniser
  // erase sets both flops without the clock, and its release passes through
  // both, so a start is taken from the third edge after erase falls. rst_n
  // clears them only on a clock edge, because read_slang rejects a flop with
  // both an asynchronous set and clear.
  always_ff @(posedge clk or posedge erase) begin
    if (erase)       erase_sync <= 2'b11;
    else if (!rst_n) erase_sync <= 2'b00;
    else             erase_sync <= {erase_sync[0], 1'b0};
  end

  assign request = start & ~erase_sync[1];

  // stopped synchroniser
  // While inj_en is low the stop latch passes comp straight to stopped, and
  // comp pulses as cgbus rises at wake. The synchroniser is held clear until
  // injection is armed, so such a pulse late in the wake cannot carry into INJECT.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)     stopped_sync <= 2'b00;
    else if (!inj_en) stopped_sync <= 2'b00;
    else              stopped_sync <= {stopped_sync[0], stopped};
  end

  // Write steps. In WAKE, INJECT and HOLD, cycles equals the number of edges
  // since the step began, so a step of N cycles ends at the edge where it reads N.
  // clear_n is released as erase falls with no timing to the clock. That is
  // safe because every register holds its cleared value until erase_sync falls.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state     <= SLEEP;
      cycles    <= 16'd0;
      pd        <= 1'b1;
      sel       <= 8'd0;
      inj_en    <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      at_target <= 1'b0;
      timeout   <= 1'b0;
      refused   <= 1'b0;
      written   <= 8'd0;
    end else begin
      case (state)
        SLEEP: begin
          if (request && written[addr] && !rewrite) begin
            refused <= 1'b1;
          end else if (request) begin
            state     <= WAKE;
            cycles    <= 16'd1;
            pd        <= 1'b0;
            sel       <= 8'd1 << addr;
            busy      <= 1'b1;
            done      <= 1'b0;
            at_target <= 1'b0;
            timeout   <= 1'b0;
            refused   <= 1'b0;
          end
        end

        WAKE: begin
          if (cycles == WAKE_CYCLES) begin
            state  <= INJECT;
            cycles <= 16'd1;
            inj_en <= 1'b1;
          end else begin
            cycles <= cycles + 16'd1;
          end
        end

        // A stop seen within TARGET_CYCLES edges of arm means the cell was
        // already at target when injection began.
        INJECT: begin
          if (stopped_sync[1]) begin
            state   <= STOP;
            inj_en  <= 1'b0;
            written <= written | sel;
            if (cycles <= TARGET_CYCLES) at_target <= 1'b1;
            else                         done      <= 1'b1;
          end else if (cycles == TIMEOUT_CYCLES) begin
            state   <= STOP;
            inj_en  <= 1'b0;
            written <= written | sel;
            timeout <= 1'b1;
          end else begin
            cycles <= cycles + 16'd1;
          end
        end

        STOP: begin
          state  <= HOLD;
          cycles <= 16'd1;
        end

        HOLD: begin
          if (cycles == HOLD_CYCLES) begin
            state <= SLEEP;
            pd    <= 1'b1;
            sel   <= 8'd0;
            busy  <= 1'b0;
          end else begin
            cycles <= cycles + 16'd1;
          end
        end

        // unused encodings
        default: begin
          state  <= SLEEP;
          pd     <= 1'b1;
          sel    <= 8'd0;
          inj_en <= 1'b0;
          busy   <= 1'b0;
        end
      endcase
    end
  end

endmodule
