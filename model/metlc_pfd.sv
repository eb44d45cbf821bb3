// Tri-state phase-frequency detector with its reset delay and enable.
`timescale 1ps/1fs
module metlc_pfd (
  input  logic ref_int,
  input  logic fdiv,
  input  logic enable,
  output logic up,
  output logic dn
);

  real t_pfd_reset = 170e-12; // up and dn both high this long in lock

  initial begin
    up = 1'b0;
    dn = 1'b0;
    void'($value$plusargs("t_pfd_reset=%g", t_pfd_reset));
  end

  // FLIP-FLOPS
  // A low enable holds both in reset, so edges are ignored.
  always @(posedge ref_int) if (enable) up = 1'b1;
  always @(posedge fdiv)    if (enable) dn = 1'b1;

  always @(negedge enable) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // RESET
  initial forever begin
    @(up or dn);
    if (up && dn) begin
      #(t_pfd_reset * 1e12);
      up = 1'b0;
      dn = 1'b0;
    end
  end

endmodule
