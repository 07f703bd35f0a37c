// =============================================================================
// crisp_dlf_tb.sv -- self-checking testbench of the loop filter
// =============================================================================

`timescale 1ns / 1ps

module crisp_dlf_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bb = 1'b0;
    logic       inject = 1'b0;
    logic [1:0] gear = 2'd0;
    logic [4:0] kp = 5'd4;
    logic [5:0] ki = 6'd8;
    logic       load = 1'b0;
    logic [9:0] preset = 10'd0;
    logic [9:0] fine;
    logic [15:1] therm;
    logic [5:0] lsb;
    logic       decision;
    logic       rail_low;
    logic       rail_high;

    int failures = 0;
    int checks = 0;

    crisp_dlf dut (.*);

    always #10 clk = ~clk;

    // ------------------------------------------------------------ tasks
    // The detector's decision arrives shortly after the reference rises and
    // is checked just after the following fall.
    task automatic step(input logic value);
        @(posedge clk);
        #0.5 bb = value;
        @(negedge clk);
        #0.1;
    endtask

    task automatic expect_code(input int code, input string label);
        logic [15:1] lines;
        checks++;
        if (fine !== 10'(code)) begin
            failures++;
            $display("FAIL %s: fine = %0d, expected %0d", label, fine, code);
        end
        for (int line = 1; line <= 15; line++) lines[line] = (code >> 6) >= line;
        checks++;
        if (therm !== lines || lsb !== 6'(code)) begin
            failures++;
            $display("FAIL %s: DAC lines %b %b, expected %b %b", label, therm, lsb, lines, 6'(code));
        end
    endtask

    task automatic expect_decision(input logic value, input string label);
        checks++;
        if (decision !== value) begin
            failures++;
            $display("FAIL %s: decision = %b, expected %b", label, decision, value);
        end
    endtask

    task automatic expect_rails(input logic low, input logic high, input string label);
        checks++;
        if (rail_low !== low || rail_high !== high) begin
            failures++;
            $display("FAIL %s: rails %b%b, expected %b%b", label, rail_low, rail_high, low, high);
        end
    endtask

    initial begin
        // reset value
        #25 expect_code(512, "reset");
        expect_decision(1'b0, "reset decision");
        rst_n = 1'b1;

        // preset load
        preset = 10'd100;
        load = 1'b1;
        step(1'b0);
        load = 1'b0;
        expect_code(100, "preset");

        // PLL mode, kp 4 and ki one LSB: late ring moves the code up
        step(1'b0);  expect_code(105, "late 1");
        step(1'b0);  expect_code(106, "late 2");
        step(1'b1);  expect_code(97, "early 1");
        step(1'b1);  expect_code(96, "early 2");

        // half-period latency: a decision presented after the rise moves
        // the code at the next fall, and the code then holds through the
        // following rise
        @(posedge clk);
        #0.5 bb = 1'b0;
        #8.0 expect_code(96, "held before fall");
        @(negedge clk);
        #0.1 expect_code(105, "moved at fall");
        expect_decision(1'b0, "captured late");
        @(posedge clk);
        #0.1 expect_code(105, "held through rise");

        // only the level at the fall counts, not the one at the rise
        #0.8 bb = 1'b1;
        @(negedge clk);
        #0.1 expect_code(96, "taken at fall");
        expect_decision(1'b1, "captured early");

        // gear 1 halves both gains: ki 4/8, so two steps make one LSB
        gear = 2'd1;
        step(1'b0);  expect_code(102, "gear late 1");
        step(1'b0);  expect_code(103, "gear late 2");
        step(1'b0);  expect_code(103, "gear late 3");
        step(1'b1);  expect_code(99, "gear early");

        // injection mode drops the proportional path
        gear = 2'd0;
        inject = 1'b1;
        step(1'b0);  expect_code(102, "inject late");
        step(1'b1);  expect_code(101, "inject early");

        // fractional steps, ki 1/8 LSB
        ki = 6'd1;
        repeat (7) step(1'b0);
        expect_code(101, "fraction 7/8");
        step(1'b0);  expect_code(102, "fraction 8/8");

        // low rail
        ki = 6'd63;
        preset = 10'd5;
        load = 1'b1;
        step(1'b1);
        load = 1'b0;
        step(1'b1);  expect_code(0, "low rail");
        expect_rails(1'b1, 1'b0, "low rail flags");
        step(1'b1);  expect_code(0, "low rail held");

        // proportional term clamps at zero too
        inject = 1'b0;
        step(1'b1);  expect_code(0, "low clamp with kp");

        // high rail
        preset = 10'd1020;
        load = 1'b1;
        step(1'b0);
        load = 1'b0;
        inject = 1'b1;
        step(1'b0);  expect_code(1023, "high rail");
        expect_rails(1'b0, 1'b1, "high rail flags");
        inject = 1'b0;
        step(1'b0);  expect_code(1023, "high clamp with kp");
        step(1'b1);  expect_code(1023 - 7 - 4, "leave high rail");
        expect_rails(1'b0, 1'b0, "rails clear");

        // asynchronous reset
        #3 rst_n = 1'b0;
        #1 expect_code(512, "async reset");
        expect_decision(1'b0, "async reset decision");

        $display("crisp_dlf_tb: %0d checks, %0d failures", checks, failures);
        if (failures != 0) $fatal(1, "crisp_dlf_tb failed");
        $finish;
    end

endmodule
