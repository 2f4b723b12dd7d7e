// Model parameters

package model_config;

  localparam int COUNT = 54;

  real alpha, vref, lsb, offset, tau, t_amp, skew, noise_v;
  real ratio [1:16];
  real threshold [1:15];
  real cal_input [1:15];

  bit seen [0:COUNT-1];

  function automatic string parameter_name(input int index);
    case (index)
      0: return "alpha";
      1: return "vref";
      2: return "lsb";
      3: return "offset";
      4: return "tau";
      5: return "t_amp";
      6: return "skew";
      7: return "noise_v";
      default:
        if (index < 24) return $sformatf("ratio_%0d", index - 7);
        else if (index < 39) return $sformatf("threshold_%0d", index - 23);
        else return $sformatf("cal_input_%0d", index - 38);
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int index = 0; index < COUNT; index++)
      if (name == parameter_name(index)) return index;
    return -1;
  endfunction

  task automatic clear_parameters();
    for (int index = 0; index < COUNT; index++) seen[index] = 1'b0;
  endtask

  // Store one parameter by name
  // Every error stops the run, because a model that runs on a default or a
  // stale value gives figures that look plausible and are wrong.
  task automatic set_parameter(input string name, input real value, input string where);
    int index;
    index = parameter_index(name);
    if (index < 0) $fatal(1, "%s: unknown model parameter %s", where, name);
    if (seen[index]) $fatal(1, "%s: model parameter %s is given twice", where, name);
    if (value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "%s: model parameter %s is not a finite number", where, name);
    seen[index] = 1'b1;
    case (index)
      0: alpha = value;
      1: vref = value;
      2: lsb = value;
      3: offset = value;
      4: tau = value;
      5: t_amp = value;
      6: skew = value;
      7: noise_v = value;
      default:
        if (index < 24) ratio[index - 7] = value;
        else if (index < 39) threshold[index - 23] = value;
        else cal_input[index - 38] = value;
    endcase
  endtask

  // Check that the set is whole and usable
  task automatic check_parameters(input string where);
    for (int index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "%s: model parameter %s is missing", where, parameter_name(index));
    if (!(vref > 0.0)) $fatal(1, "%s: vref must be positive", where);
    if (!(lsb > 0.0)) $fatal(1, "%s: lsb must be positive", where);
    if (!(tau > 0.0)) $fatal(1, "%s: tau must be positive", where);
    if (!(t_amp > 0.0)) $fatal(1, "%s: t_amp must be positive", where);
    if (noise_v < 0.0) $fatal(1, "%s: noise_v must not be negative", where);
  endtask

  // Read a file of name value lines
  // Blank lines and lines that start with # are skipped. A third field on a
  // line, or a value that does not parse whole, is an error.
  task automatic read_parameters(input string path);
    int    file, fields, number;
    string line, name, value_text, rest, where;
    real   value;

    clear_parameters();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      where = $sformatf("%s:%0d", path, number);
      name = "";
      fields = $sscanf(line, "%s %s %s", name, value_text, rest);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "%s: expected a name and one value", where);
      if ($sscanf(value_text, "%f%s", value, rest) != 1)
        $fatal(1, "%s: value %s of %s does not parse", where, value_text, name);
      set_parameter(name, value, where);
    end
    $fclose(file);
    check_parameters(path);
  endtask

endpackage
