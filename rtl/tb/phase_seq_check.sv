// Self-check of the phase sequencer against its slot table.
`timescale 1ns / 1ps

module phase_seq_check #(
    parameter int ROWS   = 2,
    parameter int FRAMES = 3
);

    localparam real PERIOD = 15.625;
    localparam int  PIXELS = ROWS * FRAMES;

    logic            clk = 1'b0;
    logic            rst_n;
    logic [ROWS-1:0] sel_n, rst;
    logic            colsel_n, smp, smp_n, rd, rrst, strobe;

    int passed = 0;
    int failed = 0;

    phase_seq #(.ROWS(ROWS)) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 20)
                $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // Icarus 13 gets $isunknown of a concatenation wrong, so test the XOR reduction instead
    function automatic bit known_outputs();
        return (^{sel_n, rst, colsel_n, smp, smp_n, rd, rrst, strobe}) !== 1'bx;
    endfunction

    // reset levels: every switch open but the memory's and the reset node's
    function automatic bit reset_levels();
        return sel_n == '1 && rst == '0 && colsel_n && smp && !smp_n && !rd && rrst && !strobe;
    endfunction

    // Slot table as {select, smp, rst, rd, rrst, strobe}
    function automatic logic [5:0] table_row(input int slot);
        case (slot)
            0:       return 6'b110010;
            1:       return 6'b110010;
            2:       return 6'b110010;
            3:       return 6'b110010;
            4:       return 6'b110010;
            5:       return 6'b110010;
            6:       return 6'b101010;
            7:       return 6'b101110;
            8:       return 6'b100110;
            9:       return 6'b100110;
            10:      return 6'b100110;
            11:      return 6'b100110;
            12:      return 6'b100110;
            13:      return 6'b100100;
            14:      return 6'b100100;
            15:      return 6'b100101;
            default: return 6'bxxxxxx;
        endcase
    endfunction

    task automatic check_slot(input int cycle);
        int              slot, row;
        logic [5:0]      want;
        logic [ROWS-1:0] onehot;
        string           where;

        slot   = cycle % 16;
        row    = (cycle / 16) % ROWS;
        want   = table_row(slot);
        onehot = '0;
        onehot[row] = 1'b1;
        where  = $sformatf("row %0d slot %0d", row, slot);

        check(known_outputs(), {where, ": unknown output"});
        check(sel_n === (want[5] ? ~onehot : '1), {where, ": sel_n"});
        check(colsel_n === !want[5], {where, ": colsel_n"});
        check(smp === want[4], {where, ": smp"});
        check(smp_n === !want[4], {where, ": smp_n"});
        check(rst === (want[3] ? onehot : '0), {where, ": rst"});
        check(rd === want[2], {where, ": rd"});
        check(rrst === want[1], {where, ": rrst"});
        check(strobe === want[0], {where, ": strobe"});
    endtask

    // Handover gaps, in whole cycles with neither switch on. rd hands m to smp, and
    // strobe hands r to rrst, at one shared edge: the one that ends the strobe. The
    // decision is held in the SR latch from that edge, so m and r may then move.
    // The rows hand over on that edge too, with no gap, so one row is always selected.
    int last_smp = -100, last_rd = -100, last_rrst = -100, last_strobe = -100;
    int was_smp = 0, was_rd = 0, was_rrst = 0, was_strobe = 0;
    logic [ROWS-1:0] was_sel_n = '1;
    int smp_to_rd = 0, rd_to_smp = 0, row_to_row = 0, rrst_to_strobe = 0, strobe_to_rrst = 0;

    task automatic check_gaps(input int cycle);
        int selected;

        selected = ROWS - $countones(sel_n);
        check(selected == 1, $sformatf("%0d rows selected at once", selected));
        check($countones(rst) <= 1, "more than one row in reset");
        check(!(smp && rd), "smp and rd on together");
        check(!(smp && rst != '0), "smp and a pixel reset on together");
        check(!(rrst && strobe), "rrst and strobe on together");

        if (rd && !was_rd) begin
            check(cycle - last_smp - 1 >= 1, $sformatf("smp to rd gap of %0d", cycle - last_smp - 1));
            smp_to_rd++;
        end
        if (smp && !was_smp && cycle > 0) begin
            check(cycle - last_rd - 1 >= 1 || (cycle - last_rd == 1 && cycle - last_strobe == 1 && !strobe),
                  $sformatf("rd to smp gap of %0d away from the strobe's end", cycle - last_rd - 1));
            rd_to_smp++;
        end
        if (sel_n != was_sel_n && cycle > 0) begin
            check(cycle % 16 == 0 && smp && !rd && !strobe, "row changed away from the strobe's end");
            row_to_row++;
        end
        if (strobe && !was_strobe) begin
            check(cycle - last_rrst - 1 >= 1, $sformatf("rrst to strobe gap of %0d", cycle - last_rrst - 1));
            rrst_to_strobe++;
        end
        if (rrst && !was_rrst && cycle > 0) begin
            check(cycle - last_strobe == 1 && !strobe,
                  $sformatf("rrst closed %0d cycles after the strobe's end", cycle - last_strobe - 1));
            strobe_to_rrst++;
        end

        was_smp    = smp;
        was_rd     = rd;
        was_sel_n  = sel_n;
        was_rrst   = rrst;
        was_strobe = strobe;
        if (smp)          last_smp = cycle;
        if (rd)           last_rd = cycle;
        if (rrst)         last_rrst = cycle;
        if (strobe)       last_strobe = cycle;
    endtask

    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
        #(PERIOD / 4);
        check(known_outputs() && reset_levels(), "outputs moved before the first edge after release");
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // reset with the clock running
        #1 rst_n = 1'b0;
        repeat (4) begin
            @(negedge clk);
            check(known_outputs() && reset_levels(), "outputs not at their reset levels in reset");
        end

        // frames against the table, sampled a quarter period after each edge
        release_reset();
        for (int cycle = 0; cycle < PIXELS * 16; cycle++) begin
            @(posedge clk);
            #(PERIOD / 4);
            check_slot(cycle);
            check_gaps(cycle);
        end
        check(smp_to_rd == PIXELS, $sformatf("%0d smp to rd handovers seen", smp_to_rd));
        check(rd_to_smp == PIXELS - 1, $sformatf("%0d rd to smp handovers seen", rd_to_smp));
        check(row_to_row == (ROWS > 1 ? PIXELS - 1 : 0), $sformatf("%0d row to row handovers seen", row_to_row));
        check(rrst_to_strobe == PIXELS, $sformatf("%0d rrst to strobe handovers seen", rrst_to_strobe));
        check(strobe_to_rrst == PIXELS - 1, $sformatf("%0d strobe to rrst handovers seen", strobe_to_rrst));

        // asynchronous reset in the middle of the sample phase
        @(posedge clk);
        while (!smp) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        check(known_outputs() && reset_levels(), "outputs not at their reset levels 1 ns after reset asserted without a clock edge");
        repeat (2) @(posedge clk);
        #(PERIOD / 4);
        check(known_outputs() && reset_levels(), "outputs not at their reset levels in reset");

        // restart at slot 0 of row 0
        release_reset();
        for (int cycle = 0; cycle < 16; cycle++) begin
            @(posedge clk);
            #(PERIOD / 4);
            check_slot(cycle);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "phase_seq_check: %0d failed", failed);
        $finish(0);
    end

endmodule
