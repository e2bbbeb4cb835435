// Katlix conversion control

module katlix_control #(
    parameter int WAKE_CYCLES = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [30:0] therm,
    output logic [4:0]  code,
    output logic        valid
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + 1);

    logic                   clear_n;
    logic [32:0]            padded;
    logic [30:0]            corrected;
    logic [4:0]             ones;
    logic [1:0]             release_sync;
    logic [COUNT_WIDTH-1:0] wake_count;

    // Clear everything while powered down or in reset
    assign clear_n = rst_n & ~pd;

    // Filter bubbles with a three-bit majority
    // The bit below therm[0] reads as 1 and the bit above therm[30] as 0.
    always_comb begin
        padded = {1'b0, therm, 1'b1};
        for (int i = 0; i < 31; i++) begin
            corrected[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2])
                         | (padded[i] & padded[i+2]);
        end
    end

    // Count the ones
    always_comb begin
        ones = '0;
        for (int i = 0; i < 31; i++) begin
            ones = ones + {4'b0, corrected[i]};
        end
    end

    // Register the code
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            code <= '0;
        end else begin
            code <= ones;
        end
    end

    // Synchronise the release of the clear
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            release_sync <= '0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
        end
    end

    // Count wake-up periods, then raise valid
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            wake_count <= '0;
            valid      <= 1'b0;
        end else if (release_sync[1] && !valid) begin
            wake_count <= wake_count + 1'b1;
            if (wake_count == COUNT_WIDTH'(WAKE_CYCLES - 1)) begin
                valid <= 1'b1;
            end
        end
    end

endmodule
