`timescale 1ns / 1ps

module burst_controller #(
    parameter int WAKE_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] code,
    output logic [6:0] therm,
    output logic [2:0] bin,
    output logic       run_enable
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] WAKE = COUNT_BITS'(WAKE_CYCLES);
    localparam logic [COUNT_BITS-1:0] RUN_AT = COUNT_BITS'(WAKE_CYCLES - 2);
    localparam logic [5:0] MID_CODE = 6'd32;

    logic [1:0] pd_sync;
    logic       pd_s;
    logic       reset;
    logic       hold;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic [5:0] code_in;
    logic [5:0] code_q;
    logic       passing;

    // pd synchroniser
    always_ff @(posedge clk or posedge pd) begin
        if (pd) pd_sync <= 2'b11;
        else    pd_sync <= {pd_sync[0], 1'b0};
    end

    assign pd_s  = pd_sync[1];
    assign reset = pd_s | ~rst_n;

    // The hold is set by the pd level, not by the synchroniser, so a power-up in power-down holds
    // too. Only a reset with pd low clears it, at a clk edge inside the reset, because the kit has no
    // flip-flop with both an asynchronous set and an asynchronous reset.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)          hold <= 1'b1;
        else if (!rst_n) hold <= 1'b0;
    end

    // wake-up counter
    assign count_next = (count == WAKE) ? count : count + 1'b1;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) count <= '0;
        else       count <= count_next;
    end

    assign passing = !hold || count_next >= WAKE;

    // A code stream that runs on in power-down stops at the first gate behind each pin.
    assign code_in = pd ? 6'd0 : code;

    // input register, decode and outputs
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            code_q     <= MID_CODE;
            therm      <= 7'b0001111;
            bin        <= 3'b000;
            run_enable <= 1'b0;
        end else begin
            code_q     <= code_in;
            run_enable <= !hold || count_next >= RUN_AT;
            if (passing) begin
                for (int k = 0; k < 7; k++) therm[k] <= code_q[5:3] > 3'(k);
                bin <= code_q[2:0];
            end else begin
                therm <= 7'b0001111;
                bin   <= 3'b000;
            end
        end
    end

endmodule
