// ----------------------------------------------------------------------
// sequencer.v  register writes and case events for loop runs
// ----------------------------------------------------------------------
`timescale 1ns/1ps

// ----------------------------------------------------------------------
// Program sequencer
// ----------------------------------------------------------------------
// Steps are read from program.hex in the working directory and run on
// falling reference edges, so a write holds for one period around the
// controller's rising sampling edge.
//
//   Bits    Field
//   31:28   op: 0 end, 1 write, 2 wait, 3 wait for lock, 4 set levels
//   10:8    write: reg_addr
//   7:0     write: reg_wdata
//   15:0    wait: periods
//   27:16   wait for lock: timeout in periods
//   15      wait for lock: lock must fall first
//   14:0    wait for lock: periods that lock must hold
//   4:0     set levels: {deep, rst_n, standby, droop, drift}
//
// A wait for lock starts again when lock drops within its hold. The
// timeout counts from the start of the step, and a step that times out
// goes on with the next one; the bench finds the missing lock in the
// waveforms.
module sequencer #(parameter SIZE = 128) (
    input            ref_clk,
    input            lock,
    output reg       rst_n,
    output reg       standby,
    output reg       droop,
    output reg       deep,
    output reg       drift,
    output reg       reg_we,
    output reg [2:0] reg_addr,
    output reg [7:0] reg_wdata,
    output reg [6:0] step,
    output reg       done
);
    reg [31:0] steps [0:SIZE-1];
    reg [15:0] count;
    reg [11:0] waited;
    reg        locked_seen;
    reg        fell;
    reg        started;

    // An input edge from the unknown state at time zero can come before
    // the program is read, so steps begin only once it is.
    reg        ready = 1'b0;

    reg  [31:0] word;

    integer i;
    initial begin
        for (i = 0; i < SIZE; i = i + 1)
            steps[i] = 32'd0;
        $readmemh("program.hex", steps);
        rst_n       = 1'b0;
        standby     = 1'b0;
        droop       = 1'b0;
        deep        = 1'b0;
        drift       = 1'b0;
        reg_we      = 1'b0;
        reg_addr    = 3'd0;
        reg_wdata   = 8'd0;
        step        = 7'd0;
        done        = 1'b0;
        count       = 16'd0;
        waited      = 12'd0;
        locked_seen = 1'b0;
        fell        = 1'b0;
        started     = 1'b0;
        ready       = 1'b1;
    end

    task next;
        begin
            step        <= step + 7'd1;
            count       <= 16'd0;
            waited      <= 12'd0;
            locked_seen <= 1'b0;
            fell        <= 1'b0;
            started     <= 1'b0;
        end
    endtask

    always @(negedge ref_clk) begin
        word   = steps[step];
        reg_we <= 1'b0;
        if (ready && !done)
            case (word[31:28])
                4'd0: done <= 1'b1;
                4'd1: begin
                    reg_we    <= 1'b1;
                    reg_addr  <= word[10:8];
                    reg_wdata <= word[7:0];
                    next;
                end
                4'd2: begin
                    if (count + 16'd1 >= word[15:0])
                        next;
                    else
                        count <= count + 16'd1;
                end
                4'd3: begin
                    started <= 1'b1;
                    waited  <= waited + 12'd1;
                    if (!lock)
                        fell <= 1'b1;
                    if (locked_seen) begin
                        if (!lock) begin
                            locked_seen <= 1'b0;
                            count       <= 16'd0;
                        end else if (count + 16'd1 >= {1'b0, word[14:0]})
                            next;
                        else
                            count <= count + 16'd1;
                    end else if (lock && started && (fell || !word[15]))
                        locked_seen <= 1'b1;
                    else if (waited == word[27:16])
                        next;
                end
                4'd4: begin
                    {deep, rst_n, standby, droop, drift} <= word[4:0];
                    next;
                end
                default: done <= 1'b1;
            endcase
    end
endmodule

// ----------------------------------------------------------------------
// Loop logic with its sequencer
// ----------------------------------------------------------------------
//   in[1]        ref_clk       events[13:7]  step
//   in[0]        ck            events[6]     done
//                              events[5]     deep
//                              events[4]     droop
//                              events[3]     drift
//                              events[2]     standby
//                              events[1]     rst_n
//                              events[0]     reg_we
// The block delays (ns) are set by the model bench from transistor runs
// at the corner.
module jiastride_loop_bench #(
    parameter real TC_RISE    = 0.05,
    parameter real TC_FALL    = 0.05,
    parameter real EARLY_RISE = 0.3,
    parameter real EARLY_FALL = 0.3
) (
    input   [1:0] in,
    output [19:0] ring,
    output [15:0] monitor,
    output [13:0] events
);
    wire       ref_clk = in[1];
    wire       ck      = in[0];
    wire       rst_n, standby, droop, deep, drift, reg_we, done;
    wire [2:0] reg_addr;
    wire [7:0] reg_wdata;
    wire [6:0] step;

    sequencer program_steps (
        .ref_clk(ref_clk), .lock(monitor[14]), .rst_n(rst_n), .standby(standby),
        .droop(droop), .deep(deep), .drift(drift), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .step(step), .done(done)
    );

    jiastride_loop_logic #(
        .TC_RISE(TC_RISE), .TC_FALL(TC_FALL), .EARLY_RISE(EARLY_RISE), .EARLY_FALL(EARLY_FALL)
    ) logic_core (
        .in      ({rst_n, ref_clk, ck, standby, reg_we, reg_addr, reg_wdata}),
        .ring    (ring),
        .monitor (monitor)
    );

    assign events = {step, done, deep, droop, drift, standby, rst_n, reg_we};
endmodule
