// model parameters
`timescale 1ns/1fs

package kokloop_params;

  localparam int MAX_LINES = 1024;
  localparam int MAX_VALUES = 64;

  string names [0:MAX_LINES-1];
  real values [0:MAX_LINES-1][0:MAX_VALUES-1];
  int counts [0:MAX_LINES-1];
  int lines = -1;

  // digits, sign, point and exponent only: $sscanf alone takes 18k as 18
  function automatic bit numeric(string token);
    int c;
    for (c = 0; c < token.len(); c++)
      if (!((token[c] >= 8'd48 && token[c] <= 8'd57) || token[c] == 8'd43 || token[c] == 8'd45
            || token[c] == 8'd46 || token[c] == 8'd69 || token[c] == 8'd101))
        return 1'b0;
    return 1'b1;
  endfunction

  // read the file named by +params=FILE once: a name and its values a line
  function automatic void load();
    string path, text, token;
    int fd, c, start, n;
    real number;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file (+params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    lines = 0;
    while ($fgets(text, fd) > 0) begin
      n = -1;
      start = -1;
      for (c = 0; c <= text.len(); c++) begin
        if (c < text.len() && text[c] > 8'd32) begin
          if (start < 0)
            start = c;
        end else if (start >= 0) begin
          token = text.substr(start, c - 1);
          start = -1;
          if (n < 0) begin
            if (token[0] == 8'd35)
              break;
            if (lines == MAX_LINES)
              $fatal(1, "model: more than %0d parameter lines in %s", MAX_LINES, path);
            names[lines] = token;
            n = 0;
          end else begin
            if (n == MAX_VALUES)
              $fatal(1, "model: parameter %s has more than %0d values", names[lines], MAX_VALUES);
            if (!numeric(token) || $sscanf(token, "%g", number) != 1)
              $fatal(1, "model: parameter %s has a value that is not a number: %s", names[lines], token);
            values[lines][n] = number;
            n++;
          end
        end
      end
      if (n == 0)
        $fatal(1, "model: parameter %s in %s has no value", names[lines], path);
      if (n > 0) begin
        counts[lines] = n;
        lines++;
      end
    end
    $fclose(fd);
  endfunction

  // line of NAME, or of NAME whose first value is INDEX (index >= 0)
  function automatic int find(string name, int index);
    int i;
    if (lines < 0)
      load();
    for (i = 0; i < lines; i++)
      if (names[i] == name && (index < 0 || (counts[i] > 0 && values[i][0] == index)))
        return i;
    return -1;
  endfunction

  function automatic int line_of(string name, int index);
    int i;
    i = find(name, index);
    if (i < 0) begin
      if (index < 0)
        $fatal(1, "model: parameter %s is missing", name);
      else
        $fatal(1, "model: parameter %s %0d is missing", name, index);
    end
    return i;
  endfunction

  function automatic real value(int line, int k);
    if (k >= counts[line])
      $fatal(1, "model: parameter %s has %0d values, value %0d was asked", names[line], counts[line], k);
    return values[line][k];
  endfunction

  function automatic real get(string name);
    return value(line_of(name, -1), 0);
  endfunction

  function automatic real get_at(string name, int k);
    return value(line_of(name, -1), k);
  endfunction

  function automatic int count(string name);
    return counts[line_of(name, -1)];
  endfunction

  // positive finite, else stop
  function automatic real positive(string name, real v);
    if (!(v > 0.0) || v > 1e30)
      $fatal(1, "model: parameter %s = %g must be positive", name, v);
    return v;
  endfunction

endpackage
