// begzone model parameters
`timescale 1ns/1ps

package begzone_model_parameters;

  localparam int COUNT = 17;

  // Position of a name in the list, or -1
  function automatic int position(input string name);
    string names[COUNT];
    names = '{"alpha_max", "alpha_min", "injection_max_mv", "injection_min_mv",
              "drift_max_mv_per_s", "drift_min_mv_per_s",
              "set_max_mv", "release_max_mv", "set_min_mv", "release_min_mv",
              "noise_mv", "seed", "fps", "hot_speed", "cold_speed",
              "step_mv", "steady_frames"};
    foreach (names[index])
      if (names[index] == name)
        return index;
    return -1;
  endfunction

  // Default of each name, in the order above
  // The defaults are round figures near those measured before the update
  // dummy and the leakage cut: alpha 0.389 to 0.407, update injection -0.79
  // to -0.06 mV, 1.32 mV of drift in 1.1 s at ff_hot, thresholds near 50 mV
  // with 0.08 to 0.41 mV of hysteresis. The benches replace them.
  // The hold bench gives the drift as a magnitude, so both bounds drift
  // toward the middle of the band, the sign that narrows it.
  function automatic real default_value(input int index);
    real defaults[COUNT];
    defaults = '{0.40, 0.40, -0.4, -0.4,
                 -1.2, 1.2,
                 50.0, 49.8, 50.0, 49.8,
                 0.0, 1.0, 30.0, 0.0, 2.0,
                 300.0, 10000.0};
    return defaults[index];
  endfunction

  // Strip blanks from both ends
  function automatic string trim(input string text);
    int first;
    int last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" ||
                             text[last] == "\n" || text[last] == "\r"))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  // Check for a number with nothing after it
  function automatic bit is_number(input string text);
    real number;
    string rest;
    rest = "";
    return $sscanf(text, "%f%s", number, rest) == 1;
  endfunction

  // Look a name up in the parameter file
  // Every line is checked on each lookup, so a garbled line or an unknown
  // name stops the run whichever parameter is asked for.
  function automatic real lookup_file(input string file_name, input string name,
                                      input real fallback);
    int stream;
    int split;
    string line;
    string key;
    string text;
    real number;

    number = fallback;
    stream = $fopen(file_name, "r");
    if (stream == 0)
      $fatal(1, "model: no parameter file at %s", file_name);
    while ($fgets(line, stream) != 0) begin
      for (split = 0; split < line.len(); split++)
        if (line[split] == "#")
          break;
      if (split == 0)
        line = "";
      else if (split < line.len())
        line = line.substr(0, split - 1);
      line = trim(line);
      if (line.len() == 0)
        continue;

      for (split = 0; split < line.len(); split++)
        if (line[split] == "=")
          break;
      if (split == 0 || split >= line.len() - 1)
        $fatal(1, "model: garbled line in %s: %s", file_name, line);
      key = trim(line.substr(0, split - 1));
      text = trim(line.substr(split + 1, line.len() - 1));
      if (position(key) < 0)
        $fatal(1, "model: unknown parameter %s in %s", key, file_name);
      if (!is_number(text))
        $fatal(1, "model: garbled value in %s: %s", file_name, line);
      if (key == name)
        number = text.atoreal();
    end
    $fclose(stream);
    return number;
  endfunction

  // Check every plusarg on the vvp command line
  // Icarus gives no way to list the plusargs, so the arguments are read from
  // /proc/self/cmdline, where each one ends in a NUL byte. Without /proc the
  // run stops, because the names could not be checked.
  bit plusargs_checked = 1'b0;

  function automatic void check_plusargs();
    int stream;
    int character;
    int split;
    string argument;
    string name;

    if (plusargs_checked)
      return;
    plusargs_checked = 1'b1;
    stream = $fopen("/proc/self/cmdline", "r");
    if (stream == 0) begin
      $fatal(1, "model: no /proc/self/cmdline, so the plusarg names cannot be checked");
    end

    argument = "";
    for (character = $fgetc(stream); character != -1; character = $fgetc(stream)) begin
      if (character != 0) begin
        argument = $sformatf("%s%c", argument, character);
        continue;
      end
      if (argument.len() > 0 && argument[0] == "+") begin
        for (split = 1; split < argument.len(); split++)
          if (argument[split] == "=")
            break;
        if (split == 1 || split >= argument.len())
          $fatal(1, "model: garbled plusarg %s", argument);
        name = argument.substr(1, split - 1);
        if (position(name) < 0 && name != "parameters" && name != "stimulus")
          $fatal(1, "model: unknown plusarg %s", argument);
      end
      argument = "";
    end
    $fclose(stream);
  endfunction

  // Give a parameter's value
  // A plusarg +NAME=VALUE wins over the file named by +parameters=FILE,
  // which wins over the default.
  function automatic real value(input string name);
    string file_name;
    string text;
    real number;

    check_plusargs();
    if (position(name) < 0)
      $fatal(1, "model: unknown parameter %s", name);
    number = default_value(position(name));
    if ($value$plusargs("parameters=%s", file_name))
      number = lookup_file(file_name, name, number);
    if ($value$plusargs({name, "=%s"}, text)) begin
      if (!is_number(text))
        $fatal(1, "model: garbled plusarg +%s=%s", name, text);
      number = text.atoreal();
    end
    return number;
  endfunction

endpackage
