// Viotick self-test counter

module vt_selftest (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        window,
  input  logic [15:0] expected,
  output logic [15:0] count,
  output logic        done,
  output logic        pass
);

  localparam logic [16:0] TOLERANCE = 17'd1;

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [2:0]  window_sync;
  logic        window_on;
  logic        window_opened;
  logic        window_closed;
  logic        armed;
  logic [16:0] above;
  logic [16:0] below;

  // Release the reset on a clock edge
  // The tester opens the window no earlier than 4 clk periods after rst_n rises. The counter
  // leaves reset within 2 clk periods, and a window counts only if the next edge still sees
  // it low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise the window and keep its last value
  // Reset to ones, so that a window already open at reset is never counted. Only a window
  // that opens after reset arms the counter.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) window_sync <= 3'b111;
    else          window_sync <= {window_sync[1:0], window};
  end

  assign window_on     = window_sync[1];
  assign window_opened = window_sync[1] & ~window_sync[2];
  assign window_closed = ~window_sync[1] & window_sync[2];

  // Count edges of an armed window
  // Hold at full scale, so that an overlong window cannot wrap into a pass.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      armed <= 1'b0;
      count <= 16'd0;
    end else if (!done) begin
      if (window_opened) armed <= 1'b1;
      if (window_on && (armed || window_opened) && count != 16'hffff) count <= count + 16'd1;
    end
  end

  // Compare with the expected count
  assign above = {1'b0, count} - {1'b0, expected};
  assign below = {1'b0, expected} - {1'b0, count};

  // Flag the result when the armed window closes
  // done rises within 3 clk periods of the window's close, so the tester reads done still
  // low 4 clk periods after the window closes as a failure. rst_n clears done and pass
  // without a clock, so a stopped clock fails too.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      done <= 1'b0;
      pass <= 1'b0;
    end else if (!done && armed && window_closed) begin
      done <= 1'b1;
      pass <= (above <= TOLERANCE) || (below <= TOLERANCE);
    end
  end

endmodule
