// Reset test: the sequencer and every column model, with no unknown output from reset onwards
`timescale 1ns / 1ps

module reset_tb;

    localparam int  ROWS = 40;
    localparam int  COLUMNS = 40;
    localparam real PERIOD = 15.625;
    localparam int  RESET_CYCLES = 4;
    localparam int  RUN_CYCLES = 16 * (ROWS + 2);
    localparam int  CYCLE_LIMIT = RESET_CYCLES + RUN_CYCLES + 16;
    localparam int  OUTPUTS = 2 * ROWS + 6 + COLUMNS;

    logic               clk = 1'b0;
    logic               rst_n;
    real                iref = 1e-6;
    logic [COLUMNS-1:0] q;
    logic [ROWS-1:0]    sel_n, rst;
    logic               colsel_n, smp, smp_n, rd, rrst, strobe;

    int    cycles = 0;
    int    strobes = 0;
    int    failures = 0;
    int    unknown_outputs = 0;
    bit    found_unknown [OUTPUTS];
    bit    checking = 1'b0;
    string params_path, frame_path;

    channel_array #(.ROWS(ROWS), .COLUMNS(COLUMNS)) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Outputs by index
    // sel_n[0..ROWS-1], rst[0..ROWS-1], the six column phases, then q of every column
    function automatic logic output_bit(int index);
        if (index < ROWS)
            return sel_n[index];
        if (index < 2 * ROWS)
            return rst[index - ROWS];
        if (index == 2 * ROWS)     return colsel_n;
        if (index == 2 * ROWS + 1) return smp;
        if (index == 2 * ROWS + 2) return smp_n;
        if (index == 2 * ROWS + 3) return rd;
        if (index == 2 * ROWS + 4) return rrst;
        if (index == 2 * ROWS + 5) return strobe;
        return q[index - 2 * ROWS - 6];
    endfunction

    function automatic string output_name(int index);
        if (index < ROWS)
            return $sformatf("sel_n[%0d]", index);
        if (index < 2 * ROWS)
            return $sformatf("rst[%0d]", index - ROWS);
        if (index == 2 * ROWS)     return "colsel_n";
        if (index == 2 * ROWS + 1) return "smp";
        if (index == 2 * ROWS + 2) return "smp_n";
        if (index == 2 * ROWS + 3) return "rd";
        if (index == 2 * ROWS + 4) return "rrst";
        if (index == 2 * ROWS + 5) return "strobe";
        return $sformatf("q[%0d]", index - 2 * ROWS - 6);
    endfunction

    // Reset levels of the sequencer, and q from time 0
    function automatic logic reset_level(int index);
        if (index < ROWS)
            return 1'b1;
        if (index < 2 * ROWS)
            return 1'b0;
        if (index == 2 * ROWS)     return 1'b1;
        if (index == 2 * ROWS + 1) return 1'b1;
        if (index == 2 * ROWS + 2) return 1'b0;
        if (index == 2 * ROWS + 3) return 1'b0;
        if (index == 2 * ROWS + 4) return 1'b1;
        if (index == 2 * ROWS + 5) return 1'b0;
        return 1'b0;
    endfunction

    // Icarus 13 gets $isunknown of a function call wrong, so the bit is copied first
    task automatic check_known(input string when);
        logic value;
        for (int index = 0; index < OUTPUTS; index++) begin
            value = output_bit(index);
            if ($isunknown(value) && !found_unknown[index]) begin
                found_unknown[index] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN %s is %b at %t, %s", output_name(index), value, $realtime, when);
            end
        end
    endtask

    task automatic check_reset_levels(input string when);
        for (int index = 0; index < OUTPUTS; index++)
            if (output_bit(index) !== reset_level(index)) begin
                failures++;
                $display("FAIL %s is %b at %t, %s, reset level %b", output_name(index),
                         output_bit(index), $realtime, when, reset_level(index));
            end
    endtask

    // Every clock edge
    always @(posedge clk or negedge clk)
        if (checking)
            check_known(clk ? "rising clock edge" : "falling clock edge");

    // Every change, 1 ps later so that every flop of one edge has settled
    always @(sel_n or rst or colsel_n or smp or smp_n or rd or rrst or strobe or q)
        if (checking) begin
            #0.001;
            check_known("after a change");
        end

    always @(posedge strobe)
        strobes++;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "reset_tb: still running after %0d cycles", CYCLE_LIMIT);
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "reset_tb: no +params=FILE");
        if (!$value$plusargs("frame=%s", frame_path))
            $fatal(1, "reset_tb: no +frame=FILE");
        foreach (found_unknown[index])
            found_unknown[index] = 1'b0;

        // reset from time 0 with the clock running
        rst_n = 1'b0;
        #(PERIOD / 4);
        checking = 1'b1;
        check_known("in reset before the first clock edge");
        check_reset_levels("in reset before the first clock edge");

        // The models take their parameters on an event, which they could miss at time 0
        dut.load_params(params_path);
        dut.load_frame(frame_path);

        repeat (RESET_CYCLES) begin
            @(posedge clk);
            #(PERIOD / 4);
            check_reset_levels("in reset");
        end

        // release between rising edges, then a whole frame, its boundary and one more pixel
        @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD / 4);
        check_reset_levels("after release, before the next rising edge");
        repeat (RUN_CYCLES)
            @(posedge clk);
        #(PERIOD / 4);
        check_known("at the end");

        if (strobes < ROWS + 1) begin
            failures++;
            $display("FAIL %0d strobes after release, which reach no frame boundary", strobes);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
