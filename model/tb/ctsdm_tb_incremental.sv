// Incremental bench of the model: one conversion through the project's controller
// As the transistor bench: pd high until 10 us, then one conversion requested; the input
// holds +amplitude * fs_peak from time zero. The controller's result is printed.
// Plusargs: +params=PATH +seed=N +amplitude=A (input over fs_peak)
`timescale 1s / 1fs
`default_nettype none

module ctsdm_tb_incremental;

  localparam real PdRelease = 10.0e-6;
  localparam real ResetRelease = 0.5e-6;
  localparam real ConvertEnd = 100.0e-6;
  localparam real TimeLimit = 1.0e-3;

  real tclk = ctsdm_params::positive("tclk");
  real fs_peak = ctsdm_params::positive("fs_peak");

  real vin = 0.0;
  real amplitude;
  logic clk;
  logic pd = 1'b1;
  logic reset_n = 1'b0;
  logic convert = 1'b0;
  logic rst;
  logic bitq;
  logic valid;
  logic signed [17:0] result;

  ctsdm_model dut (
      .vin(vin),
      .clk(clk),
      .pd(pd),
      .rst(rst),
      .bitq(bitq)
  );

  incremental_controller controller (
      .clk(clk),
      .reset_n(reset_n),
      .pd(pd),
      .convert(convert),
      .bit_in(bitq),
      .rst(rst),
      .valid(valid),
      .result(result)
  );

  ctsdm_clock clock (.clk(clk));

  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
    vin = amplitude * fs_peak;
  end

  initial begin
    #(ResetRelease) reset_n = 1'b1;
  end

  initial begin
    #(PdRelease);
    pd = 1'b0;
    convert = 1'b1;
    #(ConvertEnd - PdRelease);
    convert = 1'b0;
  end

  // The result, half a period after valid rises
  initial begin
    @(posedge valid);
    #(tclk / 2);
    $display("code = %0d", result);
    $finish;
  end

  initial begin
    #(TimeLimit);
    $fatal(1, "ctsdm_tb_incremental: no result within %g s", TimeLimit);
  end

endmodule
