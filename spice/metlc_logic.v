// Cosimulation shell of metlc_logic with one input and one output vector for d_cosim.

// vlnggen names the library after this file, and the benches load metlc_logic.so.
/* verilator lint_off DECLFILENAME */
module metlc_logic_cosim (
  input  wire [16:0] in_bus,
  output wire [23:0] out_bus
);

  metlc_logic u_logic (
    .rst_n      (in_bus[16]),
    .clk_ctrl   (in_bus[15]),
    .fdiv       (in_bus[14]),
    .q          (in_bus[13:12]),
    .reg_we     (in_bus[11]),
    .reg_addr   (in_bus[10:8]),
    .reg_wdata  (in_bus[7:0]),
    .pfd_enable (out_bus[23]),
    .force_mode (out_bus[22:21]),
    .icp        (out_bus[20:16]),
    .band       (out_bus[15:12]),
    .out5g_en   (out_bus[11]),
    .out2g5_en  (out_bus[10]),
    .lock       (out_bus[9]),
    .cal_fail   (out_bus[8]),
    .reg_rdata  (out_bus[7:0])
  );

endmodule
