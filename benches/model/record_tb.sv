// Katlix model records

`timescale 1ns / 1ps

module record_tb #(
    parameter PARAMETERS = "katlix.params",
    parameter MODE       = "sine",
    parameter RECORD     = "record.txt",
    parameter LEVELS     = "levels.txt",
    parameter int    SEED       = 1,
    parameter bit    NOISE      = 1'b1,
    parameter int    SAMPLES    = 4096,
    parameter int    TONE_BIN   = 401,
    parameter real   AMPLITUDE  = 0.4456,
    parameter real   SUPPLY     = 1.8,
    parameter real   TOP        = 1.3,
    parameter real   BOTTOM     = 0.3,
    parameter real   RIPPLE     = 0.0,
    parameter real   RIPPLE_HZ  = 37.0e6,
    parameter real   RELEASE    = 55.6
);

    localparam real PERIOD = 20.0;
    localparam real CLOCK_START = 5.0;
    localparam real STEP_AT = 19.0;
    localparam real READ = 45.0;
    localparam int  WARMUP = 2;
    localparam real PI = 3.14159265358979;

    real  vin, vdd;
    real  sine_hertz = 0.0;
    logic clk, pd, rst_n;
    logic [4:0] code;
    logic valid;
    int   record;

    katlix_model #(.PARAMETERS(PARAMETERS), .SEED(SEED), .NOISE(NOISE)) dut (
        .VIN(vin), .REFHI(TOP), .REFLO(BOTTOM), .VDD(vdd), .CLK(clk), .PD(pd), .RST_N(rst_n),
        .CODE(code), .VALID(valid));

    // Clock from the bench, rising at 5 ns
    initial begin
        clk = 1'b0;
        #(CLOCK_START);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Supply with its ripple, in the ramp's absolute time
    initial begin
        vdd = SUPPLY;
        forever begin
            vdd = SUPPLY + RIPPLE / 2 * $sin(2 * PI * RIPPLE_HZ * ($realtime - WARMUP * PERIOD) * 1e-9);
            #0.05;
        end
    end

    // Sine input once its frequency is set
    always begin
        if (sine_hertz > 0.0) vin = (TOP + BOTTOM) / 2 + AMPLITUDE * $sin(2 * PI * sine_hertz * $realtime * 1e-9);
        #0.05;
    end

    // Sine at the tone bin, sampled on every fall of CLK
    task sine_record();
        real hertz;
        int  index;
        hertz = TONE_BIN * 1.0e9 / (SAMPLES * PERIOD);
        sine_hertz = hertz;
        pd = 1'b1;
        rst_n = 1'b0;
        #3 rst_n = 1'b1;
        #(RELEASE - 3) pd = 1'b0;
        wait (valid === 1'b1);
        @(posedge clk);
        $fdisplay(record, "# samples %0d bin %0d", SAMPLES, TONE_BIN);
        for (index = 0; index < SAMPLES; index++) begin
            @(posedge clk);
            if (valid !== 1'b1) $fatal(1, "record_tb: valid fell during the record");
            $fdisplay(record, "%0d %0d", index, code);
        end
    endtask

    // Staircase of the ramp bench, read as it reads the transistors
    task ramp_record();
        real levels [$];
        real level;
        int  file, count, index, read;
        file = $fopen(LEVELS, "r");
        if (file == 0) $fatal(1, "record_tb: cannot open %s", LEVELS);
        while ($fscanf(file, "%f", level) == 1) levels.push_back(level);
        $fclose(file);
        count = levels.size();
        pd = 1'b0;
        rst_n = 1'b0;
        vin = levels[0];
        #2 rst_n = 1'b1;
        fork
            for (index = 1; index < count; index++) begin
                #(PERIOD * (index - 1) + STEP_AT - $realtime);
                vin = levels[index - 1] + (levels[index] - levels[index - 1]) * 0.5;
                #1 vin = levels[index];
            end
            begin
                #(PERIOD + 1 - $realtime);
                for (read = 1; read <= 31; read++)
                    $fdisplay(record, "threshold %0d %.9f", read, dut.threshold[read]);
                for (read = 0; read < count; read++) begin
                    #(PERIOD * read + READ - $realtime);
                    $fdisplay(record, "sample %0d %0d", read, code);
                end
            end
        join
    endtask

    // Release from a long power-down
    task wake_record();
        vin = BOTTOM + 21.5 * (TOP - BOTTOM) / 32;
        pd = 1'b1;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #(RELEASE - 2) pd = 1'b0;
        wait (valid === 1'b1);
        $fdisplay(record, "valid_delay_ns %.3f", $realtime - RELEASE);
        #(PERIOD * 2);
        $fdisplay(record, "code %0d", code);
    endtask

    initial begin
        record = $fopen(RECORD, "w");
        if (record == 0) $fatal(1, "record_tb: cannot write %s", RECORD);
        if (MODE == "sine") sine_record();
        else if (MODE == "ramp") ramp_record();
        else if (MODE == "wake") wake_record();
        else $fatal(1, "record_tb: no mode %s", MODE);
        $fclose(record);
        $finish;
    end

endmodule
