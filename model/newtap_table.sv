`timescale 1ns / 1ps

// Per-code table of one corner, as the characterisation writes it
module newtap_table #(
  parameter TABLE = "model.tab"    // untyped: Icarus 13 binds no parameter to a string-typed one
) ();

  string corner;
  real   fclk;
  real   delay;
  real   noise;
  real   trim [0:63];
  real   wdac [0:127];
  bit    loaded = 0;     // the parent copies the arrays once this is set

  string path;
  int    line_number;
  bit    trim_seen [0:63];
  bit    wdac_seen [0:127];

  function automatic void fail(string message);
    if (line_number > 0)
      $fatal(1, "%s:%0d: %s", path, line_number, message);
    else
      $fatal(1, "%s: %s", path, message);
  endfunction

  // a whole token, nothing after the number
  function automatic real real_of(string token);
    real   value;
    string rest;
    if ($sscanf(token, "%g%s", value, rest) != 1)
      fail($sformatf("not a number: '%s'", token));
    if (value != value || value > 1.0e30 || value < -1.0e30)
      fail($sformatf("not a finite number: '%s'", token));
    return value;
  endfunction

  function automatic int code_of(string token, int codes);
    int    value;
    string rest;
    if ($sscanf(token, "%d%s", value, rest) != 1 || value < 0 || value >= codes)
      fail($sformatf("not a code from 0 to %0d: '%s'", codes - 1, token));
    return value;
  endfunction

  task automatic load(string table_path);
    int    fd, count, code, hash;
    string line, key, first, second, extra;
    bit    fclk_seen, delay_seen, noise_seen, corner_seen;

    path = table_path;
    line_number = 0;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the table", path);

    while ($fgets(line, fd) > 0) begin
      line_number++;

      // comment to the end of the line
      hash = -1;
      for (int k = 0; k < line.len() && hash < 0; k++)
        if (line[k] == "#")
          hash = k;
      if (hash == 0)
        continue;
      if (hash > 0)
        line = line.substr(0, hash - 1);

      key = "";
      first = "";
      second = "";
      extra = "";
      count = $sscanf(line, "%s %s %s %s", key, first, second, extra);
      if (count <= 0)
        continue;

      // if-else, since Icarus 13 cannot case on a string
      if (key == "corner") begin
        if (count != 2) fail("expected: corner NAME");
        corner = first;
        corner_seen = 1;
      end else if (key == "fclk" || key == "delay" || key == "noise") begin
        if (count != 2) fail($sformatf("expected: %s VALUE", key));
        if (key == "fclk") begin
          fclk = real_of(first);
          fclk_seen = 1;
        end else if (key == "delay") begin
          delay = real_of(first);
          delay_seen = 1;
        end else begin
          noise = real_of(first);
          noise_seen = 1;
        end
      end else if (key == "trim") begin
        if (count != 3) fail("expected: trim CODE VOLTS");
        code = code_of(first, 64);
        if (trim_seen[code]) fail($sformatf("trim code %0d twice", code));
        trim[code] = real_of(second);
        trim_seen[code] = 1;
      end else if (key == "wdac") begin
        if (count != 3) fail("expected: wdac CODE AMPERES");
        code = code_of(first, 128);
        if (wdac_seen[code]) fail($sformatf("wdac code %0d twice", code));
        wdac[code] = real_of(second);
        wdac_seen[code] = 1;
      end else
        fail($sformatf("unknown item '%s'", key));
    end
    $fclose(fd);

    // completeness
    line_number = 0;
    if (!corner_seen) fail("no corner line");
    if (!fclk_seen)   fail("no fclk line");
    if (!delay_seen)  fail("no delay line");
    if (!noise_seen)  fail("no noise line");
    for (int k = 0; k < 64; k++)
      if (!trim_seen[k]) fail($sformatf("no trim line for code %0d", k));
    for (int k = 0; k < 128; k++)
      if (!wdac_seen[k]) fail($sformatf("no wdac line for code %0d", k));
    if (fclk <= 0.0) fail("fclk must be positive");
    if (noise < 0.0) fail("noise must not be negative");
    // the capture flip-flop takes the sign at the next rising edge
    if (delay < 0.0 || delay >= 0.5 / fclk)
      fail("delay must lie between 0 and half a clock period");
    loaded = 1;
  endtask

  initial
    load(TABLE);

endmodule
