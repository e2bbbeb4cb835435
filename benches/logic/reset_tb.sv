// Reset test of the conversion control
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        running = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        pd_only = 1'b0;
    logic [30:0] therm = '0;

    logic [4:0]  code, code_pd;
    logic        valid, valid_pd;

    int unsigned seed = 7;
    int unknown = 0;
    int checks = 0;

    // Clear one instance by rst_n and the other by pd alone
    katlix_control dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .therm(therm), .code(code), .valid(valid)
    );

    katlix_control dut_pd (
        .clk(clk), .rst_n(1'b1), .pd(pd_only), .therm(therm), .code(code_pd), .valid(valid_pd)
    );

    // Run the clock, or hold it low as in power-down
    always begin
        #(PERIOD / 2);
        if (running) clk = ~clk;
        else clk = 1'b0;
    end

    // Apply a new thermometer level on every falling edge
    always @(negedge clk) therm = (31'h1 << ($urandom(seed) % 32)) - 31'h1;

    // Count unknown output bits of one instance
    function automatic int count_unknown(input logic [5:0] outputs);
        int found = 0;
        for (int i = 0; i < 6; i++) begin
            if ($isunknown(outputs[i])) found++;
        end
        return found;
    endfunction

    task automatic check(input string phase);
        int found;
        found = count_unknown({valid, code}) + count_unknown({valid_pd, code_pd});
        checks += 2;
        unknown += found;
        if (found != 0) begin
            $display("reset_tb: %.1f ns %s: code %b valid %b, code_pd %b valid_pd %b, %0d unknown",
                     $realtime, phase, code, valid, code_pd, valid_pd, found);
        end
    endtask

    // Check on every falling edge of a running clock
    task automatic run_cycles(input int cycles, input string phase);
        repeat (cycles) begin
            @(negedge clk);
            check(phase);
        end
    endtask

    // Check a few times while the clock is stopped
    task automatic hold(input real span, input string phase);
        repeat (4) begin
            #(span / 4);
            check(phase);
        end
    endtask

    initial begin
        // Clear both instances from their unknown start with the clock stopped
        #5;
        $display("reset_tb: clock stopped, rst_n and pd asserted");
        rst_n = 1'b0;
        pd_only = 1'b1;
        #1 check("clear asserted, clock stopped");
        hold(40, "clear held, clock stopped");

        $display("reset_tb: clear released, clock stopped");
        rst_n = 1'b1;
        pd_only = 1'b0;
        hold(40, "clear released, clock stopped");

        $display("reset_tb: clock started, 12 periods");
        running = 1'b1;
        run_cycles(12, "clock running after release");

        $display("reset_tb: rst_n asserted with the clock running");
        #3.7 rst_n = 1'b0;
        #1 check("rst_n asserted, clock running");
        run_cycles(4, "rst_n held, clock running");
        #6.1 rst_n = 1'b1;
        run_cycles(8, "rst_n released, clock running");

        $display("reset_tb: pd pulses of 2 ns and 1.5 periods with the clock running");
        #2.3 pd = 1'b1; pd_only = 1'b1;
        #2 pd = 1'b0; pd_only = 1'b0;
        #0.5 check("after 2 ns pd pulse");
        run_cycles(8, "clock running after 2 ns pd pulse");
        #4.9 pd = 1'b1; pd_only = 1'b1;
        #1 check("pd asserted, clock running");
        #(1.5 * PERIOD - 1) pd = 1'b0; pd_only = 1'b0;
        run_cycles(8, "clock running after long pd pulse");

        $display("reset_tb: power-down with the clock stopped, release and restart");
        @(negedge clk);
        #3 pd = 1'b1; pd_only = 1'b1;
        running = 1'b0;
        #1 check("pd asserted, clock stopping");
        hold(100, "pd held, clock stopped");
        pd = 1'b0; pd_only = 1'b0;
        hold(60, "pd released, clock stopped");
        running = 1'b1;
        run_cycles(8, "clock restarted after power-down");

        $display("reset_tb: reset with the clock stopped after running");
        @(negedge clk);
        running = 1'b0;
        #30 rst_n = 1'b0;
        hold(40, "rst_n asserted, clock stopped");
        rst_n = 1'b1;
        hold(40, "rst_n released, clock stopped");
        running = 1'b1;
        run_cycles(8, "clock restarted after reset");

        $display("reset_tb: %0d checks of six outputs", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
