// Conversion sequencer for one MUNA channel, clocked at 1 MHz. A low rst_n or en clears every
// flop at once, and the release passes a two-flop synchroniser whose second stage is run.
// Power-up gives an 8-cycle wake reset that drops into cycle 10 of the 60-cycle conversion loop,
// so the first sample is collected without a preceding valid strobe. Overrange is synchronised
// and marks the conversion, and a trip early in integrate also holds the resets until cycle 58.
// S1 and S1d change on the same edges wherever both switch, and S2d always opens half a cycle
// ahead of S2.

`timescale 1ns/1ns

module muna_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic ovr,
    output logic run,
    output logic phi1,
    output logic phi1d,
    output wire  rst,
    output wire  rstd,
    output logic phi2,
    output logic zero,
    output logic valid,
    output logic ovf
);

    localparam int WakeLast     = 7;
    localparam int WakeExit     = 10;
    localparam int CycleLast    = 59;
    localparam int TripFirst    = 20;
    localparam int TripLast     = 57;

    logic       clear_n;
    logic       release_meta;
    logic       ovr_meta;
    logic       ovr_sync;
    logic       wake;
    logic [5:0] cycle;
    logic       trip;
    logic       mark;

    logic       run_next;
    logic       wake_next;
    logic [5:0] cycle_next;
    logic       sample_ovr;
    logic       trip_next;
    logic [3:0] switches;

    // Gating en into the clear also stops the sequencer when clk stops with en
    assign clear_n = rst_n & en;

    // Next state
    always_comb begin
        run_next   = release_meta;
        wake_next  = 1'b0;
        cycle_next = '0;
        if (!run) begin
            wake_next = release_meta;
        end else if (wake) begin
            wake_next  = (cycle != WakeLast);
            cycle_next = (cycle == WakeLast) ? 6'(WakeExit) : cycle + 6'd1;
        end else begin
            cycle_next = (cycle == CycleLast) ? 6'd0 : cycle + 6'd1;
        end
    end

    // Overrange windows
    // The synchronised sample used at the edge into cycle c is ovr at the end of cycle c-3,
    // so integrate (17 to 59) arrives at the edges into 20 to 59 and 0 to 2. A trip in cycle 58
    // or 59 would arrive after valid, so ovf also takes ovr itself at the edge into 0, where S1
    // opens and out holds. That flop has all of cycle 0 to settle before the ADC reads ovf at
    // valid.
    always_comb begin
        sample_ovr = ovr_sync && run_next && !wake_next
                     && (cycle_next >= 6'(TripFirst) || cycle_next == 6'd0);
        trip_next  = run_next && !wake_next
                     && cycle_next >= 6'(TripFirst) && cycle_next <= 6'(TripLast)
                     && (trip || ovr_sync);
    end

    // Switch decode {phi1, phi1d, rstd, phi2}
    // The wake reset releases S2d and S4 after four cycles, so S1 and S1d hold Cp on the running
    // loop for 3.5 us after S2 opens, which a large electrode needs to settle.
    always_comb begin
        switches = 4'b0000;
        if (run_next && wake_next) begin
            switches = (cycle_next <= 6'd3) ? 4'b1111 : 4'b1100;
        end else if (run_next) begin
            if (cycle_next == 6'd2)
                switches = 4'b1110;
            else if (cycle_next >= 6'd3 && cycle_next <= 6'd9)
                switches = 4'b1100;
            else if (cycle_next == 6'd11 || cycle_next == 6'd12)
                switches = 4'b0111;
            else if (cycle_next == 6'd13)
                switches = 4'b0101;
            else if (cycle_next == 6'd14)
                switches = 4'b0001;
            else if (cycle_next >= 6'd17)
                switches = 4'b1100;
            if (trip_next)
                switches[1] = 1'b1;
        end
    end

    // Synchronisers and state
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            release_meta <= 1'b0;
            run         <= 1'b0;
            ovr_meta    <= 1'b0;
            ovr_sync    <= 1'b0;
            wake        <= 1'b0;
            cycle       <= '0;
            trip        <= 1'b0;
            mark        <= 1'b0;
            ovf         <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            run         <= run_next;
            ovr_meta    <= ovr;
            ovr_sync    <= ovr_meta;
            wake        <= wake_next;
            cycle       <= cycle_next;
            trip        <= trip_next;
            if (run_next && !wake_next && cycle_next == 6'd0) begin
                ovf  <= mark || sample_ovr || ovr;
                mark <= 1'b0;
            end else if (sample_ovr) begin
                mark <= 1'b1;
            end
        end
    end

    // Settle reset from mid-cycle 1, and S2 half a cycle behind S2d
    // S2 and S2d close at the falling edge in cycle 1, while S1 is still open, so a large
    // sample's charge on C_L is dumped before Cp joins. After a clipping negative current the OTA
    // then has time to pull int back before the window opens. S2d opens on a rising edge and S2
    // at the next falling edge, so the step that S2d leaves on dum reaches Cp through the closed
    // reset loop, and the integrating loop, which is slow with a large Cp, settles only S2's own.
    logic rst_edge;
    logic rst_half;
    logic rst_tail;
    assign rstd = rst_edge | rst_half;
    assign rst  = rstd | rst_tail;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            rst_half <= 1'b0;
            rst_tail <= 1'b0;
        end else begin
            rst_half <= run && !wake && cycle == 6'd1;
            rst_tail <= rstd;
        end
    end

    // Registered outputs
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            {phi1, phi1d, rst_edge, phi2} <= 4'b0000;
            zero                     <= 1'b0;
            valid                    <= 1'b0;
        end else begin
            {phi1, phi1d, rst_edge, phi2} <= switches;
            zero                     <= run_next && !wake_next && cycle_next == 6'd16;
            valid                    <= run_next && !wake_next && cycle_next == 6'd1;
        end
    end

endmodule
