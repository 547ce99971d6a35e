// Sequencer testbench
`timescale 1ns / 1ps

module sequencer_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [3:0]  code = 4'd15;
    logic        test = 1'b0;
    logic        az_dis = 1'b0;
    logic        dec_in = 1'b0;
    logic        below = 1'b1;
    logic        fb, fix, aza, cmp, rst;
    logic [15:0] sel;
    logic        testsel, flag, dec;

    int          passed = 0;
    int          failed = 0;
    int          unknowns = 0;
    int          overlaps = 0;
    int          decisions = 0;
    realtime     release_time = 0;
    bit          watching = 1'b0;

    sequencer dut (
        .clk, .rst_n, .code, .test, .az_dis, .dec_in,
        .fb, .fix, .aza, .cmp, .rst, .sel, .testsel, .flag, .dec
    );

    // Drive the 400 MHz clock, starting 5 ns into reset
    initial begin
        #5;
        forever #1.25 clk = ~clk;
    end

    // Model the comparator latch
    // The decision settles 0.6 ns after the strobe and is cleared by reset.
    always @(negedge rst)
        if (rst_n) dec_in <= #0.6 below;
    always @(negedge rst_n)
        dec_in = 1'b0;

    // Count decisions
    always @(negedge cmp)
        if (rst_n) decisions++;

    // Watch for unknowns and overlap
    always @(clk, fb, fix, aza, cmp, rst, sel, testsel, flag, dec) begin
        if (watching && (^{fb, fix, aza, cmp, rst, sel, testsel, flag, dec}) === 1'bx)
            unknowns++;
        if (aza && cmp)
            overlaps++;
    end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s (t = %0.3f ns)", what, $realtime);
        end
    endtask

    task automatic check_time(input realtime seen, input realtime expected, input string what);
        check(seen - expected < 0.002 && expected - seen < 0.002,
              $sformatf("%s at %0.3f ns, expected %0.3f ns", what, seen, expected));
    endtask

    // Wait for the decision captured N decisions from now
    task automatic wait_decisions(input int count);
        repeat (count) @(negedge cmp);
        #0.1;
    endtask

    // Measure the phase table over one cycle
    task automatic phase_table(input bit fixed_bias);
        realtime start, fall_feedback, fall_aza, rise_cmp, fall_cmp, fall_rst;
        @(posedge aza);
        start = $realtime;
        #0.01;
        check(fixed_bias ? (fix && !fb) : (fb && !fix),
              fixed_bias ? "FIX high and FB low with AZA" : "FB high and FIX low with AZA");
        check(rst, "RST high with AZA");
        if (fixed_bias) @(negedge fix); else @(negedge fb);
        fall_feedback = $realtime;
        @(negedge aza) fall_aza = $realtime;
        @(posedge cmp) rise_cmp = $realtime;
        @(negedge rst) fall_rst = $realtime;
        @(negedge cmp) fall_cmp = $realtime;
        #0.1;
        check(dec == below, "DEC holds the decision after capture");
        check_time(fall_feedback - start, 3.75, fixed_bias ? "FIX falls" : "FB falls");
        check_time(fall_aza - start, 5.0, "AZA falls");
        check_time(rise_cmp - start, 6.25, "CMP rises");
        check_time(fall_rst - start, 7.5, "RST falls");
        check_time(fall_cmp - start, 8.75, "CMP falls");
        @(posedge aza);
        check_time($realtime - start, 10.0, "next cycle starts");
    endtask

    // Measure when DEC moves
    task automatic capture_time(input logic level);
        realtime start;
        @(posedge aza) start = $realtime;
        below = level;
        @(dec);
        check_time($realtime - start, 8.75, $sformatf("DEC moves to %0d", level));
    endtask

    initial begin
        $display("sequencer_tb: reset with CODE = 15 held, rail below");
        rst_n = 1'b0;
        #4;
        check((^{fb, fix, aza, cmp, rst, sel, testsel, flag, dec}) !== 1'bx, "outputs known in reset before CLK runs");
        check(sel == 16'h0001 && !testsel && fb && !fix, "legal mode in reset before CLK runs");
        #36;
        check(aza && rst && fb && !fix && !cmp, "auto-zero phases during reset");
        check(!dec && !flag, "DEC and FLAG low during reset");
        check(sel == 16'h0001 && !testsel, "tap 0 and the rail path during reset");

        $display("sequencer_tb: release and warm-up");
        #1.3 rst_n = 1'b1;
        release_time = $realtime;
        watching = 1'b1;
        decisions = 0;
        @(posedge flag);
        check(decisions == 3, $sformatf("FLAG rises at decision %0d after release, expected 3", decisions));
        check($realtime - release_time <= 40.0,
              $sformatf("FLAG %0.2f ns after release, limit 40 ns", $realtime - release_time));
        check(sel == 16'h8000, "CODE 15 applied with the release, not counted as a change");

        $display("sequencer_tb: phase table, feedback mode");
        phase_table(1'b0);
        phase_table(1'b0);

        $display("sequencer_tb: decision capture");
        capture_time(1'b0);
        capture_time(1'b1);

        $display("sequencer_tb: one above decision clears FLAG");
        wait_decisions(2);
        check(flag, "FLAG high before the above decision");
        below = 1'b0;
        @(negedge cmp) #0.1;
        check(!flag, "FLAG cleared by one above decision");
        below = 1'b1;
        wait_decisions(1);
        check(!flag, "FLAG low after one below decision");
        wait_decisions(1);
        check(flag, "FLAG high after two below decisions");

        $display("sequencer_tb: lowering CODE clears FLAG");
        @(posedge aza) #1 code = 4'd0;
        @(negedge flag) #0.1;
        check(sel == 16'h0001, "SEL moves to tap 0 with the clear");
        check(cmp == 1'b0 && aza == 1'b0, "change applied between decisions");
        decisions = 0;
        @(posedge flag);
        check(decisions == 3, $sformatf("FLAG returns at decision %0d after the change, expected 3", decisions));

        $display("sequencer_tb: raising CODE keeps FLAG");
        code = 4'd9;
        repeat (4) begin
            wait_decisions(1);
            check(flag, "FLAG held through a raise of CODE");
        end
        check(sel == 16'h0200, "SEL moves to tap 9");

        $display("sequencer_tb: raising CODE and changing TEST clears FLAG");
        code = 4'd12;
        test = 1'b1;
        @(negedge flag) #0.1;
        check(testsel && sel == 16'h1000, "TESTSEL and SEL applied together");

        $display("sequencer_tb: phase table, fixed-bias mode");
        az_dis = 1'b1;
        wait_decisions(4);
        phase_table(1'b1);
        check(!fb, "FB idle with AZ_DIS");

        $display("sequencer_tb: asynchronous reset");
        @(posedge cmp) #0.5 rst_n = 1'b0;
        #0.01;
        check(aza && rst && fb && !fix && !cmp, "auto-zero phases in feedback mode at once");
        check(!dec && !flag, "DEC and FLAG cleared at once");
        check(sel == 16'h0001 && !testsel, "tap 0 and the rail path at once");
        #30;
        watching = 1'b0;
        check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
        check(overlaps == 0, $sformatf("%0d overlaps of AZA and CMP", overlaps));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #2000;
        $display("FAIL  timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
