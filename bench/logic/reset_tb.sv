// Reset test of metlc_logic from unknown and from running states.
`timescale 1ps/1ps
module reset_tb;

  localparam int ROUNDS  = 24;
  localparam int OUTPUTS = 9;

  logic       clk_ctrl;
  logic       rst_n;
  logic       fdiv;
  logic [1:0] q;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  logic [7:0] reg_rdata;
  logic       pfd_enable;
  logic [1:0] force_mode;
  logic [4:0] icp;
  logic [3:0] band;
  logic       out5g_en;
  logic       out2g5_en;
  logic       lock;
  logic       cal_fail;

  metlc_logic dut (.*);

  // CLOCKS
  // clk_ctrl at 78.125 MHz and the divider within 10% of 1.25 GHz, each stoppable.
  logic   ctrl_running = 1'b0;
  logic   divider_running = 1'b0;
  real    divider_period = 800.0;  // ps, fvco/8
  integer seed = 20261;

  initial begin
    clk_ctrl = 1'b0;
    forever begin
      #6400;
      if (ctrl_running) clk_ctrl = ~clk_ctrl;
    end
  end

  // Gray state 00 01 11 10, fdiv rising as q enters 00
  initial begin
    integer state;
    state = 0;
    forever begin
      #(divider_period);
      if (divider_running) begin
        state = (state + 1) % 4;
        case (state)
          0: begin q = 2'b00; #40 fdiv = 1'b1; end
          1: q = 2'b01;
          2: begin q = 2'b11; #40 fdiv = 1'b0; end
          default: q = 2'b10;
        endcase
      end
    end
  end

  // OUTPUT CHECKS
  logic [OUTPUTS-1:0] unknown;    // one bit an output, set once any bit of it is unknown
  integer             wrong_values = 0;
  integer             checks = 0;

  function automatic logic [7:0] reset_read(input logic [2:0] address);
    case (address)
      3'd0:    return 8'h1c;
      3'd2:    return 8'h10;
      3'd3:    return 8'h98;
      default: return 8'h00;
    endcase
  endfunction

  task automatic check_outputs(input string when);
    logic [2:0] held_addr;
    held_addr = reg_addr;
    checks++;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      if ($isunknown(reg_rdata)) unknown[0] = 1'b1;
      else if (reg_rdata !== reset_read(3'(address))) begin
        wrong_values++;
        $display("%s: address %0d reads %h, reset value %h", when, address, reg_rdata,
                 reset_read(3'(address)));
      end
    end
    reg_addr = held_addr;
    if ($isunknown(pfd_enable)) unknown[1] = 1'b1;
    if ($isunknown(force_mode)) unknown[2] = 1'b1;
    if ($isunknown(icp))        unknown[3] = 1'b1;
    if ($isunknown(band))       unknown[4] = 1'b1;
    if ($isunknown(out5g_en))   unknown[5] = 1'b1;
    if ($isunknown(out2g5_en))  unknown[6] = 1'b1;
    if ($isunknown(lock))       unknown[7] = 1'b1;
    if ($isunknown(cal_fail))   unknown[8] = 1'b1;
    if ({pfd_enable, force_mode, icp, band, out5g_en, out2g5_en, lock, cal_fail} !== 16'b0_00_10000_0000_0000) begin
      wrong_values++;
      $display("%s: pfd_enable %b force_mode %b icp %0d band %0d out5g_en %b out2g5_en %b lock %b cal_fail %b",
               when, pfd_enable, force_mode, icp, band, out5g_en, out2g5_en, lock, cal_fail);
    end
  endtask

  // REGISTER TRAFFIC
  task automatic random_write();
    @(negedge clk_ctrl);
    reg_addr  = 3'($unsigned($random(seed)) % 8);
    reg_wdata = 8'($unsigned($random(seed)));
    reg_we    = 1'b1;
    @(negedge clk_ctrl);
    reg_we = 1'b0;
  endtask

  task automatic start_write(input logic [7:0] data);
    @(negedge clk_ctrl);
    reg_addr  = 3'd0;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk_ctrl);
    reg_we = 1'b0;
  endtask

  initial begin
    unknown = '0;

    // FROM POWER-UP, CLOCKS STOPPED AND INPUTS UNKNOWN
    rst_n     = 1'bx;
    fdiv      = 1'bx;
    q         = 2'bxx;
    reg_we    = 1'bx;
    reg_addr  = 3'bxxx;
    reg_wdata = 8'hxx;
    #1000;
    rst_n = 1'b0;
    #1000;
    check_outputs("power-up, in reset");

    fdiv     = 1'b0;
    q        = 2'b00;
    reg_we   = 1'b0;
    ctrl_running    = 1'b1;
    divider_running = 1'b1;
    #100000;
    check_outputs("power-up, in reset with clocks");
    rst_n = 1'b1;
    #100000;
    check_outputs("power-up, after release");

    // FROM RUNNING STATES
    for (int round = 0; round < ROUNDS; round++) begin
      divider_period = 800.0 * (0.9 + 0.2 * real'($unsigned($random(seed)) % 1000) / 1000.0);
      ctrl_running    = 1'b1;
      divider_running = 1'b1;
      rst_n = 1'b1;
      repeat (3) @(posedge clk_ctrl);
      repeat ($unsigned($random(seed)) % 4) random_write();
      case ($unsigned($random(seed)) % 3)
        0: start_write(8'h1d);
        1: start_write(8'h1e);
        default: random_write();
      endcase

      // run 0.1 to 16 us, then reset at a random instant, in some rounds with the clocks stopped
      // or with clk_ctrl alone stopped long enough for the reference watchdog to trip
      #(100000 + 1000 * ($unsigned($random(seed)) % 16000));
      if (round % 2 == 1) begin
        ctrl_running    = 1'b0;
        divider_running = 1'b0;
      end else if (round % 4 == 2) begin
        ctrl_running = 1'b0;
        #50000;
      end
      #($unsigned($random(seed)) % 12800);
      rst_n = 1'b0;
      #1000;
      check_outputs($sformatf("round %0d, in reset", round));
      ctrl_running    = 1'b1;
      divider_running = 1'b1;
      #50000;
      rst_n = 1'b1;
      #100000;
      check_outputs($sformatf("round %0d, after release", round));
    end

    $display("reset checks: %0d", checks);
    $display("wrong_reset_values = %0d", wrong_values);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
