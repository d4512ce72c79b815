// A row of readout columns under one sequencer, as the column-parallel sensor reads a
// frame: every column gets its own pixels from a frame file and shares the phases.
`timescale 1ns / 1ps

module channel_array
    import channel_pkg::*;
#(
    parameter int ROWS = 40,
    parameter int COLUMNS = 40
) (
    input  logic               clk,
    input  logic               rst_n,
    input  real                iref,
    output logic [COLUMNS-1:0] q,
    output logic [ROWS-1:0]    sel_n,
    output logic [ROWS-1:0]    rst,
    output logic               colsel_n,
    output logic               smp,
    output logic               smp_n,
    output logic               rd,
    output logic               rrst,
    output logic               strobe
);

    params_t p;
    real     swing [ROWS*COLUMNS];
    real     dvt [ROWS*COLUMNS];
    int      expected [ROWS*COLUMNS];
    real     iout_by_column [COLUMNS];
    event    params_ready, frame_ready;

    phase_seq #(.ROWS(ROWS)) sequencer (
        .clk(clk), .rst_n(rst_n), .sel_n(sel_n), .rst(rst), .colsel_n(colsel_n),
        .smp(smp), .smp_n(smp_n), .rd(rd), .rrst(rrst), .strobe(strobe)
    );

    for (genvar c = 0; c < COLUMNS; c++) begin : column
        real iout;

        channel_model #(.ROWS(ROWS)) model (
            .sel_n(sel_n), .rst(rst), .colsel_n(colsel_n), .smp(smp), .smp_n(smp_n),
            .rd(rd), .rrst(rrst), .strobe(strobe), .iref(iref), .q(q[c]), .iout(iout)
        );

        always @(iout)
            iout_by_column[c] = iout;

        always @(params_ready)
            model.set_params(p);

        always @(frame_ready)
            for (int row = 0; row < ROWS; row++)
                model.set_pixel(row, swing[row*COLUMNS + c], dvt[row*COLUMNS + c]);
    end

    task automatic load_params(string path);
        p = read_params(path);
        -> params_ready;
    endtask

    // Frame file: '#' comments, then "row column swing_v dvt_v expected" for every pixel,
    // expected being 1 (bright), 0 (dark) or - (not judged, kept as -1)
    task automatic load_frame(string path);
        int    file, code, line_number, row, col, count;
        real   light, shift;
        string line, expected_mark;
        bit    seen [ROWS*COLUMNS];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_array: cannot open %s", path);
        foreach (seen[k])
            seen[k] = 0;
        count = 0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (!is_data_line(line))
                continue;
            code = $sscanf(line, "%d %d %f %f %s", row, col, light, shift, expected_mark);
            if (code != 5 || row < 0 || row >= ROWS || col < 0 || col >= COLUMNS)
                $fatal(1, "channel_array: %s line %0d is not a pixel: %s", path, line_number, line);
            if (seen[row*COLUMNS + col])
                $fatal(1, "channel_array: %s gives pixel %0d,%0d twice", path, row, col);
            seen[row*COLUMNS + col] = 1;
            if (expected_mark == "1")
                expected[row*COLUMNS + col] = 1;
            else if (expected_mark == "0")
                expected[row*COLUMNS + col] = 0;
            else if (expected_mark == "-")
                expected[row*COLUMNS + col] = -1;
            else
                $fatal(1, "channel_array: %s line %0d expects '%s', not 1, 0 or -", path, line_number,
                       expected_mark);
            swing[row*COLUMNS + col] = light;
            dvt[row*COLUMNS + col] = shift;
            count++;
        end
        $fclose(file);
        if (count != ROWS*COLUMNS)
            $fatal(1, "channel_array: %s gives %0d of %0d pixels", path, count, ROWS*COLUMNS);
        -> frame_ready;
    endtask

endmodule
