// Read sequencer of the dunlin column. A start pulse taken while idle begins a read of 65 clocks,
// and a counter of those clocks sets each pulse against its window edges in 100 ns steps.
// Every output is a flip-flop loaded from the next counter state, so it changes on the clock edge
// without decode glitches. done rises when the held output is valid and stays high until the next
// start, and tx_en is sampled with start, so a read keeps its kind even if tx_en moves during it.
// iso parts the amplifier's input capacitor from the line around the transfer pulse, in every read.
// azp holds the feedback plates on the output reference and falls one clock after az, so the
// reference and the amplifier's reset switch have both let go before the plates rejoin amp.
// While idle, with the row in reset, tx follows shutter: that empties the photodiode into the held
// sense node and starts the row's exposure (the electronic shutter).

// ivlng advances Icarus in steps of the design's time precision, so the file carries a timescale.
// With the default of 1 s the co-simulation would stall.
`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic reset_n,
    input  logic start,
    input  logic tx_en,
    input  logic shutter,
    output logic rst,
    output logic tx,
    output logic iso,
    output logic sel,
    output logic col_en,
    output logic az,
    output logic azp,
    output logic shr_b,
    output logic shr_t,
    output logic shs_b,
    output logic shs_t,
    output logic done
);

    // Window edges in clocks from start
    localparam int READ_END   = 65;
    localparam int RST_OFF    = 10;
    localparam int AZ_OFF     = 25;
    localparam int AZP_OFF    = 26;
    localparam int SHR_T_ON   = 26;
    localparam int SHR_T_OFF  = 41;
    localparam int SHR_B_OFF  = 40;
    localparam int SHR_B_ON   = 42;
    localparam int ISO_ON     = 41;
    localparam int TX_ON      = 42;
    localparam int TX_OFF     = 44;
    localparam int ISO_OFF    = 46;
    localparam int SHS_T_ON   = 42;
    localparam int SHS_T_OFF  = 60;
    localparam int SHS_B_OFF  = 59;
    localparam int SHS_B_ON   = 61;
    localparam int HOLD_VALID = 61;

    logic       running;
    logic       transfer;
    logic [6:0] count;

    logic       accept;
    logic       next_running;
    logic [6:0] next_count;

    // Next state
    // A start at the edge that ends a read is still ignored, so reads are always parted by an idle clock.
    assign accept       = start && !running;
    assign next_count   = accept ? 7'd0 : count + 7'd1;
    assign next_running = accept || (running && next_count != 7'(READ_END));

    // Counter and pulses
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running  <= 1'b0;
            transfer <= 1'b0;
            count    <= 7'd0;
            sel      <= 1'b0;
            col_en   <= 1'b0;
            rst      <= 1'b1;
            az       <= 1'b1;
            azp      <= 1'b1;
            shr_t    <= 1'b0;
            shr_b    <= 1'b1;
            tx       <= 1'b0;
            iso      <= 1'b0;
            shs_t    <= 1'b0;
            shs_b    <= 1'b1;
            done     <= 1'b0;
        end else begin
            running <= next_running;
            if (accept)
                transfer <= tx_en;
            if (next_running)
                count <= next_count;

            sel    <= next_running;
            col_en <= next_running;
            rst    <= !(next_running && next_count >= 7'(RST_OFF));
            az     <= !(next_running && next_count >= 7'(AZ_OFF));
            azp    <= !(next_running && next_count >= 7'(AZP_OFF));
            shr_t  <= next_running && next_count >= 7'(SHR_T_ON) && next_count < 7'(SHR_T_OFF);
            shr_b  <= !(next_running && next_count >= 7'(SHR_B_OFF) && next_count < 7'(SHR_B_ON));
            tx     <= next_running ? transfer && next_count >= 7'(TX_ON) && next_count < 7'(TX_OFF)
                                   : shutter;
            iso    <= next_running && next_count >= 7'(ISO_ON) && next_count < 7'(ISO_OFF);
            shs_t  <= next_running && next_count >= 7'(SHS_T_ON) && next_count < 7'(SHS_T_OFF);
            shs_b  <= !(next_running && next_count >= 7'(SHS_B_OFF) && next_count < 7'(SHS_B_ON));

            if (accept)
                done <= 1'b0;
            else if (running && next_count == 7'(HOLD_VALID))
                done <= 1'b1;
        end
    end

endmodule
