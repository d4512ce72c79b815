// Real-number model of one readout column: 40 triode pixels, the virtual ground's copy,
// the current memory, the output mirror with its threshold copy, and the latch on r.
// Every block acts on the sequencer's phases as the transistors do, so a phase that
// comes early, late or overlapping shows in iout and q. Currents are in A, times in ns.
`timescale 1ns / 1ps

module channel_model
    import channel_pkg::*;
#(
    parameter int ROWS = 40
) (
    input  logic [ROWS-1:0] sel_n,
    input  logic [ROWS-1:0] rst,
    input  logic            colsel_n,
    input  logic            smp,
    input  logic            smp_n,
    input  logic            rd,
    input  logic            rrst,
    input  logic            strobe,
    input  real             iref,
    output logic            q,
    output real             iout
);

    params_t p;
    real     swing [ROWS];
    real     dvt [ROWS];
    bit      reset_seen [ROWS];

    real i_column, i_held, i_net, charge, last_time;

    initial begin
        q = 1'b0;
        iout = 0.0;
        i_column = 0.0;
        i_held = 0.0;
        i_net = 0.0;
        charge = 0.0;
        last_time = 0.0;
        for (int row = 0; row < ROWS; row++) begin
            swing[row] = 0.0;
            dvt[row] = 0.0;
            reset_seen[row] = 1'b0;
        end
    end

    task automatic set_params(params_t value);
        p = value;
    endtask

    task automatic set_pixel(int row, real light_swing, real threshold_shift);
        if (row < 0 || row >= ROWS)
            $fatal(1, "channel_model: row %0d outside 0 to %0d", row, ROWS - 1);
        swing[row] = light_swing;
        dvt[row] = threshold_shift;
    endtask

    // Photodiode: the integrated level until the row's reset in this visit
    function automatic real photodiode(int row);
        return reset_seen[row] ? p.vrst : p.vrst - swing[row];
    endfunction

    // Reset node: charge from the net current since the last event
    task automatic advance();
        real now;
        now = $realtime;
        if (rrst !== 1'b0)
            charge = 0.0;
        else
            charge += i_net * (now - last_time) * 1e-9;
        last_time = now;
    endtask

    always @(sel_n or rst or colsel_n or smp or rd or rrst or iref) begin
        advance();

        // pixel reset, cleared when the row lets go of the column
        for (int row = 0; row < ROWS; row++) begin
            if (rst[row] === 1'b1)
                reset_seen[row] = 1'b1;
            else if (sel_n[row] === 1'b1)
                reset_seen[row] = 1'b0;
        end

        // column current of every selected row
        i_column = 0.0;
        if (p != null && colsel_n === 1'b0)
            for (int row = 0; row < ROWS; row++)
                if (sel_n[row] === 1'b0)
                    i_column += pixel_current(p, photodiode(row), dvt[row]);

        // memory tracks while smp is high and holds from its fall
        if (smp === 1'b1)
            i_held = i_column;

        // output mirror and threshold copy into r
        if (p == null) begin
            iout = 0.0;
            i_net = 0.0;
        end else begin
            iout = rd === 1'b1 ? cds_current(p, i_held, i_column) : 0.0;
            i_net = net_current(p, iout, iref);
        end
    end

    always @(posedge strobe) begin
        advance();
        if (p != null)
            q <= decide(p, charge);
    end

endmodule
