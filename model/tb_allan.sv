// Long record for the Allan deviation: the model stepped once a conversion, no clock
`timescale 1ns/1ps

module tb_allan;

    logic run = 1'b0, phi1 = 1'b0, phi1d = 1'b0, rst = 1'b0, phi2 = 1'b0;
    real  i_in = 0.0;
    real  out;
    logic ovr;

    muna_model channel (.*);

    integer count = 0;
    integer written;
    integer file;
    string  record = "allan_record.txt";
    real    current = 1.0e-9;
    real    nominal = 1.0e-12 / 50.0e-6;   // A/V through the nominal Cf and window

    initial begin
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("current=%f", current));
        void'($value$plusargs("record=%s", record));
        if (count < 1) begin
            $display("tb_allan: +count=N is required");
            $fatal(1);
        end
        #1;
        file = $fopen(record, "w");
        if (file == 0) begin
            $display("tb_allan: cannot write %s", record);
            $fatal(1);
        end
        $fwrite(file, "# muna allan record\n# period_s %.6e\n# unit A\n# count %0d\n", channel.period, count);
        for (written = 0; written < count; written++)
            $fwrite(file, "%.6e\n", channel.convert(current) * nominal);
        $fwrite(file, "# end %0d\n", written);
        $fclose(file);
        $display("conversions = %0d", written);
        $finish;
    end

endmodule
