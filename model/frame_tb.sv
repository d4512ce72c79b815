// One frame through the model: the binary image, the CDS output of every pixel, and the
// frame's FPN (uniform light) or spread (a scene) and linearity against the light
`timescale 1ns / 1ps

module frame_tb;
    import channel_pkg::*;

    localparam int  ROWS = 40;
    localparam int  COLUMNS = 40;
    localparam real CLOCK_NS = 15.625;
    localparam real FULL_SCALE = 2e-6;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    real                iref = 1e-6;
    logic [COLUMNS-1:0] q;
    logic [ROWS-1:0]    sel_n, rst;
    logic               colsel_n, smp, smp_n, rd, rrst, strobe;

    string params_path, frame_path, csv_path;
    int    csv, row, reads;
    real   light [ROWS*COLUMNS];
    real   output_current [ROWS*COLUMNS];
    bit    decision [ROWS*COLUMNS];
    bit    read_done [ROWS*COLUMNS];

    channel_array #(.ROWS(ROWS), .COLUMNS(COLUMNS)) dut (.*);

    always #(CLOCK_NS / 2) clk = !clk;

    // row under read, from its select line
    function automatic int selected_row();
        int found = -1;
        for (int r = 0; r < ROWS; r++)
            if (sel_n[r] === 1'b0)
                found = found < 0 ? r : -2;
        return found;
    endfunction

    // iout is taken on the strobe, q one clock later
    always @(posedge strobe) begin
        row = selected_row();
        if (row < 0)
            $fatal(1, "frame_tb: no single row selected at the strobe (%0d)", row);
        for (int c = 0; c < COLUMNS; c++)
            output_current[row*COLUMNS + c] = dut.iout_by_column[c];
        @(posedge clk);
        #1;
        for (int c = 0; c < COLUMNS; c++) begin
            decision[row*COLUMNS + c] = q[c];
            read_done[row*COLUMNS + c] = 1'b1;
        end
        reads++;
    end

    // line fit of the CDS output against the light, and the largest residual
    task automatic figures();
        int  n;
        real sx, sy, sxx, sxy, mean, variance, spread, slope, offset, residual, worst;
        bit  uniform;

        n = ROWS*COLUMNS;
        sx = 0.0; sy = 0.0; sxx = 0.0; sxy = 0.0;
        for (int k = 0; k < n; k++) begin
            sx += light[k];
            sy += output_current[k];
            sxx += light[k] * light[k];
            sxy += light[k] * output_current[k];
        end
        mean = sy / n;
        variance = 0.0;
        for (int k = 0; k < n; k++)
            variance += (output_current[k] - mean) ** 2;
        $display("mean_na = %.3f", mean * 1e9);

        // Under a uniform light the spread of the output is the fixed-pattern noise. Under a
        // scene it is mostly the scene, so it gets another name, and a uniform frame has no line to fit.
        uniform = sxx / n - (sx / n) ** 2 <= 1e-8;
        spread = 100.0 * $sqrt(variance / (n - 1)) / FULL_SCALE;
        if (uniform)
            $display("fpn_pct = %.4f", spread);
        else
            $display("spread_pct = %.4f", spread);

        if (!uniform) begin
            slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
            offset = (sy - slope * sx) / n;
            worst = 0.0;
            for (int k = 0; k < n; k++) begin
                residual = output_current[k] - (slope * light[k] + offset);
                if ((residual < 0 ? -residual : residual) > worst)
                    worst = residual < 0 ? -residual : residual;
            end
            $display("gain_ua_per_v = %.4f", slope * 1e6);
            $display("linearity_pct = %.4f", 100.0 * worst / FULL_SCALE);
        end
    endtask

    initial begin
        string line;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "frame_tb: no +params=FILE");
        if (!$value$plusargs("frame=%s", frame_path))
            $fatal(1, "frame_tb: no +frame=FILE");
        if (!$value$plusargs("iref=%f", iref))
            iref = 1e-6;
        reads = 0;
        foreach (read_done[k])
            read_done[k] = 1'b0;

        // loads trigger the columns' event waits, so they come after time 0
        #1;
        dut.load_params(params_path);
        dut.load_frame(frame_path);

        // the light, for the fit
        for (int k = 0; k < ROWS*COLUMNS; k++)
            light[k] = dut.swing[k];

        // rst_n is released away from the rising edge, as the sequencer needs
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        wait (reads == ROWS);
        foreach (read_done[k])
            if (!read_done[k])
                $fatal(1, "frame_tb: pixel %0d was not read", k);

        // binary image, bright as '#'
        for (int r2 = 0; r2 < ROWS; r2++) begin
            line = "";
            for (int c2 = 0; c2 < COLUMNS; c2++)
                line = {line, decision[r2*COLUMNS + c2] ? "#" : "."};
            $display("image %s", line);
        end

        if ($value$plusargs("csv=%s", csv_path)) begin
            csv = $fopen(csv_path, "w");
            if (csv == 0)
                $fatal(1, "frame_tb: cannot write %s", csv_path);
            $fdisplay(csv, "row,column,swing_v,iout_a,q");
            for (int k = 0; k < ROWS*COLUMNS; k++)
                $fdisplay(csv, "%0d,%0d,%.6f,%.6e,%0d", k / COLUMNS, k % COLUMNS, light[k],
                          output_current[k], decision[k]);
            $fclose(csv);
        end

        figures();
        $finish;
    end

    initial begin
        #(CLOCK_NS * 16 * (ROWS + 4));
        $fatal(1, "frame_tb: the frame did not finish in %0d pixel times", ROWS + 4);
    end
endmodule
