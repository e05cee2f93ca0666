`timescale 1ns / 1ps

module tb_burst_controller;

    localparam int WAKE_CYCLES = 16;
    localparam real PERIOD = 3.279;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic [5:0] code = 6'd0;
    logic [6:0] therm;
    logic [2:0] bin;
    logic       run_enable;
    logic       clk_g;

    int failures = 0;

    // clock gate as in the circuit
    assign clk_g = clk & ~pd;

    burst_controller #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk(clk_g), .rst_n, .pd, .code, .therm, .bin, .run_enable
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [6:0] thermometer(input logic [2:0] msbs);
        logic [6:0] value = '0;
        for (int k = 0; k < msbs; k++) value[k] = 1'b1;
        return value;
    endfunction

    // reference model: edges since the synchronised release and the way out of reset
    int         edges_since_pd = 0;
    int         wake_edge = 0;
    bit         woke_from_pd = 1'b1;
    bit         in_reset = 1'b1;
    logic [5:0] registered = 6'd32;
    logic [6:0] expected_therm = 7'b0001111;
    logic [2:0] expected_bin = 3'b000;
    logic       expected_run = 1'b0;

    task automatic model_reset();
        in_reset = 1'b1;
        registered = 6'd32;
        expected_therm = 7'b0001111;
        expected_bin = 3'b000;
        expected_run = 1'b0;
        wake_edge = 0;
    endtask

    always @(posedge pd) begin
        edges_since_pd = 0;
        woke_from_pd = 1'b1;
        model_reset();
    end

    always @(negedge rst_n) begin
        if (!pd) woke_from_pd = 1'b0;
        model_reset();
    end

    always @(posedge clk_g) begin
        if (!rst_n) woke_from_pd = 1'b0;
        edges_since_pd++;
        if (rst_n && edges_since_pd > 2) begin
            bit pass;
            in_reset = 1'b0;
            wake_edge++;
            pass = !woke_from_pd || wake_edge >= WAKE_CYCLES;
            expected_run = !woke_from_pd || wake_edge >= WAKE_CYCLES - 2;
            expected_therm = pass ? thermometer(registered[5:3]) : 7'b0001111;
            expected_bin = pass ? registered[2:0] : 3'b000;
            registered = code;
        end
    end

    // reduction xor, because this Icarus gives $isunknown of a concatenation as 1
    function automatic bit unknown_output();
        return (^{therm, bin, run_enable}) === 1'bx;
    endfunction

    // compare before every edge and after every input change
    task automatic compare(input string where);
        if (unknown_output()) begin
            failures++;
            $display("FAIL %s at %0t: unknown output therm=%b bin=%b run_enable=%b",
                     where, $time, therm, bin, run_enable);
        end else if (therm !== expected_therm || bin !== expected_bin || run_enable !== expected_run) begin
            failures++;
            $display("FAIL %s at %0t: therm=%b bin=%b run_enable=%b, expected %b %b %b", where, $time,
                     therm, bin, run_enable, expected_therm, expected_bin, expected_run);
        end
    endtask

    always @(negedge clk) if ($time > 1) compare("model");

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t", message, $time);
        end
    endtask

    // directed timing of a pd release, counted in edges after the synchroniser
    task automatic release_timing();
        int edge_index = 0;
        int first_pass = -1;
        int first_run = -1;
        code = 6'd63;
        #0.4 pd = 1'b0;
        repeat (2) @(posedge clk_g);
        repeat (WAKE_CYCLES + 4) begin
            @(posedge clk_g);
            edge_index++;
            #0.1;
            if (first_run < 0 && run_enable) first_run = edge_index;
            if (first_pass < 0 && therm == 7'b1111111) first_pass = edge_index;
        end
        check(first_pass == WAKE_CYCLES, $sformatf("first code after the release at edge %0d, expected %0d",
                                                  first_pass, WAKE_CYCLES));
        check(first_run == WAKE_CYCLES - 2, $sformatf("run_enable rose at edge %0d, expected %0d",
                                                     first_run, WAKE_CYCLES - 2));
    endtask

    task automatic pd_release_timing();
        #0.5 pd = 1'b1;
        cycles(3);
        release_timing();
    endtask

    initial begin
        // power-up in power-down and in reset, both from time zero
        pd = 1'b1;
        rst_n = 1'b0;
        #1;
        check(!unknown_output(), "unknown output in power-down and reset at power-up");
        check(therm == 7'b0001111 && bin == 3'b000 && run_enable == 1'b0, "mid code in power-down and reset");
        cycles(2);
        #0.3 rst_n = 1'b1;
        cycles(2);
        check(!unknown_output(), "unknown output in power-down after the reset");
        release_timing();

        // power-up in power-down alone, then a reset with pd low
        cycles(2);
        #0.1 pd = 1'b1;
        #0.9;
        check(!unknown_output(), "unknown output in power-down");
        check(therm == 7'b0001111 && bin == 3'b000 && run_enable == 1'b0, "mid code in power-down");
        cycles(1);
        release_timing();

        cycles(2);
        #0.3 rst_n = 1'b0;
        #0.1;
        check(!unknown_output(), "unknown output in reset");
        check(therm == 7'b0001111 && run_enable == 1'b0, "mid code and run_enable low in reset");
        cycles(2);
        code = 6'd5;
        #0.3 rst_n = 1'b1;
        @(posedge clk_g) #0.1;
        check(run_enable == 1'b1, "run_enable at the first edge after reset");
        check(therm == 7'b0001111 && bin == 3'b000, "mid code until the first code is registered");
        @(posedge clk_g) #0.1;
        check(therm == 7'b0000000 && bin == 3'd5, "first code after reset, no wake-up hold");

        // every code through the decoder
        for (int value = 0; value < 64; value++) begin
            @(negedge clk) code = 6'(value);
            @(posedge clk_g);
            @(posedge clk_g) #0.1;
            check(therm == thermometer(3'(value >> 3)) && bin == 3'(value),
                  $sformatf("decode of code %0d", value));
        end

        // pd in the middle of run, released between edges and on a high clock
        @(negedge clk) code = 6'd40;
        #0.7 pd = 1'b1;
        #0.1;
        check(therm == 7'b0001111 && bin == 3'b000 && run_enable == 1'b0, "pd resets the outputs at once");
        cycles(5);
        @(posedge clk) #0.3 pd = 1'b0;
        cycles(WAKE_CYCLES + 6);
        check(therm == thermometer(3'd5) && run_enable, "run after a release on a high clock");
        pd_release_timing();

        // a reset inside the wake-up hold ends in run at once
        #0.5 pd = 1'b1;
        cycles(3);
        #0.4 pd = 1'b0;
        cycles(6);
        #0.3 rst_n = 1'b0;
        cycles(2);
        #0.3 rst_n = 1'b1;
        cycles(4);
        check(run_enable == 1'b1 && therm == 7'b1111111, "reset during the hold leaves the controller in run");

        cycles(4);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
