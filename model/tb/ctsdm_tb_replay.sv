// Replay bench of the model's loop filter: a transistor run's bits drive the DAC
// The integrators, summer and DAC of the model run open loop on the bits and the reset
// release of a transistor conversion, with its DC input, so the sum at each strobe can be
// set against the transistor run's own. The input noise is left out. With +states, both
// integrators take the transistor run's outputs after each strobe, so each sample is the
// model's prediction over one period and errors do not pile up in the integrators.
// Plusargs: +params=PATH +amplitude=A (DC input over fs_peak) +release=N (falling edge, counted
// from 0, at which the internal reset falls) +bits=PATH (one bit a line, the first latched at
// that edge) +states=PATH (optional: x1 and x2 a line, at each strobe after the release)
// +samples=PATH (written: the sum, x1 and x2 a line, at each rising edge after the release)
`timescale 1s / 1fs
`default_nettype none

module ctsdm_tb_replay;

  real tclk = ctsdm_params::positive("tclk");
  real fs_peak = ctsdm_params::positive("fs_peak");

  real vin = 0.0;
  real vdac;
  real x1;
  real x2;
  real y;
  logic clk;
  logic step;
  logic rst_i = 1'b1;
  logic bitq = 1'b0;

  real amplitude;
  int release_edge;
  string bits_path;
  string samples_path;
  string states_path;
  int samples_file;
  int bits[$];
  real states1[$];
  real states2[$];
  int sample_count = 0;

  ctsdm_timebase timebase (
      .strobe(clk),
      .step(step)
  );

  ctsdm_integrator #(.Stage(1)) integrator1 (
      .step(step),
      .rst(rst_i),
      .u(vin),
      .vdac(vdac),
      .x(x1)
  );

  ctsdm_integrator #(.Stage(2)) integrator2 (
      .step(step),
      .rst(rst_i),
      .u(x1),
      .vdac(0.0),
      .x(x2)
  );

  ctsdm_summer summer (
      .step(step),
      .x1(x1),
      .x2(x2),
      .vdac(vdac),
      .y(y)
  );

  ctsdm_dac dac (
      .bitq(bitq),
      .vdac(vdac)
  );

  // Read the arguments and the bits
  initial begin : arguments
    int file;
    int value;
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
    if (!$value$plusargs("release=%d", release_edge)) $fatal(1, "no +release");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "no +samples");
    file = $fopen(bits_path, "r");
    if (file == 0) $fatal(1, "cannot read %s", bits_path);
    while ($fscanf(file, "%d\n", value) == 1) begin
      if (value != 0 && value != 1) $fatal(1, "%s: %0d is not a bit", bits_path, value);
      bits.push_back(value);
    end
    $fclose(file);
    if (bits.size() == 0) $fatal(1, "%s holds no bits", bits_path);
    if ($value$plusargs("states=%s", states_path)) begin
      real first;
      real second;
      file = $fopen(states_path, "r");
      if (file == 0) $fatal(1, "cannot read %s", states_path);
      while ($fscanf(file, "%f %f\n", first, second) == 2) begin
        states1.push_back(first);
        states2.push_back(second);
      end
      $fclose(file);
      if (states1.size() != bits.size())
        $fatal(1, "%s holds %0d states for %0d bits", states_path, states1.size(), bits.size());
    end
    samples_file = $fopen(samples_path, "w");
    if (samples_file == 0) $fatal(1, "cannot write %s", samples_path);
    vin = amplitude * fs_peak;
  end

  ctsdm_clock clock (.clk(clk));

  // Release the reset at the given falling edge and set each bit at the falling edges from there
  initial begin : replay
    int edge_count;
    int index;
    edge_count = 0;
    while (edge_count < release_edge) begin
      @(negedge clk);
      edge_count++;
    end
    for (index = 0; index < bits.size(); index++) begin
      @(negedge clk);
      rst_i = 1'b0;
      bitq = bits[index] == 1;
    end
    @(negedge clk);
    $fclose(samples_file);
    $display("wrote %0d samples", bits.size());
    $finish;
  end

  // Sample the sum 1 ps after each rising edge once the reset is released, as the comparator does
  always @(posedge clk) begin
    #(1.0e-12);
    if (!rst_i) begin
      $fwrite(samples_file, "%.9e %.9e %.9e\n", y, x1, x2);
      if (states1.size() > 0) restart(states1[sample_count], states2[sample_count]);
      sample_count++;
    end
  end

  // Put both integrators at the given outputs, settled: the OTA input is x / a + vos, so the
  // voltage across C is x + x / a + vos; the summer's node is settled too
  task automatic restart(input real x1_new, input real x2_new);
    integrator1.w = x1_new + x1_new / integrator1.a + integrator1.vos;
    integrator1.x = x1_new;
    integrator2.w = x2_new + x2_new / integrator2.a + integrator2.vos;
    integrator2.x = x2_new;
    #0;
    summer.lag = summer.d1 * x1_new + summer.d2 * x2_new - summer.d0 * vdac;
  endtask

endmodule
