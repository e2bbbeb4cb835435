// Katlix real-number model

`timescale 1ns / 1ps

module katlix_model #(
    parameter PARAMETERS = "model/katlix_tt.params",
    parameter int    SEED       = 1,
    parameter bit    NOISE      = 1'b1
) (
    input  real        VIN,
    input  real        REFHI,
    input  real        REFLO,
    input  real        VDD,
    input  logic       CLK,
    input  logic       PD,
    input  logic       RST_N,
    output logic [4:0] CODE,
    output logic       VALID
);

    localparam int TAPS = 31;
    localparam int POINTS = 64;

    // Parameters of one corner, read from the file
    real tap_fraction [1:TAPS];
    localparam int OFFSET = 0;     // comparator's residual offset
    localparam int HELD = 1;       // sampler's held-value error, input-referred
    localparam int STEP = 2;       // VDDC change from the fall of az to the end of the strobe
    real level [3][POINTS];
    real value [3][POINTS];
    int  points [3];
    real sensitivity;      // threshold per volt of VDDC change, V/V
    real noise_rms;        // input-referred noise, an estimate from .noise
    real az_fall_ns;       // after the fall of CLK
    real sample_ns;        // fall of trk after the fall of CLK
    real strobe_end_ns;    // fall of lat after the fall of CLK
    real clock_hold_ns;    // release of the clock generator after the fall of PD

    real  threshold [1:TAPS];
    logic [30:0] therm;
    logic clock_held;
    logic logic_clock;
    int   noise_seed;

    // Read the parameter file
    function automatic real interpolate(input int curve, input real at);
        int k;
        if (at <= level[curve][0]) return value[curve][0];
        for (k = 1; k < points[curve]; k++) begin
            if (at <= level[curve][k])
                return value[curve][k-1] + (value[curve][k] - value[curve][k-1])
                     * (at - level[curve][k-1]) / (level[curve][k] - level[curve][k-1]);
        end
        return value[curve][points[curve]-1];
    endfunction

    task automatic add_point(input int curve, input real at, input real figure);
        if (points[curve] == POINTS) $fatal(1, "katlix_model: more than %0d points in a curve", POINTS);
        if (points[curve] > 0 && at <= level[curve][points[curve]-1])
            $fatal(1, "katlix_model: levels must rise in %s", PARAMETERS);
        level[curve][points[curve]] = at;
        value[curve][points[curve]] = figure;
        points[curve]++;
    endtask

    initial begin
        int    file, index, found;
        string line;
        logic [8*16-1:0] key;
        real   first, second;

        points = '{0, 0, 0};
        foreach (tap_fraction[k]) tap_fraction[k] = -1.0;
        noise_seed = SEED;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "katlix_model: cannot open %s", PARAMETERS);
        while (!$feof(file)) begin
            line = "";
            found = $fgets(line, file);
            if (found == 0 || line.len() < 2 || line[0] == "#") continue;
            found = $sscanf(line, "%s %f %f", key, first, second);
            case (key)
                "tap":           tap_fraction[int'(first)] = second;
                "offset":        add_point(OFFSET, first, second);
                "held":          add_point(HELD, first, second);
                "vddc_step":     add_point(STEP, first, second);
                "sensitivity":   sensitivity = first;
                "noise_rms":     noise_rms = first;
                "az_fall_ns":    az_fall_ns = first;
                "sample_ns":     sample_ns = first;
                "strobe_end_ns": strobe_end_ns = first;
                "clock_hold_ns": clock_hold_ns = first;
                "corner":        ;
                default:         $fatal(1, "katlix_model: unknown line in %s: %s", PARAMETERS, line);
            endcase
        end
        $fclose(file);
        foreach (tap_fraction[k])
            if (tap_fraction[k] < 0.0) $fatal(1, "katlix_model: tap %0d missing in %s", k, PARAMETERS);
        if (points[OFFSET] < 2 || points[HELD] < 2 || points[STEP] < 2)
            $fatal(1, "katlix_model: %s needs two or more offset, held and vddc_step points", PARAMETERS);
    end

    // Clock generator parked in power-down and until VDDC has recovered
    // A macro that starts with PD low starts in its running state
    initial begin
        clock_held = 1'b1;
        #0.001 if (PD === 1'b0) clock_held = 1'b0;
    end
    always @(posedge PD) begin
        clock_held = 1'b1;
        disable release_wait;
    end
    // The clock generator leaves its hold on the next fall of CLK, which is the first logic edge
    always @(negedge PD) begin : release_wait
        #(clock_hold_ns);
        @(negedge CLK);
        if (!PD) clock_held = 1'b0;
    end

    // Logic clock rises on the fall of CLK
    assign logic_clock = ~CLK & ~clock_held;

    // One conversion on every fall of CLK
    always @(negedge CLK) begin : conversion
        real vdd_at_az, held_input, vddc_change, tap, noise;
        if (!clock_held) begin
            #(az_fall_ns) vdd_at_az = VDD;
            #(sample_ns - az_fall_ns) held_input = VIN;
            #(strobe_end_ns - sample_ns);
            for (int k = 1; k <= TAPS; k++) begin
                tap = REFLO + tap_fraction[k] * (REFHI - REFLO);
                vddc_change = interpolate(STEP, tap) + VDD - vdd_at_az;
                noise = NOISE ? noise_rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
                threshold[k] = tap
                             + interpolate(OFFSET, tap)
                             + interpolate(HELD, tap)
                             + sensitivity * vddc_change
                             + noise;
                therm[k-1] = held_input > threshold[k];
            end
        end
    end

    // Comparators hold no decision in power-down
    always @(posedge PD) therm = '0;

    katlix_control control (
        .clk   (logic_clock),
        .rst_n (RST_N),
        .pd    (PD),
        .therm (therm),
        .code  (CODE),
        .valid (VALID)
    );

endmodule
