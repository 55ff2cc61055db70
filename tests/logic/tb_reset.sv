// ----------------------------------------------------------------------
// tb_reset.sv  controller outputs known after reset
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module tb_reset;

  localparam int RESET_PERIODS = 4;
  localparam int RUN_PERIODS   = 200;

  logic       ref_clk   = 1'b0;
  logic       rst_n     = 1'b1;
  logic       early     = 1'bx;
  logic [3:0] edge_count = 4'bxxxx;
  logic       standby   = 1'bx;
  logic       reg_we    = 1'bx;
  logic [2:0] reg_addr  = 3'bxxx;
  logic [7:0] reg_wdata = 8'bxxxx_xxxx;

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

  jiastride_ctrl dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .early     (early),
    .edge_count (edge_count),
    .standby   (standby),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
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

  always #10 ref_clk = ~ref_clk;

  // Outputs in port order, reg_rdata in the high byte
  logic [37:0] outputs;
  logic [37:0] unknown = '0;
  string       names [38];

  assign outputs = {reg_rdata, n, band, fine, frac, pgain, upd, ring_en, gate_en, lock, lol, range_err};

  initial begin
    for (int i = 0; i < 8; i++) names[30 + i] = $sformatf("reg_rdata[%0d]", i);
    for (int i = 0; i < 4; i++) names[26 + i] = $sformatf("n[%0d]", i);
    for (int i = 0; i < 7; i++) names[19 + i] = $sformatf("band[%0d]", i);
    for (int i = 0; i < 7; i++) names[12 + i] = $sformatf("fine[%0d]", i);
    for (int i = 0; i < 2; i++) names[10 + i] = $sformatf("frac[%0d]", i);
    for (int i = 0; i < 4; i++) names[6 + i]  = $sformatf("pgain[%0d]", i);
    names[5] = "upd";
    names[4] = "ring_en";
    names[3] = "gate_en";
    names[2] = "lock";
    names[1] = "lol";
    names[0] = "range_err";
  end

  task automatic sample();
    for (int i = 0; i < 38; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  // Reset is asserted with every flop still unknown, held for a few
  // periods and released with the inputs still unknown. Outputs are
  // sampled 1 ns after every clock edge, and reg_rdata at the end once for
  // every address.
  initial begin
    int count;
    #5 rst_n = 1'b0;
    repeat (2 * RESET_PERIODS) begin
      @(ref_clk);
      #1 sample();
    end
    rst_n = 1'b1;
    repeat (2 * RUN_PERIODS) begin
      @(ref_clk);
      #1 sample();
    end

    // Every register address, the table among them
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1 sample();
    end

    count = 0;
    for (int i = 0; i < 38; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown output %s", names[i]);
      end
    $display("RESULT unknown_outputs=%0d checked_bits=38 reset_periods=%0d run_periods=%0d",
             count, RESET_PERIODS, RUN_PERIODS);
    $finish;
  end

endmodule
