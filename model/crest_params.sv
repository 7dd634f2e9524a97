// Parameter file reader shared by the model's blocks.
`timescale 1ns / 1ps
package crest_params;

  // Returns the value of NAME in the file given by +params=FILE ("name value"
  // lines, # comments). A missing file or name stops the simulation, because
  // a default would hide a bench that forgot to pass a figure.
  function automatic real lookup(input string name);
    string path, key, line;
    real value;
    integer fd, count;
    if (!$value$plusargs("params=%s", path)) begin
      $display("model: no +params=FILE given");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      count = $fgets(line, fd);
      if (count > 0 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%s %f", key, value);
        if (count == 2 && key == name) begin
          $fclose(fd);
          return value;
        end
      end
    end
    $fclose(fd);
    $display("model: %s holds no %s", path, name);
    $fatal(1);
    return 0.0;
  endfunction

  // Seeded Gaussian from two xorshift32 draws (Box-Muller), the same on
  // every simulator. The caller keeps the state: s = next(s) before each draw.
  function automatic int unsigned next(input int unsigned state);
    int unsigned s;
    s = state;
    s ^= s << 13;
    s ^= s >> 17;
    s ^= s << 5;
    return s;
  endfunction

  function automatic real gauss(input int unsigned first, input int unsigned second);
    real u1, u2;
    u1 = (real'(first) + 1.0) / 4294967297.0;
    u2 = real'(second) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
