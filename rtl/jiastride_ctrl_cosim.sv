// ----------------------------------------------------------------------
// jiastride_ctrl_cosim.sv  controller packed for ngspice d_cosim
// ----------------------------------------------------------------------

`timescale 1ns/1ps

// One input and one output vector, because some d_cosim back ends reorder
// separate ports.
//
//   Vector     Bits     Signal
//   in         19:16    edge_count[3:0]
//   in         15       rst_n
//   in         14       ref_clk
//   in         13       early
//   in         12       standby
//   in         11       reg_we
//   in         10:8     reg_addr[2:0]
//   in         7:0      reg_wdata[7:0]
//   out        29:26    n[3:0]
//   out        25:19    band[6:0]
//   out        18:12    fine[6:0]
//   out        11:10    frac[1:0]
//   out        9:6      pgain[3:0]
//   out        5        upd
//   out        4        ring_en
//   out        3        gate_en
//   out        2        lock
//   out        1        lol
//   out        0        range_err

module jiastride_ctrl_cosim (
  input  logic [19:0] in,
  output logic [29:0] out
);

  logic [7:0] reg_rdata;
  logic [3:0] n;
  logic [6:0] band;
  logic [6:0] fine;
  logic [1:0] frac;
  logic [3:0] pgain;
  logic       upd;
  logic       ring_en;
  logic       gate_en;
  logic       lock;
  logic       lol;
  logic       range_err;

  jiastride_ctrl ctrl (
    .ref_clk   (in[14]),
    .rst_n     (in[15]),
    .early     (in[13]),
    .edge_count (in[19:16]),
    .standby   (in[12]),
    .reg_we    (in[11]),
    .reg_addr  (in[10:8]),
    .reg_wdata (in[7:0]),
    .reg_rdata (reg_rdata),
    .n         (n),
    .band      (band),
    .fine      (fine),
    .frac      (frac),
    .pgain     (pgain),
    .upd       (upd),
    .ring_en   (ring_en),
    .gate_en   (gate_en),
    .lock      (lock),
    .lol       (lol),
    .range_err (range_err)
  );

  assign out = {n, band, fine, frac, pgain, upd, ring_en, gate_en, lock, lol, range_err};

endmodule
