// Real-number model of the TIA, ladder and comparators, with the transistor top's ports so that
// the same boaflash_logic drives either: 15 comparators for the 4-bit variant, 31 for log5. Its
// parameters are "name value" lines of a file named by PARAMS, or by the plusarg +params=PATH when
// PARAMS is empty; the file's comparator count must be COMPARATORS. The TIA settles with one time
// constant from each change of iin and is evaluated exactly at each falling clock edge, so there
// is no time step. sleep stops the front end, whose wake is taken as the logic's count (ready), and
// whose standby current is not modelled.
`timescale 1ns / 1ps

module boaflash_model #(
  parameter int    COMPARATORS = 15,
  parameter string PARAMS = "",
  parameter int    WAKE = 16
) (
  input  real                      iin,
  input  logic                     clk,
  input  logic                     cal,
  input  logic                     sleep,
  input  logic [5*COMPARATORS-1:0] trim,
  output logic [COMPARATORS-1:0]   out,
  output real                      tia_out,
  output logic                     ready
);

  real vref;
  real tia_rt, tia_voff, tia_vmin, tia_vmax, tia_tau;
  real ratio [1:COMPARATORS];
  real vos   [1:COMPARATORS];
  real step  [1:COMPARATORS][0:4];
  real half  [1:COMPARATORS];

  string path;
  real   value [string];
  bit    used [string];
  bit    loaded;

  // TIA state since the last change of iin or sleep
  real start_t, start_v, target_v;

  // Rising edges since sleep fell, up to the logic's two synchroniser edges and its count
  int wake_edges = 2 + WAKE;

  function automatic real now();
    return $realtime / 1s;
  endfunction

  // Decimal number with an optional exponent, as the file must give it
  function automatic bit is_number(string text);
    int digits = 0, points = 0, exponents = 0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] >= "0" && text[i] <= "9")
        digits++;
      else if (text[i] == "." && exponents == 0)
        points++;
      else if ((text[i] == "e" || text[i] == "E") && digits > 0)
        exponents++;
      else if (!((text[i] == "+" || text[i] == "-") && (i == 0 || text[i - 1] inside {"e", "E"})))
        return 1'b0;
    return digits > 0 && points <= 1 && exponents <= 1
           && !(text[text.len() - 1] inside {"e", "E", "+", "-"});
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  // Parameter file
  task automatic read_file();
    int    fd, line_number = 0;
    string line, words [$];

    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "boaflash_model: no parameter file (PARAMS or +params=PATH)");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "boaflash_model: cannot open %s", path);

    while ($fgets(line, fd) != 0) begin
      int start = -1;
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == "\n") begin
          line = line.substr(0, i - 1);
          break;
        end

      // Words between spaces
      words.delete();
      for (int i = 0; i <= line.len(); i++)
        if (i == line.len() || is_space(line[i])) begin
          if (start >= 0)
            words.push_back(line.substr(start, i - 1));
          start = -1;
        end else if (start < 0) begin
          start = i;
        end

      if (words.size() == 0)
        continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "boaflash_model: %s line %0d is not 'name value': %s", path, line_number, line);
      if (value.exists(words[0]))
        $fatal(1, "boaflash_model: %s line %0d repeats %s", path, line_number, words[0]);
      value[words[0]] = words[1].atoreal();
    end
    $fclose(fd);
  endtask

  function automatic real get(string name);
    if (!value.exists(name))
      $fatal(1, "boaflash_model: %s has no %s", path, name);
    used[name] = 1'b1;
    return value[name];
  endfunction

  task automatic load();
    real count;

    path = PARAMS;
    read_file();

    count = get("comparators");
    if (count != real'(COMPARATORS))
      $fatal(1, "boaflash_model: %s is for %g comparators, the model has %0d", path, count, COMPARATORS);
    vref     = get("vref");
    tia_rt   = get("tia_rt");
    tia_voff = get("tia_voff");
    tia_vmin = get("tia_vmin");
    tia_vmax = get("tia_vmax");
    tia_tau  = get("tia_tau");
    for (int n = 1; n <= COMPARATORS; n++) begin
      ratio[n] = get($sformatf("ratio_%0d", n));
      vos[n]   = get($sformatf("vos_%0d", n));
      half[n]  = get($sformatf("half_%0d", n));
      for (int k = 0; k < 5; k++)
        step[n][k] = get($sformatf("step_%0d_%0d", n, k));
    end

    // A key that the model does not read is a typing error in the file
    foreach (value[name])
      if (!used.exists(name))
        $fatal(1, "boaflash_model: %s has an unknown key %s", path, name);
    if (tia_rt <= 0.0 || tia_tau <= 0.0 || tia_vmax <= tia_vmin)
      $fatal(1, "boaflash_model: %s gives tia_rt %g, tia_tau %g, tia_vmin %g, tia_vmax %g",
             path, tia_rt, tia_tau, tia_vmin, tia_vmax);
  endtask

  // TIA: first-order settling toward the clipped target
  function automatic real clip(real v);
    return v < tia_vmin ? tia_vmin : v > tia_vmax ? tia_vmax : v;
  endfunction

  function automatic real tia_at(real t);
    return target_v + (start_v - target_v) * $exp(-(t - start_t) / tia_tau);
  endfunction

  // In sleep the TIA carries no current and the ladder pulls its output to 0 V
  function automatic real tia_target();
    return sleep === 1'b0 ? clip(tia_rt * iin + tia_voff) : 0.0;
  endfunction

  initial begin
    load();
    start_t  = now();
    target_v = tia_target();
    start_v  = target_v;
    tia_out  = target_v;
    out      = '0;
    loaded   = 1'b1;
  end

  always @(iin or sleep)
    if (loaded) begin
      start_v  = tia_at(now());
      start_t  = now();
      target_v = tia_target();
      tia_out  = start_v;
    end

  // Front end settled: from the edge where the logic's wake count ends. Until then the
  // comparators read 0, so that a decision taken during the wake shows as a wrong code or trim.
  always @(posedge clk or posedge sleep)
    if (sleep)
      wake_edges <= 0;
    else if (wake_edges < 2 + WAKE)
      wake_edges <= wake_edges + 1;

  assign ready = sleep === 1'b0 && wake_edges == 2 + WAKE;

  // Ladder and comparators: decide on the falling edge, hold until the next one
  always @(negedge clk)
    if (loaded) begin
      tia_out = tia_at(now());
      for (int n = 1; n <= COMPARATORS; n++) begin
        real tap, x, threshold;
        tap = ratio[n] * tia_out;
        x = cal ? 0.0 : tap - vref;
        threshold = vos[n] - (cal ? half[n] : 0.0);
        for (int k = 0; k < 5; k++)
          if (trim[5 * (n - 1) + k])
            threshold += step[n][k];
        out[n - 1] <= ready && x > threshold;
      end
    end

endmodule
