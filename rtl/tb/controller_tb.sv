// Self-checking bench of the incremental controller around the modulator
// model. The controller converts the model's bitstream for DC inputs across
// the range, through power-down and convert sequences. A reference of the
// controller's sequence (Incremental mode) gives the expected rst and valid
// at every rising edge, and each code is checked against
// D = sum of (2N - 2k - 1) b[k], b = +1/-1, from the bits that the bench
// itself reads off the model's output during the window.
`timescale 1ns / 1ps
`default_nettype none

module controller_tb;

  localparam realtime Period = 1953.125;  // 512 kHz
  localparam int Length = 256;
  localparam int WakeEdges = 12;  // rst high for 11 periods after a release, then the window opens
  localparam int GapEdges = 2;  // two periods of reset between back-to-back windows
  // The code must also read the input, within 1 % FS up to 0.8 FS, inside the
  // stable range of a second-order single-bit loop; nearer full scale only the
  // code is judged against the bits
  localparam real Tracking = 0.01;
  localparam real TrackingRange = 0.8;

  real fs_peak;
  real vin = 0.0;
  real vin_fs = 0.0;
  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic pd = 1'b1;
  logic convert = 1'b0;

  logic bitq, rst, valid;
  logic signed [17:0] result;

  ctsdm_model model (
      .vin(vin),
      .clk(clk),
      .pd(pd),
      .rst(rst),
      .bitq(bitq)
  );

  incremental_controller dut (
      .clk(clk),
      .reset_n(reset_n),
      .pd(pd),
      .convert(convert),
      .bit_in(bitq),
      .rst(rst),
      .valid(valid),
      .result(result)
  );

  always #(Period / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // Reference of the protocol
  int edges = 0;
  int released = 0;  // rising edges since the clear was released
  int since_close = GapEdges;
  bit in_window = 1'b0;
  int k = 0;
  logic bits[Length];
  real window_fs;
  int completed = 0;
  int aborted = 0;
  int tracked = 0;
  real worst_tracking = 0.0;
  event closed;

  // Snapshot after each rising edge, for the stability check at the falling edge
  logic rst_seen, valid_seen;
  logic signed [17:0] result_seen;
  bit async_event = 1'b0;

  function automatic int expected_code();
    int code = 0;
    for (int i = 0; i < Length; i++) code += (bits[i] ? 1 : -1) * (2 * Length - 2 * i - 1);
    return code;
  endfunction

  always @(posedge clk) begin : edge_check
    logic convert_pre, clear_pre, expect_rst, expect_valid;
    bit closing;
    int code;
    real error;
    convert_pre = convert;
    clear_pre = pd || !reset_n;
    edges++;
    closing = 1'b0;
    expect_valid = 1'b0;
    if (clear_pre) begin
      released = 0;
      expect_rst = 1'b1;
    end else begin
      released++;
      since_close++;
      if (in_window) begin
        if (bitq !== 1'b0 && bitq !== 1'b1) fail($sformatf("unknown model bit %b at bit %0d", bitq, k));
        bits[k] = bitq;
        k++;
        if (k == Length) begin
          closing = 1'b1;
          in_window = 1'b0;
          since_close = 0;
          expect_rst = 1'b1;
          expect_valid = 1'b1;
        end else begin
          expect_rst = 1'b0;
        end
      end else if (released >= WakeEdges && since_close >= GapEdges && convert_pre === 1'b1) begin
        in_window = 1'b1;
        k = 0;
        window_fs = vin_fs;
        expect_rst = 1'b0;
      end else begin
        expect_rst = 1'b1;
      end
    end

    #1;
    async_event = 1'b0;
    rst_seen = rst;
    valid_seen = valid;
    result_seen = result;
    if (rst !== expect_rst) fail($sformatf("rst %b, expected %b (edge %0d, %0d since release)", rst, expect_rst, edges, released));
    if (valid !== expect_valid) fail($sformatf("valid %b, expected %b (edge %0d)", valid, expect_valid, edges));
    if ((^result) === 1'bx) fail($sformatf("result %b is unknown", result));
    if (closing) begin
      code = expected_code();
      completed++;
      $display("conversion %0d: input %+.4f FS, code %0d, expected %0d, read %+.5f FS", completed, window_fs, result, code,
               real'(result) / (Length * Length));
      if (result !== 18'(code)) fail($sformatf("code %0d, expected %0d from the window's bits", result, code));
      if (window_fs <= TrackingRange && window_fs >= -TrackingRange) begin
        error = real'(code) / (Length * Length) - window_fs;
        if (error < 0.0) error = -error;
        tracked++;
        if (error > worst_tracking) worst_tracking = error;
        if (error > Tracking) fail($sformatf("the window's bits read %+.5f FS against %+.4f FS", real'(code) / (Length * Length), window_fs));
      end
      ->closed;
    end
  end

  // Outputs hold between rising edges unless a clear arrives
  always @(negedge clk) begin
    if (!async_event && edges > 0 && (rst !== rst_seen || valid !== valid_seen || result !== result_seen))
      fail("an output changed between clock edges");
  end

  // pd and reset_n clear at once, without a clock, and abort a window
  always @(posedge pd or negedge reset_n) begin
    async_event = 1'b1;
    released = 0;
    if (in_window) begin
      in_window = 1'b0;
      aborted++;
      $display("window aborted after %0d bits", k);
    end
    #1;
    if (rst !== 1'b1) fail($sformatf("rst %b right after a clear, expected 1", rst));
    if (valid !== 1'b0) fail($sformatf("valid %b right after a clear, expected 0", valid));
  end

  // Scenario

  // A new input, applied while the model is held in reset
  task automatic set_input(input real fraction);
    vin_fs = fraction;
    vin = fraction * fs_peak;
  endtask

  // Wait for the window to close, then apply the next input at the falling
  // edge, once the model's reset has risen
  task automatic after_window(input real next_fraction);
    @(closed);
    @(negedge clk);
    #(Period / 10);
    set_input(next_fraction);
  endtask

  // Wait until the window has read a number of bits, then move off the edge
  task automatic at_bit(input int count);
    wait (in_window && k == count);
    #(Period / 5);
  endtask

  task automatic rising_edges(input int count);
    repeat (count) @(posedge clk);
    #(Period / 5);
  endtask

  real inputs[] = '{0.2, -0.2, 0.0, 0.5, -0.5, 0.05, -0.05};
  int expected_completed = 0;
  int expected_aborted = 0;

  initial begin
    if (!$value$plusargs("fs_peak=%f", fs_peak) || fs_peak <= 0.0) begin
      $display("FAIL: no +fs_peak given");
      $display("failures = 1");
      $finish;
    end

    // Power-up: reset_n and pd both asserted, convert low
    set_input(inputs[0]);
    rising_edges(3);
    reset_n = 1'b1;
    rising_edges(2);

    // Wake-up with convert already high, then back-to-back conversions
    convert = 1'b1;
    pd = 1'b0;
    foreach (inputs[i]) begin
      if (i == inputs.size() - 1) break;
      after_window(inputs[i+1]);
      expected_completed++;
    end

    // convert dropped mid-window: the window completes and no other starts
    at_bit(100);
    convert = 1'b0;
    after_window(0.9);
    expected_completed++;
    rising_edges(20);
    convert = 1'b1;

    // Near full scale, back to back
    after_window(-0.9);
    after_window(0.95);
    expected_completed += 2;

    // pd during a conversion, then a wake-up
    at_bit(150);
    pd = 1'b1;
    expected_aborted++;
    rising_edges(5);
    pd = 1'b0;

    // pd during the wake-up hold, which starts the hold again
    rising_edges(6);
    pd = 1'b1;
    rising_edges(2);
    pd = 1'b0;
    after_window(-0.95);
    after_window(0.7);
    after_window(-0.7);
    expected_completed += 3;

    // reset_n during a conversion
    at_bit(50);
    reset_n = 1'b0;
    expected_aborted++;
    rising_edges(3);
    reset_n = 1'b1;
    after_window(0.3);
    expected_completed++;

    // pd during the reset between two windows
    after_window(-0.3);
    expected_completed++;
    rising_edges(1);
    pd = 1'b1;
    rising_edges(2);
    pd = 1'b0;

    // convert dropped during the reset between two windows
    after_window(-0.3);
    expected_completed++;
    convert = 1'b0;
    rising_edges(8);
    convert = 1'b1;
    @(closed);
    expected_completed++;
    convert = 1'b0;
    rising_edges(20);

    if (completed != expected_completed)
      fail($sformatf("%0d conversions completed, expected %0d", completed, expected_completed));
    if (aborted != expected_aborted) fail($sformatf("%0d windows aborted, expected %0d", aborted, expected_aborted));
    $display("controller bench: %0d conversions checked, %0d aborted, %0d rising edges", completed, aborted, edges);
    $display("worst tracking of %0d conversions within +/-%.1f FS: %.5f FS", tracked, TrackingRange, worst_tracking);
    $display("failures = %0d", failures);
    $finish;
  end

  // A stalled controller must not hang the bench
  initial begin
    #(Period * 8000);
    fail("time-out: the scenario did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`default_nettype wire
