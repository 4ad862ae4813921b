// Parameter file lookup for the converter model

`timescale 1ns / 1fs

package model_parameters;

  // The file holds one "name value" pair a line and is named by +params=FILE. A missing file or
  // name stops the run, so no parameter ever falls back to a default.
  function automatic real parameter_value(input string name);
    string path;
    string key;
    real value;
    integer file;
    integer count;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count != 2) $fatal(1, "model: unparsed line in %s", path);
      if (key == name) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "model: parameter %s missing from %s", name, path);
    return 0.0;
  endfunction

endpackage
