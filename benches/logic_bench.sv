// Katlix control logic around the model

`timescale 1ns / 1ps

// Icarus passes a typed string parameter on to the model only as a literal, so the file
// comes in as a define (iverilog -DLOGIC_BENCH_PARAMETERS='"FILE"').
`ifndef LOGIC_BENCH_PARAMETERS
`define LOGIC_BENCH_PARAMETERS "model/katlix_tt.params"
`endif

module logic_bench;

    localparam real PERIOD = 20.0;
    localparam real HALF = PERIOD / 2.0;
    localparam real FIRST_FALL = 15.0;
    localparam real REFHI_V = 1.3;
    localparam real REFLO_V = 0.3;
    localparam real VDD_V = 1.8;
    localparam real LSB = (REFHI_V - REFLO_V) / 32.0;
    localparam int  WAKE_CYCLES = 2;
    localparam real GATE_DELAY = 0.1;
    localparam real CHECK_AFTER = 1.0;
    localparam real STROBE_MARGIN = 0.25;
    localparam real TIME_LIMIT = 1.0e6;

    real        VIN = REFLO_V;
    logic       CLK = 1'b0;
    logic       PD = 1'b0;
    logic       RST_N = 1'b1;
    logic [4:0] CODE;
    logic       VALID;

    katlix_model #(
        .PARAMETERS (`LOGIC_BENCH_PARAMETERS),
        .NOISE      (1'b0)
    ) dut (
        .VIN   (VIN),
        .REFHI (REFHI_V),
        .REFLO (REFLO_V),
        .VDD   (VDD_V),
        .CLK   (CLK),
        .PD    (PD),
        .RST_N (RST_N),
        .CODE  (CODE),
        .VALID (VALID)
    );

    // Run CLK at 50 MHz, rising at 5 ns and falling at 15 ns
    initial begin
        #(FIRST_FALL - HALF);
        forever begin
            CLK = 1'b1;
            #(HALF) CLK = 1'b0;
            #(HALF);
        end
    end

    int   failures = 0;
    int   compared = 0;
    bit   armed = 1'b0;
    logic [31:0] seen;

    // Keep the conversion in flight and the one that the logic registers
    logic [30:0] converted_therm = '0;
    int          converted_bubble = -1;
    real         converted_vin = 0.0;
    logic [30:0] registered_clean;
    logic [30:0] registered_therm;
    int          registered_bubble;
    real         registered_vin;
    int          bubble_next = -1;
    logic [30:0] bubbled_therm;
    bit          forced = 1'b0;

    // Keep the release times and the VALID rise that they lead to
    real clear_asserted = 0.0;
    real clear_release = -1.0;
    real clock_release = -1.0;
    real valid_due = -1.0;
    real last_release = 0.0;
    real valid_rose = -1.0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Encode by a majority of three bits, then count the ones
    function automatic int encode(input logic [30:0] thermometer);
        logic [32:0] padded;
        int ones;
        padded = {1'b0, thermometer, 1'b1};
        ones = 0;
        for (int i = 0; i < 31; i++)
            if (int'(padded[i]) + int'(padded[i+1]) + int'(padded[i+2]) >= 2) ones++;
        return ones;
    endfunction

    // Give the code that the bubble rule expects for a clean code and one flipped bit
    // A bubble within one bit of the transition moves it by one step, and the padding
    // counts as a neighbour. Every other bubble is removed.
    function automatic int bubble_rule(input int clean, input int bit_index);
        if (bit_index == clean || bit_index == clean + 1) return clean + 1;
        if (bit_index == clean - 1 || bit_index == clean - 2) return clean - 1;
        return clean;
    endfunction

    function automatic bit is_thermometer(input logic [30:0] thermometer);
        return ((thermometer + 31'd1) & thermometer) == '0;
    endfunction

    // Pick a word with if, since Icarus pads a ternary of two literals to one width
    function automatic string pick(input bit first, input string when_true, input string when_false);
        if (first) return when_true;
        return when_false;
    endfunction

    // Reduce rather than call $isunknown, which Icarus gets wrong on a concatenation
    function automatic bit outputs_unknown();
        return (^{CODE, VALID}) === 1'bx;
    endfunction

    // Find the CLK phase of a time, 0 at a fall
    function automatic real phase_of(input real at);
        return at - FIRST_FALL - PERIOD * $floor((at - FIRST_FALL) / PERIOD);
    endfunction

    function automatic real next_fall(input real after);
        return after - phase_of(after) + PERIOD;
    endfunction

    function automatic real edge_distance(input real at);
        real in_half;
        in_half = phase_of(at) - HALF * $floor(phase_of(at) / HALF);
        return (in_half < HALF - in_half) ? in_half : HALF - in_half;
    endfunction

    // Find the logic clock edge that raises VALID
    // The clock generator leaves its hold on the next fall of CLK, which is the first logic
    // edge. Edges before the release of the clear do not count.
    function automatic real wake_edge(input real clear_at, input real clock_at);
        real edge_at;
        edge_at = next_fall(clock_at);
        while (edge_at <= clear_at) edge_at = next_fall(edge_at);
        for (int count = 1; count < WAKE_CYCLES + 2; count++) edge_at = next_fall(edge_at);
        return edge_at;
    endfunction

    // Track the clear and the clock hold
    always @(posedge PD or negedge RST_N) begin
        clear_asserted = $realtime;
        clear_release = -1.0;
        valid_due = -1.0;
    end

    always @(posedge PD) begin
        clock_release = -1.0;
        converted_therm = '0;
        converted_bubble = -1;
    end

    always @(negedge PD) if ($realtime > 0.0) begin
        last_release = $realtime;
        clock_release = $realtime + dut.clock_hold_ns;
        if (edge_distance(clock_release) < 0.5)
            fail($sformatf("clock release at %0.3f ns lies on a CLK edge, so the bench cannot time it",
                           clock_release));
        if (RST_N === 1'b1) begin
            clear_release = $realtime;
            valid_due = wake_edge(clear_release, clock_release);
        end
    end

    always @(posedge RST_N) if ($realtime > 0.0) begin
        last_release = $realtime;
        if (PD === 1'b0) begin
            clear_release = $realtime;
            valid_due = wake_edge(clear_release, clock_release);
        end
    end

    // Check the edges of VALID
    always @(posedge VALID) begin
        valid_rose = $realtime;
        if (valid_due < 0.0)
            fail("VALID rose with no wake-up count running");
        else if ($realtime < valid_due - 0.002 || $realtime > valid_due + 0.002)
            fail($sformatf("VALID rose at %0.3f ns, expected at %0.3f ns", $realtime, valid_due));
        valid_due = -1.0;
    end

    always @(negedge VALID) begin
        if (armed && !(PD === 1'b1 || RST_N === 1'b0))
            fail("VALID fell with no clear asserted");
        else if (armed && $realtime - clear_asserted > GATE_DELAY)
            fail($sformatf("VALID fell %0.3f ns after the clear", $realtime - clear_asserted));
    end

    // Check for unknown outputs
    always @(CODE or VALID) begin
        if (armed && outputs_unknown())
            fail($sformatf("CODE %b VALID %b unknown", CODE, VALID));
    end

    // Follow every conversion of the model and check the code it registers
    always @(negedge CLK) begin : conversion_check
        bit converting;
        int expected;
        int clean;

        registered_clean = converted_therm;
        registered_bubble = converted_bubble;
        registered_vin = converted_vin;
        registered_therm = converted_therm;
        if (converted_bubble >= 0) registered_therm[converted_bubble] = ~converted_therm[converted_bubble];
        converting = (dut.clock_held === 1'b0);
        converted_bubble = bubble_next;
        bubble_next = -1;

        #(CHECK_AFTER);
        if (armed && outputs_unknown())
            fail($sformatf("CODE %b VALID %b unknown", CODE, VALID));
        if (VALID === 1'b1) begin
            expected = encode(registered_therm);
            compared++;
            seen[CODE] = 1'b1;
            if (CODE !== expected)
                fail($sformatf("code %0d for %0.5f V, majority rule gives %0d (thermometer %b)",
                               CODE, registered_vin, expected, registered_therm));

            // Check a bubble on a clean thermometer against the rule as well
            clean = encode(registered_clean);
            if (registered_bubble >= 0 && is_thermometer(registered_clean)
                    && CODE !== bubble_rule(clean, registered_bubble))
                fail($sformatf("bubble at therm[%0d] over code %0d gives %0d, %s", registered_bubble, clean, CODE,
                               pick(bubble_rule(clean, registered_bubble) == clean,
                                    "a bubble away from the transition must be removed",
                                    "a bubble next to the transition moves the code by one step")));
        end
        if (forced) begin
            release dut.therm;
            forced = 1'b0;
        end

        // Expect what the comparators decide at the end of the strobe
        #(dut.strobe_end_ns - CHECK_AFTER + STROBE_MARGIN);
        if (converting) begin
            converted_vin = VIN;
            for (int k = 1; k <= 31; k++) converted_therm[k-1] = VIN > dut.threshold[k];
            if (converted_bubble >= 0) begin
                bubbled_therm = converted_therm ^ (31'd1 << converted_bubble);
                force dut.therm = bubbled_therm;
                forced = 1'b1;
            end
        end else begin
            converted_bubble = -1;
        end
    end

    // Apply one level for the next fall of CLK
    task automatic apply(input real level, input int bubble = -1);
        @(posedge CLK);
        VIN = level;
        bubble_next = bubble;
    endtask

    // Let the last two conversions reach the code register
    task automatic flush();
        repeat (2) @(posedge CLK);
    endtask

    task automatic report(input string phase, input int failures_before, input int compared_before, input int samples);
        $display("%s: %0d samples, %0d codes compared, %0d failed checks",
                 phase, samples, compared - compared_before, failures - failures_before);
        if (compared - compared_before < samples)
            fail($sformatf("%s compared %0d codes for %0d samples", phase, compared - compared_before, samples));
    endtask

    task automatic require_valid(input string phase);
        if (VALID !== 1'b1) fail($sformatf("VALID low at the start of the %s", phase));
    endtask

    // Wait for the pending VALID rise and check it came
    task automatic wait_wake(input string phase);
        real due;
        #(GATE_DELAY);
        due = valid_due;
        if (due < 0.0) begin
            fail($sformatf("%s: no wake-up count pending", phase));
        end else begin
            #(due + CHECK_AFTER - $realtime);
            if (VALID !== 1'b1)
                fail($sformatf("%s: VALID low %0.3f ns after its edge at %0.3f ns", phase, CHECK_AFTER, due));
            else
                $display("%s: VALID rose at %0.3f ns, %0.3f ns after the last release",
                         phase, valid_rose, valid_rose - last_release);
        end
    endtask

    // Wait for a time early in one half of CLK
    // When PD is to fall after pd_fall_after, the start moves on by 1.5 ns if the clock
    // release would come within 0.6 ns of a CLK edge, where its first logic edge is ambiguous.
    task automatic wait_for_half(input bit high, input real pd_fall_after);
        if (high) @(posedge CLK);
        else @(negedge CLK);
        #(1.0);
        if (pd_fall_after >= 0.0 && edge_distance($realtime + pd_fall_after + dut.clock_hold_ns) < 0.6) #(1.5);
    endtask

    // Run a ramp over the full scale and two LSB beyond
    task automatic ramp(input bit rising);
        int  failures_before, compared_before, samples;
        real level;
        failures_before = failures;
        compared_before = compared;
        seen = '0;
        require_valid(pick(rising, "rising ramp", "falling ramp"));
        samples = 36 * 16;
        for (int k = 0; k < samples; k++) begin
            level = rising ? REFLO_V - 2.0 * LSB + k * LSB / 16.0
                           : REFHI_V + 2.0 * LSB - LSB / 32.0 - k * LSB / 16.0;
            apply(level);
        end
        flush();
        for (int code = 0; code < 32; code++)
            if (!seen[code]) fail($sformatf("%s ramp never gave code %0d", pick(rising, "rising", "falling"), code));
        report(pick(rising, "rising ramp", "falling ramp"), failures_before, compared_before, samples);
    endtask

    // Run a sine about mid-scale
    task automatic sine(input real amplitude, input int samples, input int cycles);
        int failures_before, compared_before;
        failures_before = failures;
        compared_before = compared;
        require_valid("sine");
        for (int k = 0; k < samples; k++)
            apply(0.5 * (REFHI_V + REFLO_V) + amplitude * $sin(2.0 * 3.14159265358979 * cycles * k / samples));
        flush();
        report($sformatf("sine of %0.3f V, %0d cycles in %0d samples", amplitude, cycles, samples),
               failures_before, compared_before, samples);
    endtask

    // Flip every bit in turn over every code centre
    task automatic bubbles();
        int failures_before, compared_before;
        failures_before = failures;
        compared_before = compared;
        require_valid("bubbles");
        for (int code = 0; code < 32; code++)
            for (int bit_index = 0; bit_index < 31; bit_index++)
                apply(REFLO_V + (code + 0.5) * LSB, bit_index);
        flush();
        report("single bubbles", failures_before, compared_before, 32 * 31);
    endtask

    // Short power-down pulse in one half of CLK
    task automatic pd_pulse(input bit high, input real width);
        string phase;
        phase = $sformatf("%0.1f ns power-down pulse while CLK is %s", width, pick(high, "high", "low"));
        require_valid(phase);
        apply(REFLO_V + 20.5 * LSB);
        flush();
        wait_for_half(high, width);
        if (CODE === 5'd0) fail($sformatf("%s: CODE already 0 before the pulse", phase));
        PD = 1'b1;
        #(GATE_DELAY);
        if (VALID !== 1'b0) fail($sformatf("%s: VALID still high %0.1f ns after PD", phase, GATE_DELAY));
        if (CODE !== 5'd0) fail($sformatf("%s: CODE %0d, not cleared %0.1f ns after PD", phase, CODE, GATE_DELAY));
        #(width - GATE_DELAY) PD = 1'b0;
        wait_wake(phase);
    endtask

    // Power-down pulse in the middle of the wake-up count
    task automatic pd_during_count();
        string phase;
        phase = "power-down pulse during the wake-up count";
        wait_for_half(1'b1, 3.0);
        PD = 1'b1;
        #(3.0) PD = 1'b0;
        #(dut.clock_hold_ns);
        repeat (2) @(negedge CLK);
        wait_for_half(1'b1, 3.0);
        if (VALID !== 1'b0) fail($sformatf("%s: VALID high before the second pulse", phase));
        PD = 1'b1;
        #(3.0) PD = 1'b0;
        wait_wake(phase);
    endtask

    // Both releases, power-down first or reset first
    task automatic release_order(input bit pd_first, input bit before_clock);
        string phase;
        if (pd_first)
            phase = $sformatf("PD released before RST_N, RST_N %s the clock release",
                              pick(before_clock, "before", "after"));
        else
            phase = "RST_N released before PD";
        wait_for_half(1'b1, -1.0);
        RST_N = 1'b0;
        #(1.0) PD = 1'b1;
        #(GATE_DELAY);
        if (VALID !== 1'b0 || CODE !== 5'd0) fail($sformatf("%s: VALID %b CODE %0d under the clear", phase, VALID, CODE));
        repeat (3) @(negedge CLK);
        if (pd_first) begin
            wait_for_half(1'b1, 0.0);
            PD = 1'b0;
            if (before_clock) begin
                #(dut.clock_hold_ns / 2.0);
            end else begin
                #(dut.clock_hold_ns);
                repeat (3) @(negedge CLK);
            end
            wait_for_half(1'b1, -1.0);
            if (before_clock && $realtime > clock_release - 1.0)
                fail($sformatf("%s: the clock hold is too short to release RST_N ahead of it", phase));
            if (VALID !== 1'b0) fail($sformatf("%s: VALID high under reset", phase));
            RST_N = 1'b1;
        end else begin
            wait_for_half(1'b1, -1.0);
            RST_N = 1'b1;
            repeat (3) @(negedge CLK);
            wait_for_half(1'b1, 0.0);
            if (VALID !== 1'b0) fail($sformatf("%s: VALID high in power-down", phase));
            PD = 1'b0;
        end
        wait_wake(phase);
    endtask

    // Reset pulse with the clock running
    task automatic reset_pulse(input bit high);
        string phase;
        phase = $sformatf("reset pulse while CLK is %s", pick(high, "high", "low"));
        require_valid(phase);
        wait_for_half(high, -1.0);
        RST_N = 1'b0;
        #(GATE_DELAY);
        if (VALID !== 1'b0 || CODE !== 5'd0) fail($sformatf("%s: VALID %b CODE %0d under reset", phase, VALID, CODE));
        #(3.0 - GATE_DELAY) RST_N = 1'b1;
        wait_wake(phase);
    endtask

    // Stop a bench that hangs
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "logic bench: no end after %0.0f ns", TIME_LIMIT);
    end

    initial begin
        $display("logic bench: parameters %s", `LOGIC_BENCH_PARAMETERS);

        // Give the clear an edge after time zero
        #(1.0);
        RST_N = 1'b0;
        PD = 1'b1;
        #(GATE_DELAY);
        armed = 1'b1;
        if (outputs_unknown() || VALID !== 1'b0 || CODE !== 5'd0)
            fail($sformatf("CODE %b VALID %b after the first clear", CODE, VALID));
        if (dut.strobe_end_ns + STROBE_MARGIN >= HALF || CHECK_AFTER >= dut.strobe_end_ns)
            $fatal(1, "logic bench: the strobe must end between %0.1f ns and %0.1f ns after the fall of CLK",
                   CHECK_AFTER, HALF - STROBE_MARGIN);
        $display("logic bench: clock hold %0.3f ns, strobe end %0.3f ns", dut.clock_hold_ns, dut.strobe_end_ns);

        // Start up with PD released first
        repeat (2) @(negedge CLK);
        wait_for_half(1'b1, 0.0);
        PD = 1'b0;
        #(dut.clock_hold_ns);
        repeat (2) @(negedge CLK);
        wait_for_half(1'b1, -1.0);
        RST_N = 1'b1;
        wait_wake("start-up");
        $display("logic bench: thresholds %0.5f V to %0.5f V", dut.threshold[1], dut.threshold[31]);

        ramp(1'b1);
        ramp(1'b0);
        sine(0.52, 512, 53);
        sine(3.0 * LSB, 128, 7);
        bubbles();

        pd_pulse(1'b1, 3.0);
        pd_pulse(1'b0, 3.0);
        pd_pulse(1'b1, 7.0);
        pd_pulse(1'b0, 7.0);
        ramp(1'b1);
        pd_during_count();
        release_order(1'b1, 1'b1);
        release_order(1'b1, 1'b0);
        release_order(1'b0, 1'b0);
        reset_pulse(1'b1);
        reset_pulse(1'b0);
        ramp(1'b0);

        $display("logic bench: %0d codes compared", compared);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
