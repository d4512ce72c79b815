// Self-checking testbench of the sequencer around the column models: two frames of known light
`timescale 1ns / 1ps

module channel_tb;

    localparam int  ROWS = 40;
    localparam int  COLUMNS = 40;
    localparam int  FRAMES = 2;
    localparam int  SLOTS = 16;
    localparam real PERIOD = 15.625;
    localparam int  RESET_CYCLES = 4;
    localparam int  CYCLES = FRAMES * ROWS * SLOTS;
    localparam int  CYCLE_LIMIT = RESET_CYCLES + CYCLES + 2 * SLOTS;

    logic               clk = 1'b0;
    logic               rst_n;
    real                iref = 1e-6;
    logic [COLUMNS-1:0] q;
    logic [ROWS-1:0]    sel_n, rst;
    logic               colsel_n, smp, smp_n, rd, rrst, strobe;

    int    judged = 0;
    int    failures = 0;
    int    decisions = 0;
    int    strobes = 0;
    int    cycles = 0;
    int    cycle = -1;
    string params_path, frame_path;

    channel_array #(.ROWS(ROWS), .COLUMNS(COLUMNS)) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "channel_tb: still running after %0d cycles", CYCLE_LIMIT);
    end

    // Failure lines
    function automatic string place(int at_cycle, int column);
        int    pixel;
        string column_text;
        pixel = at_cycle / SLOTS;
        column_text = "-";
        if (column >= 0)
            column_text = $sformatf("%0d", column);
        return $sformatf("frame %0d row %0d slot %0d column %s", pixel / ROWS, pixel % ROWS,
                         at_cycle % SLOTS, column_text);
    endfunction

    task automatic fail(input int at_cycle, input int column, input string what);
        failures++;
        $display("FAIL %s: %s", place(at_cycle, column), what);
    endtask

    // Expected image, as the frame loader read it
    task automatic count_judged();
        for (int k = 0; k < ROWS*COLUMNS; k++)
            if (dut.expected[k] >= 0)
                judged++;
        if (judged == 0)
            $fatal(1, "channel_tb: the frame judges no pixel");
    endtask

    // Slot table
    // Each phase is on from its first to its last slot, wrapping through slot 15.
    function automatic bit phase_on(int slot, int first, int last);
        return first <= last ? slot >= first && slot <= last : slot >= first || slot <= last;
    endfunction

    function automatic bit table_select(int slot);     return phase_on(slot, 0, 15);  endfunction
    function automatic bit table_sample(int slot);     return phase_on(slot, 0, 5);   endfunction
    function automatic bit table_reset(int slot);      return phase_on(slot, 6, 7);   endfunction
    function automatic bit table_read(int slot);       return phase_on(slot, 7, 15);  endfunction
    function automatic bit table_reset_node(int slot); return phase_on(slot, 0, 12);  endfunction
    function automatic bit table_strobe(int slot);     return phase_on(slot, 15, 15); endfunction

    function automatic int selected_count();
        int count = 0;
        for (int row = 0; row < ROWS; row++)
            if (sel_n[row] === 1'b0)
                count++;
        return count;
    endfunction

    function automatic int selected_row();
        for (int row = 0; row < ROWS; row++)
            if (sel_n[row] === 1'b0)
                return row;
        return -1;
    endfunction

    task automatic expect_bit(input int at_cycle, input string name, input logic value, input bit want);
        if (value !== want)
            fail(at_cycle, -1, $sformatf("%s is %b, the slot table gives %b", name, value, want));
    endtask

    task automatic expect_rows(input int at_cycle, input string name, input logic [ROWS-1:0] value,
                               input logic [ROWS-1:0] want);
        if (value !== want)
            fail(at_cycle, -1, $sformatf("%s is %h, the slot table gives %h", name, value, want));
    endtask

    // Outputs against the table, and the rules between switches that share a node
    task automatic check_slot(input int at_cycle);
        int              slot, row, count;
        logic [ROWS-1:0] row_bit;

        slot = at_cycle % SLOTS;
        row = (at_cycle / SLOTS) % ROWS;
        row_bit = '0;
        row_bit[row] = 1'b1;

        if ($isunknown(sel_n) || $isunknown(rst) || $isunknown(colsel_n) || $isunknown(smp)
            || $isunknown(smp_n) || $isunknown(rd) || $isunknown(rrst) || $isunknown(strobe))
            fail(at_cycle, -1, "a sequencer output is unknown");
        for (int column = 0; column < COLUMNS; column++)
            if ($isunknown(q[column]))
                fail(at_cycle, column, "q is unknown");

        expect_rows(at_cycle, "sel_n", sel_n, table_select(slot) ? ~row_bit : '1);
        expect_bit(at_cycle, "colsel_n", colsel_n, !table_select(slot));
        expect_bit(at_cycle, "smp", smp, table_sample(slot));
        expect_bit(at_cycle, "smp_n", smp_n, !table_sample(slot));
        expect_rows(at_cycle, "rst", rst, table_reset(slot) ? row_bit : '0);
        expect_bit(at_cycle, "rd", rd, table_read(slot));
        expect_bit(at_cycle, "rrst", rrst, table_reset_node(slot));
        expect_bit(at_cycle, "strobe", strobe, table_strobe(slot));

        if (smp === 1'b1 && rd === 1'b1)
            fail(at_cycle, -1, "smp and rd are on together");
        if (smp === 1'b1 && rst !== '0)
            fail(at_cycle, -1, "smp and a pixel reset are on together");
        if (smp_n !== !smp)
            fail(at_cycle, -1, "smp_n is not the complement of smp");
        if (strobe === 1'b1 && !(rd === 1'b1 && rrst === 1'b0))
            fail(at_cycle, -1, $sformatf("strobe with rd %b and rrst %b", rd, rrst));
        if (rrst === 1'b0 && rd !== 1'b1)
            fail(at_cycle, -1, "r is released from its reset with rd off");
        count = selected_count();
        if (colsel_n === 1'b0 && count != 1)
            fail(at_cycle, -1, $sformatf("%0d rows selected with the column selected", count));
        if (colsel_n === 1'b1 && count != 0)
            fail(at_cycle, -1, $sformatf("%0d rows selected with the column released", count));
        if ((rst & sel_n) !== '0)
            fail(at_cycle, -1, "a pixel reset on a row that is not selected");
    endtask

    // Handovers
    // A switch that takes over a node must find it free for a whole slot. The
    // exceptions are the table's: smp and rrst close, and the next row is selected,
    // at the edge that ends the strobe, because the latch holds the decision from that edge.
    int last_smp = -100, last_rd = -100, last_rrst = -100, last_strobe = -100, last_select = -100;
    int previous_row = -1;
    bit was_smp = 1'b0, was_rd = 1'b0, was_rrst = 1'b1, was_strobe = 1'b0;

    task automatic check_handover(input int at_cycle);
        int row;

        row = selected_count() == 1 ? selected_row() : -1;

        if (rd === 1'b1 && !was_rd && at_cycle - last_smp < 2)
            fail(at_cycle, -1, $sformatf("rd closes %0d slot(s) after smp, no free slot between",
                                         at_cycle - last_smp));
        if (strobe === 1'b1 && !was_strobe && at_cycle - last_rrst < 2)
            fail(at_cycle, -1, $sformatf("strobe %0d slot(s) after rrst, no free slot between",
                                         at_cycle - last_rrst));
        if (row >= 0 && previous_row >= 0 && row != previous_row
            && !(last_strobe == at_cycle - 1 && strobe === 1'b0 && rd === 1'b0 && last_select == at_cycle - 1))
            fail(at_cycle, -1, $sformatf("row %0d takes over from row %0d away from the end of the strobe", row,
                                         previous_row));
        if (smp === 1'b1 && !was_smp && at_cycle > 0 && at_cycle - last_rd < 2
            && !(last_rd == at_cycle - 1 && last_strobe == at_cycle - 1 && strobe === 1'b0))
            fail(at_cycle, -1, "smp closes after rd away from the end of the strobe");
        if (rrst === 1'b1 && !was_rrst
            && !(last_strobe == at_cycle - 1 && strobe === 1'b0 && rd === 1'b0))
            fail(at_cycle, -1, "rrst closes away from the end of the strobe");

        was_smp = smp === 1'b1;
        was_rd = rd === 1'b1;
        was_rrst = rrst === 1'b1;
        was_strobe = strobe === 1'b1;
        if (was_smp)    last_smp = at_cycle;
        if (was_rd)     last_rd = at_cycle;
        if (was_rrst)   last_rrst = at_cycle;
        if (was_strobe) last_strobe = at_cycle;
        if (row >= 0) begin
            last_select = at_cycle;
            previous_row = row;
        end
    endtask

    // Decisions
    // q is latched on the strobe's rising edge and read a quarter period later.
    always @(posedge strobe) begin
        int row, at_cycle, want;

        strobes++;
        at_cycle = cycle;
        #(PERIOD / 4);
        row = selected_count() == 1 ? selected_row() : -1;
        if (row < 0) begin
            fail(at_cycle, -1, "strobe with no single row selected, no decision read");
        end else begin
            for (int column = 0; column < COLUMNS; column++) begin
                want = dut.expected[row*COLUMNS + column];
                if (want < 0)
                    continue;
                decisions++;
                if (q[column] !== want[0])
                    fail(at_cycle, column, $sformatf("q is %b, the frame expects %0d", q[column], want));
            end
        end
    end

    initial begin
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "channel_tb: no +params=FILE");
        if (!$value$plusargs("frame=%s", frame_path))
            $fatal(1, "channel_tb: no +frame=FILE");
        // The models take their parameters on an event, which they could miss at time 0
        rst_n = 1'b0;
        #1;
        dut.load_params(params_path);
        dut.load_frame(frame_path);
        count_judged();

        // reset, released between rising edges so that the next edge starts slot 0
        repeat (RESET_CYCLES)
            @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (int k = 0; k < CYCLES; k++) begin
            @(posedge clk);
            cycle = k;
            #(PERIOD / 4);
            check_slot(k);
            check_handover(k);
        end

        // the last strobe is in the last slot, and its decisions are read a quarter period after it
        #(PERIOD / 2);
        if (strobes != FRAMES * ROWS)
            fail(CYCLES - 1, -1, $sformatf("%0d strobes in %0d pixels", strobes, FRAMES * ROWS));
        if (decisions != FRAMES * judged)
            fail(CYCLES - 1, -1, $sformatf("%0d decisions read, the frames judge %0d", decisions,
                                           FRAMES * judged));

        $display("%0d decisions and %0d slots checked", decisions, CYCLES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
