// idac8 logic reset test

`timescale 1ns/10ps

module idac8_logic_reset_tb;

    localparam int          CLOCKS_LOW      = 2;
    localparam int          CLOCKS_RELEASED = 40;
    localparam logic [31:0] SEED            = 32'h5eed_0008;

    logic        clk;
    logic        en;
    logic [7:0]  d;
    logic [14:0] t;
    logic [3:0]  b;

    idac8_logic dut (.clk(clk), .en(en), .d(d), .t(t), .b(b));

    int          samples;
    int          unknown_outputs;
    logic        en_was_low;
    logic        counting;
    logic [31:0] random_state;

    function automatic logic [31:0] next_random(input logic [31:0] state);
        logic [31:0] value = state;
        value = value ^ (value << 13);
        value = value ^ (value >> 17);
        value = value ^ (value << 5);
        return value;
    endfunction

    // Count output bits that are x or z
    task automatic sample();
        logic [18:0] outputs = {t, b};
        int          unknown = 0;
        samples++;
        for (int i = 0; i < 19; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown++;
        if (unknown > 0)
            $display("logic_reset_tb: %0d unknown outputs at %0t: t %b b %b", unknown, $time, t, b);
        unknown_outputs += unknown;
    endtask

    // Run one clock period from its rising edge, en set at 9 ns and samples at 5 and 15 ns
    task automatic cycle(input logic [7:0] code, input logic en_level);
        clk = 1'b1;
        #5;
        if (counting)
            sample();
        #4;
        en = en_level;
        if (en_level === 1'b0)
            en_was_low = 1'b1;
        else if (en_level === 1'b1 && en_was_low)
            counting = 1'b1;
        #1;
        clk = 1'b0;
        d   = code;
        #5;
        if (counting)
            sample();
        #5;
    endtask

    // Every flop starts at x, and the inputs too until en falls. The count starts with the
    // first sample after en rises from low and runs to the end, so it covers the two clocks in
    // which the synchroniser holds the outputs at 0 and the 40 clocks after, in which they
    // follow d. While en is low the outputs are checked by the logic bench.
    initial begin
        $timeformat(-9, 1, " ns", 0);
        samples         = 0;
        unknown_outputs = 0;
        en_was_low      = 1'b0;
        counting        = 1'b0;
        random_state    = SEED;
        clk             = 1'b0;
        en              = 1'bx;
        d               = 8'bx;
        #10;

        $display("logic_reset_tb: clocks with en and d unknown");
        repeat (3) cycle(8'bx, 1'bx);

        $display("logic_reset_tb: en low for %0d clocks", CLOCKS_LOW);
        repeat (CLOCKS_LOW) cycle(8'hff, 1'b0);

        $display("logic_reset_tb: en released, %0d clocks of random codes", CLOCKS_RELEASED);
        cycle(8'hff, 1'b1);
        repeat (CLOCKS_RELEASED) begin
            random_state = next_random(random_state);
            cycle(random_state[7:0], 1'b1);
        end

        $display("logic_reset_tb: summary samples=%0d unknown_outputs=%0d", samples, unknown_outputs);
        $display("logic_reset_tb: end of test");
        $finish;
    end

endmodule
