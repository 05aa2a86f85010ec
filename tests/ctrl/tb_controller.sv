// Self-checking bench of muna_ctrl driving the channel model
`timescale 1ns/1ps

module tb_controller;

    // Sequence
    localparam int  WakeCycles     = 8;
    localparam int  WakeExit       = 10;
    localparam int  IntegrateFirst = 17;
    localparam int  CycleLast      = 59;
    localparam real Window         = 50.0e-6;
    localparam real Base           = 5.0e-9;

    // A trip in any integrate cycle flags the sample, and one that the controller sees by cycle 57
    // also closes S2d to the end of cycle 57 and S2 to mid-cycle 58. The controller sees the
    // comparator through two synchroniser flops and acts through its output register, so a trip
    // in cycle p first moves a switch at the edge into cycle p + 3.
    localparam int  TripLast       = 57;
    localparam int  Latency        = 3;

    // With noise off the model delivers the collected charge over Cf to rounding, so 0.1 % of the
    // sample is a twentieth of what one clock of collection time (2 %) would move it.
    localparam real Tolerance = 1.0e-3;

    // Stop by simulated time if the stimulus hangs on a cycle that never comes
    localparam real WatchdogUs = 50000.0;

    // Clock, gated so that it can stop at either level
    logic clk = 1'b0;
    logic clock_on = 1'b1;
    always #500 if (clock_on) clk = ~clk;

    // Pins
    logic rst_n;
    logic en;
    logic force_on = 1'b0;
    logic force_level = 1'b0;
    logic comparator;
    real  i_in = Base;
    real  out;
    wire  ovr = force_on ? force_level : comparator;
    wire  run, phi1, phi1d, rst, rstd, phi2, zero, valid, ovf;

    muna_ctrl controller (.*);
    muna_model channel (.run, .phi1, .phi1d, .rst, .phi2, .i_in, .out, .ovr(comparator));

    // Results
    int failures = 0;
    int unknown_outputs = 0;
    int cycles_checked = 0;
    int samples_checked = 0;
    int flags_checked = 0;

    function automatic string stamp();
        return $sformatf("%0.3f us", $realtime / 1000.0);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", stamp(), message);
    endtask

    // Reference sequencer
    int  position = 0;          // rising edges since the clear was released
    int  cycle = -1;            // wake or conversion cycle, -1 before run rises
    bit  waking = 1'b0;
    int  conversion = 0;
    int  trip_from = 0;         // first cycle with the overrange reset, 0 for none
    bit  flag_pending = 1'b0;
    bit  flag_expected = 1'b0;  // ovf due with the sample just closed
    int  flag_cycle = -1;       // first integrate cycle with the comparator high
    int  flag_cycle_closed = -1;
    bit  window_steady = 1'b0;
    real window_current = 0.0;
    real window_start = 0.0;
    bit  sample_known = 1'b0;
    real sample_current = 0.0;
    int  target_cycle = -1;     // cycle in which the stimulus makes out cross the trip level
    int  crossing_cycle = -1;
    real last_rise = -1.0;
    real last_fall = -1.0;
    real last_clear = -1.0;
    event stepped;

    function automatic string where_text();
        if (cycle < 0)
            return "before run";
        if (waking)
            return $sformatf("wake cycle %0d", cycle);
        return $sformatf("conversion %0d cycle %0d", conversion, cycle);
    endfunction

    task automatic clear_reference();
        position = 0;
        cycle = -1;
        waking = 1'b0;
        trip_from = 0;
        flag_pending = 1'b0;
        flag_expected = 1'b0;
        window_steady = 1'b0;
        sample_known = 1'b0;
    endtask

    // Conversion closes at the edge into cycle 0
    task automatic close_conversion();
        if (crossing_cycle != target_cycle)
            fail($sformatf("stimulus of conversion %0d: out crossed the trip level in cycle %0d, aimed at %0d",
                           conversion, crossing_cycle, target_cycle));
        flag_expected = flag_pending;
        flag_cycle_closed = flag_pending ? flag_cycle : -1;
        sample_known = window_steady && !flag_pending;
        sample_current = window_current;
        flag_pending = 1'b0;
        trip_from = 0;
    endtask

    task automatic open_window();
        conversion++;
        window_steady = 1'b1;
        window_current = i_in;
        window_start = $realtime;
        crossing_cycle = -1;
    endtask

    task automatic advance_reference();
        // Comparator at the end of the cycle just ended
        if (!waking && cycle >= IntegrateFirst && ovr === 1'b1) begin
            if (!flag_pending)
                flag_cycle = cycle;
            flag_pending = 1'b1;
            if (trip_from == 0 && cycle + Latency <= TripLast)
                trip_from = cycle + Latency;
        end

        // run rises at the second edge after the release, with wake cycle 0
        position++;
        if (position < 2) begin
            waking = 1'b0;
            cycle = -1;
        end else if (position < 2 + WakeCycles) begin
            waking = 1'b1;
            cycle = position - 2;
        end else begin
            waking = 1'b0;
            cycle = (position - 2 - WakeCycles + WakeExit) % (CycleLast + 1);
        end

        if (!waking && cycle == 0)
            close_conversion();
        if (!waking && cycle == WakeExit)
            open_window();
    endtask

    always @(negedge rst_n or negedge en) begin
        last_clear = $realtime;
        clear_reference();
    end

    always @(posedge clk) begin
        last_rise = $realtime;
        if (rst_n === 1'b1 && en === 1'b1)
            advance_reference();
        else
            clear_reference();
        -> stepped;
    end

    always @(i_in) window_steady = 1'b0;

    always @(posedge comparator)
        if (!waking && cycle >= IntegrateFirst && crossing_cycle < 0)
            crossing_cycle = cycle;

    // Phase table as {run, phi1, phi1d, rst, rstd, phi2, zero, valid}. S2d opens on a rising
    // edge and S2 at the falling edge after it, so rst is rstd stretched by half a cycle.
    function automatic logic [7:0] expected_row(input bit second_half);
        logic [7:0] row;
        if (cycle < 0)
            return 8'b00000000;
        if (waking) begin
            if (cycle <= 3)
                return 8'b11111100;
            if (cycle == 4 && !second_half)
                return 8'b11110000;
            return 8'b11100000;
        end
        case (cycle)
            0, 10, 15: row = 8'b10000000;
            1:         row = 8'b10000001;
            2:         row = 8'b11111000;
            11, 12:    row = 8'b10111100;
            13:        row = 8'b10100100;
            14:        row = 8'b10000100;
            16:        row = 8'b10000010;
            default:   row = 8'b11100000;
        endcase
        if (second_half && cycle == 1)
            row[4:3] = 2'b11;
        if (trip_from > 0 && cycle >= trip_from && cycle <= TripLast)
            row[4:3] = 2'b11;
        if (!second_half && (cycle == 3 || cycle == 13 || (trip_from > 0 && cycle == TripLast + 1)))
            row[4] = 1'b1;
        return row;
    endfunction

    // Unknown outputs
    logic [8:0] outputs;
    assign outputs = {run, phi1, phi1d, rst, rstd, phi2, zero, valid, ovf};
    string output_names [9] = '{"ovf", "valid", "zero", "phi2", "rstd", "rst", "phi1d", "phi1", "run"};

    task automatic count_unknowns(input string label);
        for (int k = 0; k < 9; k++)
            if ($isunknown(outputs[k])) begin
                unknown_outputs++;
                $display("UNKNOWN %s: %s is %b (%s)", stamp(), output_names[k], outputs[k], label);
            end
    endtask

    // Every half cycle, 100 ns after each clock edge
    task automatic check_row(input bit second_half);
        logic [7:0] want;
        string half;
        want = expected_row(second_half);
        half = second_half ? ", second half" : "";
        cycles_checked++;
        count_unknowns({where_text(), half});
        if ({run, phi1, phi1d, rst, rstd, phi2, zero, valid} !== want)
            fail($sformatf("%s%s: run phi1 phi1d rst rstd phi2 zero valid = %b, table gives %b",
                           where_text(), half, {run, phi1, phi1d, rst, rstd, phi2, zero, valid}, want));
    endtask

    always @(posedge clk) begin
        #100 check_row(1'b0);
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        #100 if (clk === 1'b0) check_row(1'b1);
    end

    task automatic check_cleared(input string label);
        count_unknowns(label);
        if (outputs !== 9'b0)
            fail($sformatf("%s: outputs %b, all should be low", label, outputs));
    endtask

    // Edges fall on a rising clock edge or on the clear, once, rst and rstd also on a falling
    // edge, and ovf moves only into cycle 0
    logic [8:0] outputs_before = 9'bx;
    real        changed_at [9] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};

    always @(outputs) begin
        for (int k = 0; k < 9; k++)
            if (outputs[k] !== outputs_before[k]) begin
                if ($realtime != last_rise && $realtime != last_clear
                    && !((k == 4 || k == 5) && $realtime == last_fall))
                    fail($sformatf("%s changed to %b away from a clock edge or clear", output_names[k], outputs[k]));
                else if (changed_at[k] == $realtime)
                    fail($sformatf("%s changed twice at one instant", output_names[k]));
                else if (k == 0 && $realtime != last_clear && !(cycle == 0 && !waking))
                    fail($sformatf("ovf changed to %b in %s, not at the edge into cycle 0", ovf, where_text()));
                changed_at[k] = $realtime;
            end
        outputs_before = outputs;
    end

    // Strobes and the delivered sample
    real zero_out = 0.0;
    real zero_time = -1.0;

    always @(posedge zero) begin
        zero_out = out;
        zero_time = $realtime;
    end

    always @(posedge valid) begin
        real want, got;
        string trips;
        flags_checked++;
        if (flag_expected)
            trips = $sformatf("tripped in cycle %0d", flag_cycle_closed);
        else
            trips = "did not trip in integrate";
        if (ovf !== flag_expected)
            fail($sformatf("ovf = %b with valid in %s, but the comparator %s", ovf, where_text(), trips));
        if (sample_known) begin
            want = (sample_current + channel.i_leak + channel.i_off) * Window / channel.cf
                   * (1.0 - channel.gain_loss);
            got = zero_out - out;
            samples_checked++;
            if (zero_time < window_start)
                fail($sformatf("valid in %s without zero since the window opened", where_text()));
            else if (got - want > Tolerance * want || want - got > Tolerance * want)
                fail($sformatf("sample %.6f V, %.3e A gives %.6f V", got, sample_current, want));
        end
    end

    // Stimulus helpers
    task automatic at_cycle(input int target, input real delay);
        do @(stepped); while (waking || cycle != target);
        #(delay);
    endtask

    task automatic at_wake(input int target, input real delay);
        do @(stepped); while (!waking || cycle != target);
        #(delay);
    endtask

    task automatic cycles(input int count, input real delay);
        repeat (count) @(stepped);
        #(delay);
    endtask

    // Current that takes out across the trip level 450 ns into cycle p of its window
    function automatic real trip_current(input int p);
        real charge;
        charge = (channel.v_zero - channel.v_thr) * channel.cf / (1.0 - channel.gain_loss);
        return charge / ((p - WakeExit) * 1.0e-6 + 450.0e-9) - channel.i_leak - channel.i_off;
    endfunction

    // One conversion tripped in cycle p, current set in its settle phase, then a clean one
    task automatic trip_then_clean(input int p);
        at_cycle(2, 300);
        i_in = trip_current(p);
        target_cycle = p;
        at_cycle(2, 300);
        i_in = Base;
        target_cycle = -1;
    endtask

    // en or rst_n falls in one half of conversion cycle c with the clock stopped there, high in
    // the first half and low in the second. The conversion before it trips in cycle 20 and so does
    // this one, so ovf is high throughout and rst and rstd are held from cycle 23.
    int en_drops = 0;
    int reset_drops = 0;

    task automatic drop_clear(input bit use_reset, input int c, input bit second_half);
        string pin, level, label;
        pin = "en";
        if (use_reset)
            pin = "rst_n";
        level = "high";
        if (second_half)
            level = "low";
        label = $sformatf("%s low in cycle %0d with the clock stopped %s", pin, c, level);
        at_cycle(2, 300);
        i_in = trip_current(20);
        target_cycle = 20;
        at_cycle(0, 0);
        if (c > 0)
            at_cycle(c, 0);
        #(second_half ? 800 : 300);
        clock_on = 1'b0;
        if (ovf !== 1'b1)
            fail({label, ": ovf was not high before ", pin, " fell"});
        #100;
        if (use_reset) begin
            rst_n = 1'b0;
            reset_drops++;
        end else begin
            en = 1'b0;
            en_drops++;
        end
        #1 check_cleared(label);
        #2000 check_cleared({label, ", 2 us on"});
        i_in = Base;
        target_cycle = -1;
        if (use_reset)
            rst_n = 1'b1;
        else
            en = 1'b1;
        #1000 check_cleared({label, ", ", pin, " high again"});
        clock_on = 1'b1;
    endtask

    task automatic finish();
        $display("checked %0d cycles, %0d strobes with ovf, %0d samples within %.2f %%, %0d en drops, %0d rst_n drops",
                 cycles_checked, flags_checked, samples_checked, 100.0 * Tolerance, en_drops, reset_drops);
        if (samples_checked == 0)
            fail("no sample was checked");
        if (en_drops != 2 * (CycleLast + 1))
            fail($sformatf("%0d en drops, one a half cycle gives %0d", en_drops, 2 * (CycleLast + 1)));
        if (reset_drops != 2 * (CycleLast + 1))
            fail($sformatf("%0d rst_n drops, one a half cycle gives %0d", reset_drops, 2 * (CycleLast + 1)));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        #(WatchdogUs * 1000.0);
        fail($sformatf("watchdog: the stimulus still waits in %s", where_text()));
        finish();
    end

    initial begin
        // Reset with the clock running
        // Drive both after time zero so that the asynchronous clear sees an edge.
        #1 rst_n = 1'b0;
        en = 1'b0;
        #1 check_cleared("after reset");
        cycles(3, 300);
        rst_n = 1'b1;
        cycles(3, 600);

        // Wake with the comparator held high through the wake reset and cycles 10 to 14
        force_on = 1'b1;
        force_level = 1'b1;
        en = 1'b1;
        at_cycle(15, 300);
        force_on = 1'b0;

        // Clean conversions
        at_cycle(0, 300);
        at_cycle(0, 300);

        // Trip in each integrate cycle, each followed by a clean conversion
        for (int p = IntegrateFirst; p <= CycleLast; p++)
            trip_then_clean(p);

        // Comparator high outside integrate: hold, settle, reset and auto-zero, then the gap
        at_cycle(0, 300);
        force_on = 1'b1;
        at_cycle(15, 300);
        force_on = 1'b0;
        at_cycle(0, 300);
        at_cycle(15, 300);
        force_on = 1'b1;
        at_cycle(17, 300);
        force_on = 1'b0;
        at_cycle(0, 300);

        // en falls with the clock stopped high, valid and ovf high after a trip
        at_cycle(2, 300);
        i_in = trip_current(30);
        target_cycle = 30;
        at_cycle(1, 300);
        clock_on = 1'b0;
        #1000 en = 1'b0;
        #1 check_cleared("en low, clock stopped high");
        #5000 check_cleared("en low, clock stopped high, 5 us on");
        i_in = Base;
        target_cycle = -1;
        en = 1'b1;
        #4000 check_cleared("en high, clock still stopped");
        clock_on = 1'b1;

        // en falls with the clock stopped low in the wake reset, every switch closed
        at_wake(3, 800);
        clock_on = 1'b0;
        #700 en = 1'b0;
        #1 check_cleared("en low in the wake reset, clock stopped low");
        #5000 check_cleared("en low, clock stopped low, 5 us on");
        clock_on = 1'b1;
        cycles(3, 700);
        en = 1'b1;
        at_cycle(0, 300);

        // Wake-ups from mid-conversion: integrate, a 300 ns dip in the reset phase, an
        // overrange reset with its flag pending, and the wake reset itself
        at_cycle(30, 300);
        en = 1'b0;
        #1 check_cleared("en low in integrate");
        cycles(3, 700);
        en = 1'b1;
        at_cycle(0, 300);

        at_cycle(12, 300);
        en = 1'b0;
        #1 check_cleared("en low in the reset phase");
        #299 en = 1'b1;
        at_cycle(0, 300);

        at_cycle(2, 300);
        i_in = trip_current(20);
        target_cycle = 20;
        at_cycle(40, 300);
        en = 1'b0;
        #1 check_cleared("en low in an overrange reset");
        i_in = Base;
        target_cycle = -1;
        cycles(2, 900);
        en = 1'b1;

        at_wake(6, 300);
        en = 1'b0;
        #1 check_cleared("en low in the wake reset");
        cycles(1, 500);
        en = 1'b1;
        at_cycle(0, 300);

        // rst_n low mid-conversion
        at_cycle(20, 300);
        rst_n = 1'b0;
        #1 check_cleared("rst_n low in integrate");
        cycles(3, 700);
        rst_n = 1'b1;

        // en, then rst_n, low in every half cycle of a conversion
        for (int c = 0; c <= CycleLast; c++) begin
            drop_clear(1'b0, c, 1'b0);
            drop_clear(1'b0, c, 1'b1);
        end
        for (int c = 0; c <= CycleLast; c++) begin
            drop_clear(1'b1, c, 1'b0);
            drop_clear(1'b1, c, 1'b1);
        end

        // Two clean conversions after the last wake
        at_cycle(0, 300);
        at_cycle(0, 300);
        at_cycle(2, 300);
        finish();
    end

endmodule
