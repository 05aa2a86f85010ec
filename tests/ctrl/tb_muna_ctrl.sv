// Directed testbench for muna_ctrl
`timescale 1ns/1ns

module tb_muna_ctrl;

    localparam int Quarter = 250;

    logic clk   = 1'b0;
    logic rst_n;
    logic en;
    logic ovr   = 1'b0;
    wire  run, phi1, phi1d, rst, phi2, zero, valid, ovf;

    int passed = 0;
    int failed = 0;
    int valid_count = 0;
    bit marked;

    muna_ctrl dut (.*);

    always @(posedge valid) valid_count++;

    // Expected {phi1, phi1d, rst, phi2, zero, valid} in a wake or conversion cycle
    function automatic logic [5:0] table_row(input bit wake, input int cycle);
        if (wake)
            return (cycle <= 7) ? 6'b111100 : 6'b110000;
        if (cycle == 1)                  return 6'b000001;
        if (cycle == 2)                  return 6'b111000;
        if (cycle == 3 || cycle == 4)    return 6'b110000;
        if (cycle == 6 || cycle == 7)    return 6'b011100;
        if (cycle == 8)                  return 6'b010100;
        if (cycle == 9)                  return 6'b000100;
        if (cycle == 11)                 return 6'b000010;
        if (cycle >= 12 && cycle <= 54)  return 6'b110000;
        return 6'b000000;
    endfunction

    task automatic check(input string what, input logic [7:0] want);
        logic [7:0] got;
        got = {run, phi1, phi1d, rst, phi2, zero, valid, ovf};
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ns: got %b want %b (run phi1 phi1d rst phi2 zero valid ovf)",
                     what, $time, got, want);
        end
    endtask

    // One clock period, checked 100 ns after the rising edge
    // Stimulus set between calls lands 250 ns ahead of the next rising edge.
    task automatic step(input string what, input logic [7:0] want);
        #Quarter clk = 1'b1;
        #100 check(what, want);
        #(2 * Quarter - 100) clk = 1'b0;
        #Quarter;
    endtask

    // Release to the end of the wake reset, with ovr held at ovr_level
    task automatic wake_up(input bit ovr_level);
        ovr = ovr_level;
        step("first edge after release", 8'b0);
        for (int cycle = 0; cycle <= 9; cycle++)
            step($sformatf("wake %0d", cycle), {1'b1, table_row(1'b1, cycle), 1'b0});
    endtask

    // Conversion cycles first to last. Bit k of seen sets the synchronised ovr
    // at the edge into cycle k (55 and 56 are cycles 0 and 1 of the next one).
    task automatic conversion(input int first, input int last, input logic [56:0] seen,
                              input bit ovf_want, output bit mark);
        int trip_from;
        logic [5:0] row;
        trip_from = 99;
        for (int k = 52; k >= 13; k--)
            if (seen[k]) trip_from = k;
        mark = |seen[55:13];
        for (int cycle = first; cycle <= last; cycle++) begin
            ovr = seen[cycle + 2];
            row = table_row(1'b0, cycle);
            if (cycle >= trip_from && cycle <= 52)
                row[3] = 1'b1;
            step($sformatf("cycle %0d", cycle), {1'b1, row, ovf_want});
        end
    endtask

    function automatic logic [56:0] span(input int from, input int to);
        span = '0;
        for (int k = from; k <= to; k++)
            span[k] = 1'b1;
    endfunction

    initial begin
        // Reset and en low
        // Drive them after time zero so the clear sees a real negedge, because
        // declaration initialisers produce no event for the edge-triggered model.
        #1 rst_n = 1'b0;
        en = 1'b0;
        #9 check("reset at start", 8'b0);
        repeat (3) step("rst_n low", 8'b0);
        rst_n = 1'b1;
        repeat (3) step("en low", 8'b0);

        // Wake with ovr high, ignored through wake and up to the edge into 12
        en = 1'b1;
        wake_up(1'b1);
        conversion(5, 54, span(7, 12), 1'b0, marked);
        if (valid_count == 0) passed++;
        else begin failed++; $display("FAIL valid strobed before the first sample"); end

        // Two clean conversions
        conversion(0, 54, '0, 1'b0, marked);
        if (valid_count == 1) passed++;
        else begin failed++; $display("FAIL first valid count %0d", valid_count); end
        conversion(0, 54, '0, 1'b0, marked);

        // Late trips
        conversion(0, 54, span(51, 51), 1'b0, marked);
        conversion(0, 54, span(52, 52), 1'b1, marked);
        conversion(0, 54, span(53, 53), 1'b1, marked);
        conversion(0, 54, span(54, 54), 1'b1, marked);
        conversion(0, 54, '0, 1'b1, marked);
        conversion(0, 54, span(55, 55), 1'b0, marked);

        // Mid-integrate trip, then ovr outside integrate
        conversion(0, 54, span(20, 40) | span(56, 56), 1'b1, marked);
        conversion(0, 54, span(2, 12) | span(56, 56), 1'b1, marked);
        conversion(0, 30, span(25, 25), 1'b0, marked);

        // en falls with clk stopped, then rises as clk restarts
        en = 1'b0;
        #1 check("en low, clk stopped", 8'b0);
        #5000 check("en low, clk stopped later", 8'b0);
        en = 1'b1;
        wake_up(1'b0);
        conversion(5, 54, span(45, 45), 1'b0, marked);
        conversion(0, 40, span(30, 30), 1'b1, marked);

        // rst_n low mid-conversion
        rst_n = 1'b0;
        #1 check("rst_n low mid-conversion", 8'b0);
        repeat (3) step("rst_n low, clk running", 8'b0);
        rst_n = 1'b1;
        wake_up(1'b0);
        conversion(5, 54, '0, 1'b0, marked);
        conversion(0, 54, '0, 1'b0, marked);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "muna_ctrl test failed");
        $finish;
    end

endmodule
