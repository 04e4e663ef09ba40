// Reset test of the read sequencer from unknown inputs

module reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime PERIOD = 100ns;
    localparam int      NUM_OUTPUTS = 12;

    logic clk;
    logic reset_n;
    logic start;
    logic tx_en;
    logic shutter;

    logic [NUM_OUTPUTS-1:0] outputs;
    logic [NUM_OUTPUTS-1:0] seen_unknown = '0;
    bit                     checking = 1'b0;
    int                     seed = 11;

    sequencer dut (
        .clk(clk), .reset_n(reset_n), .start(start), .tx_en(tx_en), .shutter(shutter),
        .rst(outputs[0]), .tx(outputs[1]), .iso(outputs[2]), .sel(outputs[3]), .col_en(outputs[4]),
        .az(outputs[5]), .azp(outputs[6]), .shr_b(outputs[7]), .shr_t(outputs[8]), .shs_b(outputs[9]),
        .shs_t(outputs[10]), .done(outputs[11])
    );

    // Any X or Z counts once per output
    always @(outputs or negedge clk or posedge checking)
        if (checking)
            for (int i = 0; i < NUM_OUTPUTS; i++)
                if ($isunknown(outputs[i]))
                    seen_unknown[i] = 1'b1;

    // Clock that starts from X
    initial begin
        clk = 1'bx;
        #(PERIOD * 1.3);
        clk = 1'b0;
        forever #(PERIOD / 2) clk = !clk;
    end

    initial begin
        reset_n = 1'bx;
        start = 1'bx;
        tx_en = 1'bx;
        shutter = 1'bx;
        #(PERIOD * 3.45);

        // Reset between clock edges, with start still unknown
        reset_n = 1'b0;
        #1;
        checking = 1'b1;
        #(PERIOD * 3);

        // Idle after release with tx_en left unknown, which a quiet sequencer never samples
        start = 1'b0;
        shutter = 1'b0;
        #(PERIOD * 2);
        reset_n = 1'b1;
        #(PERIOD * 20);

        // One read of a random kind, to show that no unknown was held inside
        tx_en = $random(seed);
        shutter = $random(seed);
        start = 1'b1;
        #PERIOD;
        start = 1'b0;
        #(PERIOD * 80);

        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
