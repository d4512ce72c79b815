// Phase sequencer of the readout channel. A pixel takes 16 clock slots, and the
// rows are read in order 0 to ROWS-1, after which the frame repeats. A slot and
// row counter always hold the slot that the next rising edge will present, and
// every output is a flop loaded from the decode of that slot, so the first edge
// after reset shows slot 0 of row 0 and no output can glitch. One row is always
// selected, and the next row takes over on the edge that starts slot 0, because a
// column with no pixel on it lets the virtual ground's loop fall to its standing
// current and the memory then spends its first slots recovering. The same edge
// ends the read and the strobe and starts the memory's sample and the reset node's
// hold, so m and r are never left floating between pixels. Both are also held
// while rst_n is low, so the memory's filtered bias line settles at its working
// level before the first pixel.
`timescale 1ns / 1ps

module phase_seq #(
    parameter int ROWS = 40
) (
    input  logic            clk,
    input  logic            rst_n,
    output logic [ROWS-1:0] sel_n,
    output logic [ROWS-1:0] rst,
    output logic            colsel_n,
    output logic            smp,
    output logic            smp_n,
    output logic            rd,
    output logic            rrst,
    output logic            strobe
);

    localparam int ROW_BITS = ROWS > 1 ? $clog2(ROWS) : 1;

    logic [3:0]          next_slot;
    logic [ROW_BITS-1:0] next_row;
    logic                sample, reset_pixel, read, reset_node, evaluate;

    // slot decode
    always_comb begin
        sample      = next_slot <= 4'd5;
        reset_pixel = next_slot == 4'd6 || next_slot == 4'd7;
        read        = next_slot >= 4'd7;
        reset_node  = next_slot <= 4'd12;
        evaluate    = next_slot == 4'd15;
    end

    // rst_n has no synchronizer, so that slot 0 starts on the first rising edge
    // after release. Its release must therefore be timed to clk by the source.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            next_slot <= '0;
            next_row  <= '0;
            sel_n     <= '1;
            rst       <= '0;
            colsel_n  <= 1'b1;
            smp       <= 1'b1;
            smp_n     <= 1'b0;
            rd        <= 1'b0;
            rrst      <= 1'b1;
            strobe    <= 1'b0;
        end else begin
            for (int r = 0; r < ROWS; r++) begin
                sel_n[r] <= next_row != r;
                rst[r]   <= reset_pixel && next_row == r;
            end
            colsel_n <= 1'b0;
            smp      <= sample;
            smp_n    <= !sample;
            rd       <= read;
            rrst     <= reset_node;
            strobe   <= evaluate;

            // slot counter wraps at 16
            next_slot <= next_slot + 4'd1;
            if (next_slot == 4'd15)
                next_row <= next_row == ROW_BITS'(ROWS - 1) ? '0 : next_row + 1'b1;
        end
    end

endmodule
