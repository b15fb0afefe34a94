// idac8 logic testbench

`timescale 1ns/10ps

module idac8_logic_tb;

    localparam int          RANDOM_CODES   = 12000;
    localparam logic [31:0] SEED           = 32'h1dac_0008;
    localparam int          MISMATCH_SHOWN = 10;

    // Ticks of 1 ns within a 20 ns clock period, counted from the rising edge
    localparam int RISE_LATE    = 19;
    localparam int RISE_EARLY   = 1;
    localparam int FALL_EARLY   = 9;
    localparam int FALL_LATE    = 11;
    localparam int DATA_TICK    = 10;
    localparam int NONE         = -1;

    logic        clk;
    logic        en;
    logic [7:0]  d;
    logic [14:0] t;
    logic [3:0]  b;

    idac8_logic dut (.clk(clk), .en(en), .d(d), .t(t), .b(b));

    // Reference model and counts
    int          edges_enabled;
    logic [7:0]  loaded;
    int          checks;
    int          mismatches;
    logic [31:0] signature;
    logic [31:0] random_state;

    function automatic logic [14:0] reference_t(input logic [3:0] upper);
        return 15'((16'd1 << upper) - 16'd1);
    endfunction

    function automatic int phase(input logic [1:0] index);
        case (index)
            2'd0:    return RISE_EARLY;
            2'd1:    return FALL_EARLY;
            2'd2:    return FALL_LATE;
            default: return RISE_LATE;
        endcase
    endfunction

    function automatic logic [31:0] next_random(input logic [31:0] state);
        logic [31:0] value = state;
        value = value ^ (value << 13);
        value = value ^ (value >> 17);
        value = value ^ (value << 5);
        return value;
    endfunction

    // Compare the outputs with the reference
    task automatic check(input int tick);
        logic [14:0] want_t;
        logic [3:0]  want_b;
        if (en === 1'b1 && edges_enabled >= 3) begin
            want_t = reference_t(loaded[7:4]);
            want_b = loaded[3:0];
        end else begin
            want_t = '0;
            want_b = '0;
        end
        checks++;
        if (t !== want_t || b !== want_b) begin
            mismatches++;
            if (mismatches <= MISMATCH_SHOWN)
                $display("logic_tb: mismatch at %0t tick %0d en %b d %02h: t %015b b %04b, expected t %015b b %04b",
                         $time, tick, en, d, t, b, want_t, want_b);
        end
    endtask

    // Run one clock period from its rising edge
    // The clock, data, en and the checks are all driven from this one process, so the order of
    // events within a time step is the same in every simulator.
    task automatic cycle(input logic [7:0] code, input int en_fall = NONE, input int en_rise = NONE);
        for (int tick = 0; tick < 20; tick++) begin
            if (tick == 0) begin
                clk = 1'b1;
                if (en === 1'b1) begin
                    if (edges_enabled < 3)
                        edges_enabled++;
                    loaded = d;
                end
            end
            if (tick == DATA_TICK) begin
                clk = 1'b0;
                d   = code;
            end
            if (tick == en_fall) begin
                en            = 1'b0;
                edges_enabled = 0;
            end
            if (tick == en_rise)
                en = 1'b1;
            signature = (signature ^ {16'(tick), 7'(0), en, d}) * 32'd16777619;
            #1;
            if (tick == 4 || tick == 14)
                check(tick + 1);
        end
    endtask

    task automatic random_cycles(input int count);
        for (int i = 0; i < count; i++) begin
            random_state = next_random(random_state);
            if (en === 1'b1 && random_state[23:16] == 8'd0)
                cycle(random_state[7:0], phase(random_state[9:8]), NONE);
            else if (en === 1'b0 && random_state[17:16] == 2'd0)
                cycle(random_state[7:0], NONE, phase(random_state[9:8]));
            else
                cycle(random_state[7:0]);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        checks        = 0;
        mismatches    = 0;
        signature     = 32'h811c9dc5;
        random_state  = SEED;
        edges_enabled = 0;
        loaded        = '0;
        clk           = 1'b0;
        en            = 1'b0;
        d             = 8'hff;
        #10;

        // Hold en low with a full-scale code
        $display("logic_tb: en low");
        repeat (4) cycle(8'hff);

        // Release en near each clock edge, then drop it near another
        $display("logic_tb: en released on each phase");
        for (int p = 0; p < 4; p++) begin
            cycle(8'hff, NONE, phase(2'(p)));
            cycle(8'h80);
            cycle(8'h7f);
            cycle(8'h0f);
            cycle(8'hf0);
            cycle(8'h55, phase(2'(p + 2)), NONE);
            cycle(8'haa);
        end
        cycle(8'h00, NONE, RISE_EARLY);
        repeat (3) cycle(8'h00);

        // Step through every carry upwards and downwards
        $display("logic_tb: codes 0 to 255 and back");
        for (int code = 0; code < 256; code++)
            cycle(8'(code));
        for (int code = 255; code >= 0; code--)
            cycle(8'(code));
        repeat (4) begin
            cycle(8'h00);
            cycle(8'hff);
        end
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            cycle(8'(1 << bit_index));
            cycle(~8'(1 << bit_index));
        end

        // Toggle en in the middle of a ramp
        $display("logic_tb: en toggled mid-stream");
        for (int code = 0; code < 256; code++) begin
            case (code)
                40:      cycle(8'(code), FALL_LATE, NONE);
                41:      cycle(8'(code), NONE, FALL_EARLY);
                100:     cycle(8'(code), RISE_EARLY, FALL_EARLY);
                160:     cycle(8'(code), FALL_LATE, RISE_LATE);
                200:     cycle(8'(code), RISE_LATE, NONE);
                203:     cycle(8'(code), NONE, RISE_EARLY);
                default: cycle(8'(code));
            endcase
        end

        // Run seeded random codes with occasional en drops
        $display("logic_tb: %0d random codes from seed %08h", RANDOM_CODES, SEED);
        if (en !== 1'b1)
            cycle(8'h00, NONE, RISE_EARLY);
        random_cycles(RANDOM_CODES);

        $display("logic_tb: summary checks=%0d mismatches=%0d stimulus=%08h", checks, mismatches, signature);
        $display("logic_tb: end of test");
        $finish;
    end

endmodule
