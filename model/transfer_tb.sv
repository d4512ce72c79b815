// CDS transfer of the model at given photodiode levels, for comparison with the transistors
`timescale 1ns / 1ps

module transfer_tb;
    import channel_pkg::*;

    params_t p;
    string   params_path, levels_path, line;
    int      file, code, line_number, points;
    real     pd_rst, pd_int, iout;

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "transfer_tb: no +params=FILE");
        if (!$value$plusargs("levels=%s", levels_path))
            $fatal(1, "transfer_tb: no +levels=FILE");
        p = read_params(params_path);

        file = $fopen(levels_path, "r");
        if (file == 0)
            $fatal(1, "transfer_tb: cannot open %s", levels_path);
        line_number = 0;
        points = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (!is_data_line(line))
                continue;
            code = $sscanf(line, "%f %f", pd_rst, pd_int);
            if (code != 2)
                $fatal(1, "transfer_tb: %s line %0d is not 'pd_rst pd_int': %s", levels_path, line_number, line);
            iout = cds_current(p, pixel_current(p, pd_int, 0.0), pixel_current(p, pd_rst, 0.0));
            $display("transfer %.6f %.6f %.6e", pd_rst, pd_int, iout);
            points++;
        end
        $fclose(file);
        if (points == 0)
            $fatal(1, "transfer_tb: %s holds no levels", levels_path);
        $finish;
    end
endmodule
