// Free-running bench of the model: a sine input, the bit taken at each rising edge
// Plusargs: +params=PATH +seed=N +amplitude=A (peak over fs_peak) +frequency=HZ
// +settle=N (periods left out) +periods=N (bits written) +bits=PATH (one bit a line)
`timescale 1s / 1fs
`default_nettype none

module ctsdm_tb_free;

  localparam real TwoPi = 6.283185307179586;
  localparam int InputSteps = 16;  // input updates a period, each held

  real tclk = ctsdm_params::positive("tclk");
  real fs_peak = ctsdm_params::positive("fs_peak");

  real vin = 0.0;
  logic clk;
  logic pd = 1'b0;
  logic rst = 1'b1;
  logic bitq;

  real amplitude;
  real frequency;
  int settle;
  int periods;
  string bits_path;
  int bits_file;

  ctsdm_model dut (
      .vin(vin),
      .clk(clk),
      .pd(pd),
      .rst(rst),
      .bitq(bitq)
  );

  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency");
    if (!$value$plusargs("settle=%d", settle)) settle = 16;
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "no +periods");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits");
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
  end

  ctsdm_clock clock (.clk(clk));

  // Input from time zero, held over each of its steps
  initial begin : source
    longint count;
    for (count = 0; ; count++) begin
      vin = amplitude * fs_peak * $sin(TwoPi * frequency * $realtime);
      #((count + 1) * tclk / InputSteps - $realtime);
    end
  end

  // Reset for the first four periods, released at a falling edge by the re-timer
  initial begin
    #(4 * tclk);
    rst = 1'b0;
  end

  // Bits at the rising edges, in the middle of their pulses
  initial begin : record
    int count;
    repeat (settle) @(posedge clk);
    for (count = 0; count < periods; count++) begin
      @(posedge clk);
      $fwrite(bits_file, "%0d\n", bitq);
    end
    $fclose(bits_file);
    $display("ctsdm_tb_free: wrote %0d bits to %s", periods, bits_path);
    $finish;
  end

endmodule
