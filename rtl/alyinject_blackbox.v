`timescale 1ns / 1ps

// The macro's ports for a chip's flow, in the schematic's order. Its contents
// are the drawn layout.
(* blackbox *)
module alyinject (
  inout  wire vdd,
  inout  wire vss,
  inout  wire vneg,
  inout  wire vtun,
  inout  wire vtarg,
  inout  wire vcg_read,
  inout  wire vread,
  inout  wire iout0,
  inout  wire iout1,
  inout  wire iout2,
  inout  wire iout3,
  inout  wire iout4,
  inout  wire iout5,
  inout  wire iout6,
  inout  wire iout7,
  input  wire pd,
  input  wire sel0,
  input  wire sel1,
  input  wire sel2,
  input  wire sel3,
  input  wire sel4,
  input  wire sel5,
  input  wire sel6,
  input  wire sel7,
  input  wire inj_en,
  output wire stopped
);
endmodule
