// Parameters of the real-number model, read from the file named by +params=PATH
`timescale 1s / 1fs
`default_nettype none

package ctsdm_params;

  // Every name of the parameter-file contract between the characterisation and the model
  // (Shared parameter file): one "name value" pair a line, SI units, "#" starts a comment.
  // This is the only list of them on the model's side.
  function automatic string required();
    string names;
    names = "tclk duty fs_peak";
    names = {names, " r1 rdac c1 r2 c2"};
    names = {names, " a1 p1 vmax1 k3_1 vos1"};
    names = {names, " a2 p2 vmax2 k3_2 vos2"};
    names = {names, " d1 d2 d0 step_half tau_sum"};
    names = {names, " cmp_offset cmp_delay dac_delay vdac noise_in_rms"};
    return names;
  endfunction

  // Optional names of the model's own, with their defaults
  localparam real StepsPerPeriod = 64.0;  // steps_per_period: integration steps a clock period
  // dac1_lag: delay of the DAC level into integrator 1's capacitor, s (default 0)

  function automatic string path();
    string name;
    if (!$value$plusargs("params=%s", name)) $fatal(1, "ctsdm_params: no +params=PATH given");
    return name;
  endfunction

  // Blanks between words: space, tab, line feed, carriage return
  function automatic bit blank(input byte code);
    return code == 8'd32 || code == 8'd9 || code == 8'd10 || code == 8'd13;
  endfunction

  // The index-th word of a line, or "" past its last word or at a "#"
  function automatic string word(input string text, input int index);
    int start, stop, count;
    count = 0;
    start = 0;
    forever begin
      while (start < text.len() && blank(text[start])) start++;
      if (start >= text.len() || text[start] == "#") return "";
      stop = start;
      while (stop < text.len() && !blank(text[stop]) && text[stop] != "#") stop++;
      if (count == index) return text.substr(start, stop - 1);
      count++;
      start = stop;
    end
  endfunction

  // The file's pairs, read once on the first look-up
  string names[$];
  real values[$];
  bit loaded = 1'b0;

  // Read every line: a "name value" pair, a blank or a comment; anything else stops the run,
  // and so does a name given twice
  function automatic void load();
    string file, line, name, text;
    int fd, number;
    real value;
    file = path();
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "ctsdm_params: cannot open %s", file);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      name = word(line, 0);
      if (name != "") begin
        text = word(line, 1);
        if (word(line, 2) != "" || text == "" || $sscanf(text, "%f", value) != 1 ||
            !(value > -1.0e300 && value < 1.0e300))
          $fatal(1, "ctsdm_params: %s line %0d is not a name and a number: %s", file, number, line);
        foreach (names[index])
          if (names[index] == name) $fatal(1, "ctsdm_params: %s names %s twice", file, name);
        names.push_back(name);
        values.push_back(value);
      end
    end
    $fclose(fd);
    loaded = 1'b1;
  endfunction

  // 1 when the file names the key
  function automatic bit holds(input string key);
    if (!loaded) load();
    foreach (names[index]) if (names[index] == key) return 1'b1;
    return 1'b0;
  endfunction

  function automatic real get(input string key);
    if (!loaded) load();
    foreach (names[index]) if (names[index] == key) return values[index];
    $fatal(1, "ctsdm_params: %s holds no %s", path(), key);
    return 0.0;
  endfunction

  function automatic real get_or(input string key, input real fallback);
    return holds(key) ? get(key) : fallback;
  endfunction

  // Values that must be above zero, or not below it
  function automatic real positive(input string key);
    real result = get(key);
    if (!(result > 0.0)) $fatal(1, "ctsdm_params: %s = %g must be above zero", key, result);
    return result;
  endfunction

  function automatic real non_negative(input string key);
    real result = get(key);
    if (!(result >= 0.0)) $fatal(1, "ctsdm_params: %s = %g must not be negative", key, result);
    return result;
  endfunction

  // Every line must parse and every required name be there once
  task automatic check();
    string list;
    real result;
    int index;
    list = required();
    for (index = 0; word(list, index) != ""; index++) result = get(word(list, index));
    $display("ctsdm_params: %s holds all %0d required names", path(), index);
  endtask

endpackage
