`timescale 1ns / 1ps

// Sequencer with one input and one output vector, for d_cosim
module sequencer_cosim (
  input  wire [8:0]  inputs,
  output wire [14:0] outputs
);

  logic       clk;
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

  // The leftmost bit of each vector is element 0 of the d_cosim port list.
  assign {clk, rst_n, start, addr[0], addr[1], addr[2], rewrite, erase, stopped} = inputs;

  // pd leaves inverted. d_cosim holds every output at 0 until Icarus first
  // runs, and the harness maps this 0 to pd high, so the operating point is
  // taken asleep.
  assign outputs = {~pd, sel[0], sel[1], sel[2], sel[3], sel[4], sel[5], sel[6], sel[7],
                    inj_en, busy, done, at_target, timeout, refused};

  sequencer core (
    .clk,
    .rst_n,
    .start,
    .addr,
    .stopped,
    .rewrite,
    .erase,
    .pd,
    .sel,
    .inj_en,
    .busy,
    .done,
    .at_target,
    .timeout,
    .refused
  );

endmodule
