// Self-test counter reset test

`timescale 1ns/1ps

module vt_selftest_reset_tb;

  localparam real HALF_PERIOD_NS = 0.5e9 / 32768.0;

  logic        clk;
  logic        rst_n;
  logic        window;
  logic [15:0] expected;
  logic [15:0] count;
  logic        done;
  logic        pass;

  int checks;
  int unknown_bits;
  int group_unknown;

  vt_selftest dut (
    .clk(clk), .rst_n(rst_n), .window(window), .expected(expected),
    .count(count), .done(done), .pass(pass)
  );

  // Count unknown output bits
  task automatic check_outputs();
    logic [17:0] outputs;
    outputs = {count, done, pass};
    checks++;
    for (int i = 0; i < 18; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_bits++;
        group_unknown++;
      end
  endtask

  // Report a group of checks
  task automatic end_group(string name);
    $display("%s: %0d unknown output bits, outputs %b %b %h", name, group_unknown, done, pass,
             count);
    group_unknown = 0;
  endtask

  // Clock the counter
  task automatic clock_cycles(int n);
    repeat (n) begin
      #(HALF_PERIOD_NS) clk = 1'b1;
      #(HALF_PERIOD_NS) clk = 1'b0;
    end
  endtask

  // Release reset and open a window after the tester's settling
  task automatic release_and_open();
    #(HALF_PERIOD_NS) rst_n = 1'b1;
    clock_cycles(4);
    window = 1'b1;
  endtask

  // Assert reset and check the outputs at once
  task automatic assert_reset(string name);
    #1 rst_n = 1'b0;
    #1 check_outputs();
    end_group(name);
  endtask

  initial begin
    logic [3:0]  levels;
    logic [15:0] words [4];
    levels = 4'bzx10;
    words  = '{16'h0000, 16'hffff, 16'hxxxx, 16'hzzzz};
    checks = 0;
    unknown_bits = 0;
    group_unknown = 0;

    // Assert reset from an unknown power-up state
    $display("reset test: power-up with every input unknown");
    clk = 1'bx;
    window = 1'bx;
    expected = 16'hxxxx;
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #1 check_outputs();
    end_group("power-up reset");

    // Hold reset through every input state and clock edge
    for (int c = 0; c < 4; c++)
      for (int w = 0; w < 4; w++)
        for (int e = 0; e < 4; e++) begin
          clk = levels[c];
          window = levels[w];
          expected = words[e];
          #1 check_outputs();
        end
    end_group("held reset, 64 input states");

    // Toggle the clock and the window under reset
    window = 1'b0;
    expected = 16'h0000;
    clk = 1'b0;
    for (int i = 0; i < 8; i++) begin
      window = levels[i % 4];
      clock_cycles(1);
      check_outputs();
    end
    end_group("held reset, clocked");

    // Release reset and count a window
    expected = 16'd20;
    window = 1'b0;
    release_and_open();
    clock_cycles(20);
    window = 1'b0;
    clock_cycles(4);
    check_outputs();
    end_group("released, one window");

    // Assert reset after a result, inputs unknown
    clk = 1'bx;
    window = 1'bx;
    expected = 16'hxxxx;
    assert_reset("reset after a result");

    // Assert reset in the middle of a count
    clk = 1'b0;
    window = 1'b0;
    expected = 16'd0;
    release_and_open();
    clock_cycles(10);
    window = 1'bx;
    clk = 1'bz;
    assert_reset("reset mid-count");

    // Release reset with the clock stopped
    clk = 1'b0;
    window = 1'bx;
    #1 rst_n = 1'b1;
    #(10 * HALF_PERIOD_NS) check_outputs();
    end_group("released, clock stopped");

    $display("reset test: %0d checks of 18 output bits", checks);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
