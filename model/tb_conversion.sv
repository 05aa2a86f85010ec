// Controller and model from enable to the first valid sample, for the model bench
`timescale 1ns/1ps

module tb_conversion;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic ovr;
    wire  run, phi1, phi1d, rst, rstd, phi2, zero, valid, ovf;
    real  i_in = 0.0;
    real  out;
    real  v_zero_level = -99.0;
    real  current = 1.0e-9;

    muna_ctrl ctrl (.*);
    muna_model channel (.*);

    always #500 clk = ~clk;

    initial begin
        void'($value$plusargs("current=%f", current));
        i_in = current;
        #2500 en = 1'b1;
    end

    always @(posedge zero) if (v_zero_level < -9.0) v_zero_level = out;

    always @(posedge valid) begin
        if (v_zero_level < -9.0) begin
            $display("conversion: valid before zero");
            $fatal(1);
        end
        $display("zero_v = %.9f", v_zero_level);
        $display("signal_v = %.9f", out);
        $display("sample_v = %.9f", v_zero_level - out);
        $display("flagged = %0d", ovf);
        $finish;
    end

    initial begin
        #200000;
        $display("conversion: no valid strobe within 200 us");
        $fatal(1);
    end

endmodule
