`timescale 1ns/1ps
// Sirdop loop controller for ngspice d_cosim: one input vector and the outputs in two vectors, in the
// bit order of doc/interfaces.md ("Co-simulation vectors"): dlo = dout[24:0] (25 bits),
// dhi = dout[52:25] (28 bits). The split is needed because ngspice's Verilator shim (vlnggen,
// ngspice 45) wraps any port wider than 32 bits onto its low word (dout[32] read back as dout[0]).
// N_ENS is passed to the controller (the Makefile builds N_ENS = 64 and N_ENS = 4 libraries); the
// other parameters are the controller's defaults (N_TR = 96, the benches' 3 us T/R cycle).
module sirdop_ctrl_cosim #(
  parameter int N_ENS = 64
) (
  input  wire [4:0]  din,    // {cmp_q, pd_req, acquire, rst_n, clk}
  output wire [24:0] dlo,    // dout[24:0]
  output wire [27:0] dhi     // dout[52:25]
);

  wire [52:0] dout;
  assign dlo = dout[24:0];
  assign dhi = dout[52:25];

  sirdop_ctrl #(.N_ENS(N_ENS)) u_ctrl (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .acquire    (din[2]),
    .pd_req     (din[3]),
    .cmp_q      (din[4]),
    .t          (dout[14:0]),
    .b          (dout[20:15]),
    .lna_rst    (dout[21]),
    .buf_rst    (dout[22]),
    .ref_smp    (dout[23]),
    .int_a      (dout[24]),
    .int_b      (dout[25]),
    .xfer_a     (dout[26]),
    .xfer_b     (dout[27]),
    .az         (dout[28]),
    .rst_sh     (dout[29]),
    .rst_a      (dout[30]),
    .rst_b      (dout[31]),
    .comp_clk   (dout[32]),
    .pd         (dout[33]),
    .tx_trig    (dout[34]),
    .code       (dout[44:35]),
    .code_idx   (dout[47:45]),
    .code_valid (dout[48]),
    .locked     (dout[49]),
    .thr_s      (dout[50]),
    .thr_t      (dout[51]),
    .ens_first  (dout[52])
  );

endmodule
