// Charge pump with its force modes, as a Norton source on each filter node.
`timescale 1ps/1fs
module metlc_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] icp,
  input  logic [1:0] force_mode,
  output real        i_out,   // into vctrl
  output real        g_out,   // force buffer conductance on vctrl
  output real        g_vc1,   // force buffer conductance on vc1
  output real        v_force  // force buffer voltage
);

  real vmid         = 0.575;
  real icp_unit     = 4e-6;
  real icp_offset   = 0.0;
  real icp_mismatch = 0.0;    // (Iup - Idn) / mean
  real r_force      = 300.0;

  initial begin
    void'($value$plusargs("vmid=%g", vmid));
    void'($value$plusargs("icp_unit=%g", icp_unit));
    void'($value$plusargs("icp_offset=%g", icp_offset));
    void'($value$plusargs("icp_mismatch=%g", icp_mismatch));
    void'($value$plusargs("r_force=%g", r_force));
    update();
    forever begin
      @(up or dn or icp or force_mode);
      update();
    end
  end

  function automatic real current(logic [4:0] code);
    return icp_offset + code * icp_unit;
  endfunction

  task automatic update();
    real i_up, i_dn;
    i_up = current(icp) * (1.0 + 0.5 * icp_mismatch);
    i_dn = current(icp) * (1.0 - 0.5 * icp_mismatch);
    v_force = vmid;
    case (force_mode)
      2'b00: begin // PFD drives the pump
        i_out = (up ? i_up : 0.0) - (dn ? i_dn : 0.0);
        g_out = 0.0;
        g_vc1 = 0.0;
      end
      2'b01: begin // both nodes at vmid
        i_out = 0.0;
        g_out = 1.0 / r_force;
        g_vc1 = 1.0 / r_force;
      end
      2'b10: begin // vc1 at vmid, pump up: vctrl = vmid + Icp R1
        i_out = i_up;
        g_out = 0.0;
        g_vc1 = 1.0 / r_force;
      end
      default: begin // vc1 at vmid, pump down: vctrl = vmid - Icp R1
        i_out = -i_dn;
        g_out = 0.0;
        g_vc1 = 1.0 / r_force;
      end
    endcase
  endtask

endmodule
