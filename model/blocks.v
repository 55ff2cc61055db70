// ----------------------------------------------------------------------
// blocks.v  behavioural divider, sa_flop, retime and loop logic
// ----------------------------------------------------------------------
`timescale 1ns/1ps

// ----------------------------------------------------------------------
// Divider
// ----------------------------------------------------------------------
module divider_bhv #(parameter real TC_RISE = 0.05, parameter real TC_FALL = 0.05) (
    input        ck,
    input        restart,
    input  [3:0] n,
    output reg   tc,
    output       strobe
);
    reg       armed = 1'b0;
    reg       armed_seen = 1'b0;
    reg [4:0] count = 5'd0;

    initial tc = 1'b0;

    always @(posedge restart)
        armed <= ~armed;

    // count saturates so that a fast ring never wraps back onto N
    always @(posedge ck)
        if (armed != armed_seen) begin
            armed_seen <= armed;
            count      <= 5'd1;
        end else if (count != 5'd0 && count != 5'd31)
            count <= count + 5'd1;

    // high for the one cycle after the first edge that sees the restart
    assign strobe = (count == 5'd1);

    // half-cycle retimed terminal count
    always @(negedge ck)
        if (count == {1'b0, n})
            tc <= #(TC_RISE) 1'b1;
        else if (count == 5'd1)
            tc <= #(TC_FALL) 1'b0;
endmodule

// ----------------------------------------------------------------------
// Sense-amplifier flop
// ----------------------------------------------------------------------
module sa_flop_bhv #(parameter real RISE = 0.3, parameter real FALL = 0.3) (
    input      clk,
    input      d,
    output reg early
);
    initial early = 1'b0;

    always @(posedge clk)
        if (d)
            early <= #(RISE) 1'b1;
        else
            early <= #(FALL) 1'b0;
endmodule

// ----------------------------------------------------------------------
// Edge counter
// ----------------------------------------------------------------------
// Four-flop Johnson counter of rising ring edges. The count after the
// edge at which the divider's strobe falls is captured and held until the
// same edge of the next period. Both are reset while the ring is stopped.
module edge_count_bhv #(parameter real TCQ = 0.05) (
    input            ck,
    input            en,
    input            strobe,
    output reg [3:0] count
);
    reg [3:0] johnson = 4'd0;

    initial count = 4'd0;

    always @(posedge ck or negedge en)
        if (!en) begin
            johnson <= 4'd0;
            count   <= 4'd0;
        end else begin
            johnson <= #(TCQ) {johnson[2:0], ~johnson[3]};
            if (strobe)
                count <= #(TCQ) {johnson[2:0], ~johnson[3]};
        end
endmodule

// ----------------------------------------------------------------------
// Retime, proportional path, modulator, decoder
// ----------------------------------------------------------------------
module retime_bhv #(parameter real TCQ = 0.05) (
    input            ck,
    input            ring_en,
    input            upd,
    input      [6:0] band_in,
    input      [6:0] fine_in,
    input      [1:0] frac,
    input      [3:0] pgain,
    input            early,
    output reg [6:0] band,
    output   [126:0] fine_n,
    output     [3:0] prop_n,
    output           dith_n
);
    reg [1:0] upd_sync = 2'b00;
    reg       upd_seen = 1'b0;
    reg [6:0] fine_q   = 7'd0;
    reg [1:0] frac_q   = 2'd0;
    reg [3:0] pgain_q  = 4'd0;
    reg       early_q  = 1'b0;
    reg [1:0] quarter  = 2'd0;
    reg [1:0] acc      = 2'd0;
    reg       carry    = 1'b0;

    initial band = 7'd0;

    // update handshake
    always @(posedge ck) begin
        upd_sync <= {upd_sync[0], upd};
        if (upd_sync[1] != upd_seen) begin
            upd_seen <= upd_sync[1];
            band     <= #(TCQ) band_in;
            fine_q   <= #(TCQ) fine_in;
            frac_q   <= #(TCQ) frac;
            pgain_q  <= #(TCQ) pgain;
        end
    end

    // While the ring is stopped the code latches follow ctrl, and the first
    // low phase after the start loads once more, as the reset synchroniser
    // of the cell does.
    reg       start_load = 1'b0;

    always @(ring_en or upd or band_in or fine_in or frac or pgain)
        if (!ring_en) begin
            band       = band_in;
            fine_q     = fine_in;
            frac_q     = frac;
            pgain_q    = pgain;
            upd_sync   = {upd, upd};
            upd_seen   = upd;
            start_load = 1'b1;
        end

    always @(negedge ck)
        if (start_load) begin
            start_load <= 1'b0;
            band       <= #(TCQ) band_in;
            fine_q     <= #(TCQ) fine_in;
            frac_q     <= #(TCQ) frac;
            pgain_q    <= #(TCQ) pgain;
        end

    // proportional path
    always @(posedge ck)
        early_q <= #(TCQ) early;

    assign prop_n = ~({4{early_q}} & pgain_q);

    // first-order modulator at a quarter of the ring rate
    always @(posedge ck) begin
        quarter <= quarter + 2'd1;
        if (quarter == 2'd3)
            {carry, acc} <= #(TCQ) {1'b0, acc} + {1'b0, frac_q};
    end

    // A load of frac 0 drops the unit at once, so a carry of the whole
    // code never meets the unit left by the old fraction.
    assign dith_n = ~(carry & |frac_q);

    // thermometer decoder
    genvar i;
    generate
        for (i = 0; i < 127; i = i + 1) begin : element
            assign fine_n[i] = ~(i < fine_q);
        end
    endgenerate
endmodule

// ----------------------------------------------------------------------
// Loop logic for d_cosim
// ----------------------------------------------------------------------
// The edge counter and its capture run in the logic on the bridged ring
// clock, as the divider does.
// The Icarus shim of d_cosim passes at most 32 bits a port, so the
// outputs are split into the ring's codes and the monitors. The ring
// model takes the fine load as a binary count, so the thermometer is
// summed back here instead of crossing 127 bridges.
//
//   in[15]      rst_n          ring[19]     ring_en
//   in[14]      ref_clk        ring[18:12]  band[6:0]
//   in[13]      ck             ring[11:5]   loaded fine elements[6:0]
//   in[12]      standby        ring[4:1]    prop_n[3:0]
//   in[11]      reg_we         ring[0]      dith_n
//   in[10:8]    reg_addr[2:0]
//   in[7:0]     reg_wdata[7:0] monitor[15]  gate_en
//                              monitor[14]  lock
//                              monitor[13]  lol
//                              monitor[12]  range_err
//                              monitor[11]  early
//                              monitor[10]  tc
//                              monitor[9]   upd
//                              monitor[8:2] fine from ctrl[6:0]
//                              monitor[1:0] frac from ctrl[1:0]
module jiastride_loop_logic #(
    parameter real TC_RISE    = 0.05,
    parameter real TC_FALL    = 0.05,
    parameter real EARLY_RISE = 0.3,
    parameter real EARLY_FALL = 0.3
) (
    input  [15:0] in,
    output [19:0] ring,
    output [15:0] monitor
);
    wire         rst_n   = in[15];
    wire         ref_clk = in[14];
    wire         ck      = in[13];

    wire   [3:0] n;
    wire   [6:0] band_in, fine_in;
    wire   [1:0] frac;
    wire   [3:0] pgain;
    wire         upd, ring_en, gate_en, lock, lol, range_err;
    wire         tc, strobe, early;
    wire   [3:0] edges;
    wire   [6:0] band;
    wire [126:0] fine_n;
    wire   [3:0] prop_n;
    wire         dith_n;

    jiastride_ctrl_cosim ctrl (
        .in  ({edges, rst_n, ref_clk, early, in[12:0]}),
        .out ({n, band_in, fine_in, frac, pgain, upd, ring_en, gate_en, lock, lol, range_err})
    );

    divider_bhv #(.TC_RISE(TC_RISE), .TC_FALL(TC_FALL)) divider (
        .ck(ck), .restart(ref_clk), .n(n), .tc(tc), .strobe(strobe)
    );

    sa_flop_bhv #(.RISE(EARLY_RISE), .FALL(EARLY_FALL)) sa_flop (
        .clk(ref_clk), .d(tc), .early(early)
    );

    edge_count_bhv edge_count (.ck(ck), .en(ring_en), .strobe(strobe), .count(edges));

    retime_bhv retime (
        .ck(ck), .ring_en(ring_en), .upd(upd), .band_in(band_in), .fine_in(fine_in), .frac(frac),
        .pgain(pgain), .early(early), .band(band), .fine_n(fine_n),
        .prop_n(prop_n), .dith_n(dith_n)
    );

    // loaded elements
    function automatic [6:0] loaded(input [126:0] thermometer_n);
        integer k;
        begin
            loaded = 7'd0;
            for (k = 0; k < 127; k = k + 1)
                loaded = loaded + {6'd0, ~thermometer_n[k]};
        end
    endfunction

    assign ring    = {ring_en, band, loaded(fine_n), prop_n, dith_n};
    assign monitor = {gate_en, lock, lol, range_err, early, tc, upd, fine_in, frac};
endmodule
