// Reference buffer with the divide-by-4 that clocks the logic.
`timescale 1ps/1fs
module metlc_refbuf (
  input  logic ref_clk,
  output logic ref_int,
  output logic clk_ctrl
);

  real t_refbuf = 90e-12;  // reference edge to ref_int at the PFD
  real t_ctrl   = 200e-12; // reference edge to clk_ctrl at the logic
  real t_sample = 0.0;     // extra clk_ctrl delay at the logic
  logic second = 1'b0;

  initial begin
    ref_int  = 1'b0;
    clk_ctrl = 1'b0;
    void'($value$plusargs("t_refbuf=%g", t_refbuf));
    void'($value$plusargs("t_ctrl=%g", t_ctrl));
    void'($value$plusargs("t_sample=%g", t_sample));
  end

  task automatic set_sample(real delay);
    t_sample = delay;
  endtask

  // BUFFER
  always @(posedge ref_clk) fork
    #(t_refbuf * 1e12) ref_int = 1'b1;
  join_none

  always @(negedge ref_clk) fork
    #(t_refbuf * 1e12) ref_int = 1'b0;
  join_none

  // DIVIDE BY 4
  // clk_ctrl toggles on every second rising reference edge, so each scheduled
  // event is a toggle and a slowly swept t_sample keeps the edges in order.
  always @(posedge ref_clk) begin
    second = ~second;
    if (second) fork
      #((t_ctrl + t_sample) * 1e12) clk_ctrl = ~clk_ctrl;
    join_none
  end

endmodule
