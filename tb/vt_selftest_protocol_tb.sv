// Self-test counter protocol cases

`timescale 1ns/1ps

module vt_selftest_protocol_tb;

  // Tester timebase and oscillator clock
  localparam real F0_HZ           = 32768.0;
  localparam real ERROR_PPM       = 10.0;
  localparam real TESTER_PERIOD   = 1.0e9 / F0_HZ;
  localparam real CLK_PERIOD      = TESTER_PERIOD / (1.0 + ERROR_PPM * 1.0e-6);
  localparam int  TIMEOUT_PERIODS = 4;
  localparam int  WINDOW_PERIODS  = 32768;

  logic        clk = 1'b0;
  logic        clk_run = 1'b1;
  logic        rst_n = 1'b1;
  logic        window = 1'b0;
  logic [15:0] expected = 16'd0;
  logic [15:0] count;
  logic        done;
  logic        pass;

  int   checks = 0;
  int   failures = 0;
  int   reference = 0;
  int   done_rises = 0;
  real  closed_at = 0.0;
  real  done_at = 0.0;

  vt_selftest dut (
    .clk(clk), .rst_n(rst_n), .window(window), .expected(expected),
    .count(count), .done(done), .pass(pass)
  );

  // Run the clock, stopping it low
  always #(CLK_PERIOD / 2.0) clk = clk_run ? ~clk : 1'b0;

  // Count edges inside the window independently
  always @(posedge clk) if (window === 1'b1) reference++;

  // Record each rise of done
  always @(posedge done) begin
    done_rises++;
    done_at = $realtime;
  end

  // Compare one figure with what the case needs
  task automatic check(string name, string what, int value, int want);
    checks++;
    if (value == want) begin
      $display("  %s: %s %0d, ok", name, what, value);
    end else begin
      failures++;
      $display("  %s: %s %0d, want %0d: FAILED", name, what, value, want);
    end
  endtask

  // Predict the edges of a window that opens at a phase of the clock
  function automatic int edges_in(real length, real phase);
    real first;
    first = (1.0 - phase) * CLK_PERIOD;
    return (length > first) ? $rtoi($floor((length - first) / CLK_PERIOD)) + 1 : 0;
  endfunction

  // Pulse the reset as the tester does before every window
  task automatic pulse_reset();
    rst_n = 1'b0;
    #(2.0 * TESTER_PERIOD);
    rst_n = 1'b1;
    #(4.0 * TESTER_PERIOD);
  endtask

  // Open a window at a phase of the clock and close it after a length
  task automatic open_window(real length, real phase);
    @(posedge clk);
    #(phase * CLK_PERIOD);
    reference = 0;
    window = 1'b1;
    #(length);
    window = 1'b0;
    closed_at = $realtime;
  endtask

  // Read the result as the tester does, after the timeout
  task automatic read_result(output int seen_done, output int seen_pass);
    #(TIMEOUT_PERIODS * TESTER_PERIOD);
    seen_done = (done === 1'b1);
    seen_pass = (done === 1'b1) && (pass === 1'b1);
  endtask

  // Run one windowed measurement and check its verdict
  task automatic run_case(string name, real length, real phase, int offset, int want_pass);
    int predicted;
    int want_count;
    int seen_done;
    int seen_pass;
    predicted  = edges_in(length, phase);
    want_count = (predicted > 65535) ? 65535 : predicted;
    expected  = 16'(predicted + offset);
    pulse_reset();
    open_window(length, phase);
    read_result(seen_done, seen_pass);
    if (seen_done)
      $display("case %s: %0d edges, expected %0d, count %0d, done %.2f periods after the close, pass %0d",
               name, predicted, expected, count, (done_at - closed_at) / CLK_PERIOD, seen_pass);
    else
      $display("case %s: %0d edges, expected %0d, count %0d, done low, pass %0d",
               name, predicted, expected, count, seen_pass);
    check(name, "bench reference edges", reference, predicted);
    check(name, "count", count, want_count);
    check(name, "done by the timeout", seen_done, 1);
    check(name, "pass", seen_pass, want_pass);
  endtask

  initial begin
    int seen_done;
    int seen_pass;
    int rises;
    real length;

    $display("protocol: clk %.6f ns (%+.1f ppm), tester period %.6f ns, timeout %0d periods",
             CLK_PERIOD, ERROR_PPM, TESTER_PERIOD, TIMEOUT_PERIODS);
    length = WINDOW_PERIODS * TESTER_PERIOD;

    // Count a normal window against exact, +-1 and +-2
    run_case("exact", length, 0.3, 0, 1);
    run_case("expected +1", length, 0.3, 1, 1);
    run_case("expected -1", length, 0.3, -1, 1);
    run_case("expected +2", length, 0.3, 2, 0);
    run_case("expected -2", length, 0.3, -2, 0);

    // Count short windows
    run_case("short window", 3.0 * TESTER_PERIOD, 0.5, 0, 1);
    run_case("shortest window", 0.6 * TESTER_PERIOD, 0.7, 0, 1);

    // Hold the count at full scale in an overlong window
    run_case("overlong window", 65536.0 * TESTER_PERIOD + 2.0 * CLK_PERIOD, 0.3, -65536, 0);

    // Reset in the middle of a window
    $display("case reset mid-window: window of %0d periods, reset after 100", WINDOW_PERIODS);
    expected = 16'(edges_in(length, 0.3));
    pulse_reset();
    rises = done_rises;
    fork
      open_window(length, 0.3);
      begin
        #(100.0 * TESTER_PERIOD);
        pulse_reset();
      end
    join
    read_result(seen_done, seen_pass);
    #(10.0 * TESTER_PERIOD);
    check("reset mid-window", "done rises", done_rises - rises, 0);
    check("reset mid-window", "done by the timeout", seen_done, 0);
    check("reset mid-window", "count", count, 0);
    run_case("run after mid-window reset", length, 0.3, 0, 1);

    // Stop the clock after a good run
    run_case("good run before the stop", length, 0.3, 0, 1);
    $display("case stopped clock: clock stopped, then a window of %0d periods", WINDOW_PERIODS);
    clk_run = 1'b0;
    #(TESTER_PERIOD);
    rises = done_rises;
    pulse_reset();
    window = 1'b1;
    #(length);
    window = 1'b0;
    read_result(seen_done, seen_pass);
    $display("case stopped clock: done %0d, pass %0d, count %0d", seen_done, seen_pass, count);
    check("stopped clock", "done rises", done_rises - rises, 0);
    check("stopped clock", "done by the timeout", seen_done, 0);
    check("stopped clock", "pass", seen_pass, 0);

    $display("protocol: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
