// Output values of a one-row phase sequencer after each rising clock edge, for replay in SPICE.
`timescale 1ns / 1ps

module phase_dump #(
    parameter int EDGES = 16 * 12
);

    localparam real PERIOD = 15.625;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [0:0] sel_n, rst;
    logic       colsel_n, smp, smp_n, rd, rrst, strobe;
    int         edges;

    phase_seq #(.ROWS(1)) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    task automatic print_outputs(input string label);
        $display("%s %b %b %b %b %b %b %b %b", label, sel_n[0], rst[0], colsel_n, smp, smp_n, rd,
                 rrst, strobe);
    endtask

    initial begin
        if (!$value$plusargs("edges=%d", edges))
            edges = EDGES;
        if (edges < 1)
            $fatal(1, "phase_dump: +edges=%0d, need at least one edge", edges);
        $display("signals sel_n0 rst0 colsel_n smp smp_n rd rrst strobe");

        // reset with the clock running
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        print_outputs("reset");

        // Release in the low phase a quarter period before the edge, as the benches do,
        // so that the next rising edge presents slot 0.
        #(PERIOD / 4);
        rst_n = 1'b1;

        // values a quarter period after each edge
        for (int edge_index = 0; edge_index < edges; edge_index++) begin
            @(posedge clk);
            #(PERIOD / 4);
            print_outputs($sformatf("edge %0d", edge_index));
        end

        $display("end %0d", edges);
        $finish(0);
    end

endmodule
