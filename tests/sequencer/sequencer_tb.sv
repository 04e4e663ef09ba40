// Self-checking testbench of the read sequencer against its window table

module sequencer_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam realtime PERIOD = 100ns;
    localparam int      NUM_OUTPUTS = 12;

    logic clk = 1'b0;
    logic reset_n;
    logic start = 1'b0;
    logic tx_en = 1'b1;
    logic shutter = 1'b0;

    logic rst, tx, iso, sel, col_en, az, azp, shr_b, shr_t, shs_b, shs_t, done;

    sequencer dut (
        .clk(clk), .reset_n(reset_n), .start(start), .tx_en(tx_en), .shutter(shutter),
        .rst(rst), .tx(tx), .iso(iso), .sel(sel), .col_en(col_en), .az(az), .azp(azp),
        .shr_b(shr_b), .shr_t(shr_t), .shs_b(shs_b), .shs_t(shs_t), .done(done)
    );

    always #(PERIOD / 2) clk = !clk;

    // Window table in us from start, where done holds until the next start
    string names[NUM_OUTPUTS] = '{"rst", "tx", "iso", "sel", "col_en", "az", "azp", "shr_b", "shr_t", "shs_b", "shs_t", "done"};
    bit    idle[NUM_OUTPUTS]     = '{1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0};
    real   begin_us[NUM_OUTPUTS] = '{1.0, 4.2, 4.1, 0.0, 0.0, 2.5, 2.6, 4.0, 2.6, 5.9, 4.2, 6.1};
    real   end_us[NUM_OUTPUTS]   = '{6.5, 4.4, 4.6, 6.5, 6.5, 6.5, 6.5, 4.2, 4.1, 6.1, 6.0, 1.0e9};

    localparam real READ_US = 6.5;

    // Reference state
    // A read runs from the edge that takes start until 6.5 us later, and a start at that last edge
    // is still inside the read, so every pair of reads is separated by at least one idle clock.
    int  failures = 0;
    int  seed = 7;
    int  clocks_since_start = -1;
    bit  read_transfer = 1'b0;
    bit  read_active = 1'b0;
    bit  shutter_tx = 1'b0;

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            clocks_since_start = -1;
            read_active = 1'b0;
            shutter_tx = 1'b0;
        end else begin
            if (clocks_since_start >= 0)
                clocks_since_start++;
            if (start && !read_active) begin
                clocks_since_start = 0;
                read_transfer = tx_en;
            end
            read_active = clocks_since_start >= 0 && clocks_since_start * 0.1 < READ_US - 0.05;
            shutter_tx = !read_active && shutter;
        end
    end

    function automatic bit expected(int index);
        real t_us;
        bit  asserted;
        if (!reset_n)
            return idle[index];
        t_us = clocks_since_start * 0.1 + 0.05;
        if (clocks_since_start < 0 || (t_us > READ_US && names[index] != "done"))
            return names[index] == "tx" ? shutter_tx : idle[index];
        asserted = t_us > begin_us[index] && t_us < end_us[index];
        if (names[index] == "tx" && !read_transfer)
            asserted = 1'b0;
        return asserted ? !idle[index] : idle[index];
    endfunction

    function automatic logic actual(int index);
        case (index)
            0: return rst;
            1: return tx;
            2: return iso;
            3: return sel;
            4: return col_en;
            5: return az;
            6: return azp;
            7: return shr_b;
            8: return shr_t;
            9: return shs_b;
            10: return shs_t;
            default: return done;
        endcase
    endfunction

    task automatic check_outputs();
        for (int i = 0; i < NUM_OUTPUTS; i++) begin
            if (actual(i) !== expected(i)) begin
                failures++;
                if (failures <= 20)
                    $display("mismatch at %0.1f ns: %s is %b, expected %b (clock %0d of the read)",
                             $realtime, names[i], actual(i), expected(i), clocks_since_start);
            end
        end

        // The plates may rejoin amp only after the reference and reset switches have opened
        if (az === 1'b1 && azp === 1'b0) begin
            failures++;
            $display("overlap at %0.1f ns: azp is low while az is high", $realtime);
        end
    endtask

    // Check in the middle of every clock
    always @(negedge clk)
        check_outputs();

    // Stimulus helpers
    task automatic wait_clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start(bit transfer);
        @(negedge clk);
        start = 1'b1;
        tx_en = transfer;
        @(negedge clk);
        start = 1'b0;
    endtask

    initial begin
        reset_n = 1'b0;

        // Reset and idle
        #(PERIOD * 2.3);
        check_outputs();
        reset_n = 1'b1;
        wait_clocks(5);

        // Normal read
        pulse_start(1'b1);
        wait_clocks(75);

        // Reset-reset read
        pulse_start(1'b0);
        wait_clocks(75);

        // Start during a read, at its last edge, and tx_en moving inside the read
        pulse_start(1'b1);
        wait_clocks(20);
        pulse_start(1'b0);
        tx_en = 1'b0;
        wait_clocks(42);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        tx_en = 1'b1;
        wait_clocks(10);

        // Back-to-back reads at the first edge that takes start
        pulse_start(1'b1);
        wait_clocks(64);
        pulse_start(1'b0);
        wait_clocks(64);
        pulse_start(1'b1);
        wait_clocks(80);

        // Reset in the middle of a read, between clock edges
        pulse_start(1'b1);
        wait_clocks(44);
        #(PERIOD / 4);
        reset_n = 1'b0;
        #1;
        check_outputs();
        wait_clocks(3);
        reset_n = 1'b1;
        wait_clocks(5);
        pulse_start(1'b1);
        wait_clocks(75);

        // Shutter while idle, held into a read, and raised inside a read
        wait_clocks(3);
        shutter = 1'b1;
        wait_clocks(3);
        shutter = 1'b0;
        wait_clocks(4);
        shutter = 1'b1;
        wait_clocks(2);
        pulse_start(1'b1);
        wait_clocks(10);
        shutter = 1'b0;
        wait_clocks(30);
        shutter = 1'b1;
        wait_clocks(40);
        shutter = 1'b0;
        wait_clocks(5);

        // Random gaps, kinds, shutters and stray starts
        for (int read = 0; read < 20; read++) begin
            pulse_start($unsigned($random(seed)) % 2);
            repeat (55 + $unsigned($random(seed)) % 20) begin
                @(negedge clk);
                start = $unsigned($random(seed)) % 16 == 0;
                tx_en = $unsigned($random(seed)) % 2;
                shutter = $unsigned($random(seed)) % 8 == 0;
            end
            shutter = 1'b0;
            start = 1'b0;
        end
        wait_clocks(80);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
