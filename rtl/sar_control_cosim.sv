// Controller wrapper for d_cosim

`timescale 1ns / 1ps

// vlnggen reorders scalar ports, and its shim passes no more than 32 bits of one port, so the
// controller is seen through one input vector and two output vectors of at most 22 bits. The nodes on
// the d_cosim instance follow din, then dout_a, then dout_b, each from its highest bit down.
module sar_control_cosim (
    input  logic [5:0]  din,
    output logic [19:0] dout_a,
    output logic [21:0] dout_b
);

  logic       sample, comp_en, eoc, ovr, busy;
  logic [8:0] cm, up_p, up_n;
  logic [9:0] data;

  sar_control control (
      .clk     (din[5]),
      .rst_n   (din[4]),
      .comp_p  (din[3]),
      .comp_n  (din[2]),
      .valid   (din[1]),
      .async_en(din[0]),
      .sample  (sample),
      .comp_en (comp_en),
      .cm      (cm),
      .up_p    (up_p),
      .up_n    (up_n),
      .data    (data),
      .eoc     (eoc),
      .ovr     (ovr),
      .busy    (busy)
  );

  assign dout_a = {sample, comp_en, cm, up_p};
  assign dout_b = {up_n, data, eoc, ovr, busy};

endmodule
