// Switch states of muna_ctrl through one conversion after a wake-up, for the noise estimate's table
`timescale 1ns/1ps

module tb_phases;

    localparam int CycleLast = 59;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic ovr = 1'b0;
    wire  run, phi1, phi1d, rst, rstd, phi2, zero, valid, ovf;

    muna_ctrl controller (.*);

    always #500 clk = ~clk;

    // Start of the recorded conversion's cycle 0, negative before it
    realtime start = -1.0;
    bit      recording = 1'b0;

    // Every switch edge while recording, in ns from the start of cycle 0
    always @(phi1, phi1d, rst, rstd, phi2)
        if (recording)
            $display("edge %0.3f %b%b%b%b%b", $realtime - start, phi1, phi1d, rst, rstd, phi2);

    initial begin
        #1200 rst_n = 1'b1;
        #1100 en = 1'b1;

        // valid rises into cycle 1 of the first full conversion, and the next cycle 0 follows 59
        // rising edges later
        @(posedge valid);
        repeat (CycleLast) @(posedge clk);
        start = $realtime;
        recording = 1'b1;

        // The edge into cycle 0 has just been scheduled, so it is recorded at 0
        for (int half = 0; half < 2 * (CycleLast + 1); half++) begin
            #250 $display("state %0d %0d %b%b%b%b%b", half / 2, half % 2, phi1, phi1d, rst, rstd, phi2);
            if (half == 2 * CycleLast + 1)
                recording = 1'b0;
            #250;
        end
        $display("done");
        $finish;
    end

    // Stop if valid never comes
    initial begin
        #200000 $display("timeout");
        $finish;
    end

endmodule
