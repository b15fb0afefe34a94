// idac8 decoder and retiming register

module idac8_logic (
    input  logic        clk,
    input  logic        en,
    input  logic [7:0]  d,
    output logic [14:0] t,
    output logic [3:0]  b
);

    logic        sync_stage;
    logic        clear_n;
    logic [3:0]  upper;
    logic [14:0] thermometer;

    // Synchronise the release of en
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync_stage <= 1'b0;
            clear_n    <= 1'b0;
        end else begin
            sync_stage <= 1'b1;
            clear_n    <= sync_stage;
        end
    end

    // Decode the upper nibble
    assign upper = d[7:4];

    always_comb begin
        for (int k = 0; k < 15; k++) begin
            thermometer[k] = (upper > 4'(k));
        end
    end

    // Register every output so that the drivers see no decoder glitch
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            t <= '0;
            b <= '0;
        end else begin
            t <= thermometer;
            b <= d[3:0];
        end
    end

endmodule
