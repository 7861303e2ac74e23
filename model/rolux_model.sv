// rolux channel: real-number model
`timescale 1ns/1ps

module rolux_model (
  input  logic       clk,   // CLK, 1 MHz; clock n starts at its rising edge
  input  logic       rst,   // RST, high active
  input  logic [6:0] trim,  // TRIM[6:0], offset binary
  input  real        iin,   // photodiode current into IIN, A
  input  logic       chop = 1'b0,  // CHOP, static: changes only while RST is high
  output logic       bs     // BS: bit n, from 1 ns after clock n's rising edge
);
  localparam real FS = 1.0e6;
  localparam int  NPOLE = 13;
  localparam int  NSEQ = 2;  // flicker sequences: 0 the rest (or all with CHOP low), 1 OTA1's

  // ---- parameters (read from +params=FILE) ----
  real vcm_v, vrefn_v, vrefp_v, rref_ohm;
  real rt_ohm, tia_gain, tia_vos_v, tia_clk0_v, tia_clk20_v, vtia_min_v, vtia_max_v;
  real trim_a [0:127];
  real cs1_f, cr1_f, ci1_f, a1_vv, vos1_v, x1_max_v, kref_a_v;
  real cs2_f, cr2_f, ci2_f, a2_vv, x2_max_v, cmp_vos_v;
  real noise_white_v, flicker_v2hz, flicker1_v2hz;
  real ios_a;               // own zero-current offset as an input current, trim DAC apart, CHOP low
  real ios1_a;              // OTA1's share of ios_a, which chopping moves to fs/2

  // ---- state ----
  real x1, x2, vtia_s;
  real fl [0:NSEQ-1][0:NPOLE-1];
  real fl_a [0:NPOLE-1];
  real fl_g [0:NSEQ-1][0:NPOLE-1];
  logic first;              // first clock after RST's release
  logic odd;                // clock n odd: the choppers crossed
  logic chop_q;             // CHOP as the last clock found it
  integer seed;             // sequence 0 and the white noise
  integer seed1;            // sequence 1 (OTA1), its own stream: seed + 1000

  // ---- parameter file ----
  localparam int NNAMES = 24;
  localparam int NNOISE = 3;
  bit seen [0:NNAMES+128+NNOISE-1];

  string block_names [0:NNAMES-1] = '{
    "vcm_v", "vrefn_v", "vrefp_v", "rref_ohm", "rt_ohm", "tia_gain", "tia_vos_v", "tia_clk0_v",
    "tia_clk20_v", "vtia_min_v", "vtia_max_v", "cs1_f", "cr1_f", "ci1_f", "a1_vv", "vos1_v",
    "x1_max_v", "kref_a_v", "cs2_f", "cr2_f", "ci2_f", "a2_vv", "x2_max_v", "cmp_vos_v"};

  string noise_names [0:NNOISE-1] = '{"noise_white_v", "flicker_v2hz", "flicker1_v2hz"};

  // block figures 0..23, trim_a_000..127 at 24.., the noise figures after them; -1 unknown
  function automatic int name_index(input string n);
    int k;
    string d;
    for (k = 0; k < NNAMES; k++)
      if (n == block_names[k]) return k;
    for (k = 0; k < NNOISE; k++)
      if (n == noise_names[k]) return NNAMES + 128 + k;
    if (n.len() == 10 && n.substr(0, 6) == "trim_a_") begin
      d = n.substr(7, 9);
      k = d.atoi();
      if (d == $sformatf("%03d", k) && k >= 0 && k < 128) return NNAMES + k;
    end
    return -1;
  endfunction

  task automatic set_param(input int idx, input real v);
    case (idx)
      0: vcm_v = v;        1: vrefn_v = v;      2: vrefp_v = v;      3: rref_ohm = v;
      4: rt_ohm = v;       5: tia_gain = v;     6: tia_vos_v = v;    7: tia_clk0_v = v;
      8: tia_clk20_v = v;  9: vtia_min_v = v;   10: vtia_max_v = v;  11: cs1_f = v;
      12: cr1_f = v;       13: ci1_f = v;       14: a1_vv = v;       15: vos1_v = v;
      16: x1_max_v = v;    17: kref_a_v = v;    18: cs2_f = v;       19: cr2_f = v;
      20: ci2_f = v;       21: a2_vv = v;       22: x2_max_v = v;    23: cmp_vos_v = v;
      NNAMES + 128: noise_white_v = v;
      NNAMES + 129: flicker_v2hz = v;
      NNAMES + 130: flicker1_v2hz = v;
      default: trim_a[idx - NNAMES] = v;
    endcase
  endtask

  task automatic load_params(input string path);
    int fd, idx, n, lineno;
    string line, name, rest;
    real v;
    foreach (seen[k]) seen[k] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rolux_model: cannot open parameter file '%s'", path);
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      // strip a comment, skip blank lines
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin line = line.substr(0, i - 1); break; end
      name = ""; rest = "";
      n = $sscanf(line, "%s %s", name, rest);
      if (n <= 0 || name == "") continue;
      if (n != 2) $fatal(1, "rolux_model: %s line %0d: no value: %s", path, lineno, line);
      if (!is_number(rest)) $fatal(1, "rolux_model: %s line %0d: not a number: %s", path, lineno, rest);
      n = $sscanf(rest, "%g", v);
      idx = name_index(name);
      if (idx < 0) $fatal(1, "rolux_model: %s line %0d: unknown name %s", path, lineno, name);
      if (seen[idx]) $fatal(1, "rolux_model: %s: %s given twice", path, name);
      seen[idx] = 1;
      set_param(idx, v);
    end
    $fclose(fd);
    for (int k = 0; k < NNAMES + 128 + NNOISE; k++)
      if (!seen[k]) begin
        if (k < NNAMES) $fatal(1, "rolux_model: %s: block figure number %0d missing", path, k);
        else if (k < NNAMES + 128) $fatal(1, "rolux_model: %s: trim_a_%03d missing", path, k - NNAMES);
        else $fatal(1, "rolux_model: %s: %s missing", path, noise_names[k - NNAMES - 128]);
      end
    if (rt_ohm <= 0 || ci1_f <= 0 || ci2_f <= 0 || a1_vv <= 1 || a2_vv <= 1 || x1_max_v <= 0 ||
        x2_max_v <= 0 || vtia_max_v <= vtia_min_v || noise_white_v < 0 || flicker1_v2hz < 0 ||
        flicker_v2hz < flicker1_v2hz)
      $fatal(1, "rolux_model: %s: a figure out of its physical range", path);
  endtask

  // a decimal number: sign, digits, point, exponent; nothing else
  function automatic bit is_number(input string s);
    bit digit, dot, ex;
    int i;
    digit = 0; dot = 0; ex = 0;
    for (i = 0; i < s.len(); i++) begin
      byte c = s[i];
      if (c >= "0" && c <= "9") digit = 1;
      else if ((c == "+" || c == "-") && (i == 0 || s[i-1] == "e" || s[i-1] == "E")) ;
      else if (c == "." && !dot && !ex) dot = 1;
      else if ((c == "e" || c == "E") && digit && !ex) begin ex = 1; digit = 0; end
      else return 0;
    end
    return digit;
  endfunction

  // ---- noise ----
  // a unit Gaussian from stream 0 (seed) or 1 (seed1)
  function automatic real gauss(input int j);
    return (j == 0 ? $dist_normal(seed, 0, 1000000) : $dist_normal(seed1, 0, 1000000)) / 1.0e6;
  endfunction

  task automatic flicker_setup(input int j, input real k_v2hz);
    // sequence j, density k_v2hz / f: poles f_k = 0.1 Hz * sqrt(10)^k, each one-pole sequence of
    // variance k_v2hz * ln(r) (the sum of Lorentzians approximates k_v2hz / f between the outer poles)
    real fk, r;
    r = $sqrt(10.0);
    for (int k = 0; k < NPOLE; k++) begin
      fk = 0.1 * r ** k;
      fl_a[k] = $exp(-2.0 * 3.141592653589793 * fk / FS);
      fl_g[j][k] = $sqrt(k_v2hz * $ln(r) * (1.0 - fl_a[k] * fl_a[k]));
      fl[j][k] = $sqrt(k_v2hz * $ln(r)) * gauss(j);
    end
  endtask

  function automatic real flicker_step(input int j);
    real s;
    s = 0.0;
    for (int k = 0; k < NPOLE; k++) begin
      fl[j][k] = fl_a[k] * fl[j][k] + fl_g[j][k] * gauss(j);
      s += fl[j][k];
    end
    return s;
  endfunction

  // The flicker at VTIA is f0 + c f1: f1 OTA1's (flicker1_v2hz / f), f0 the rest's. With CHOP low
  // c = 1 and f0 + f1 is one sequence of density flicker_v2hz (half the draws of two); with CHOP
  // high f0 (flicker_v2hz - flicker1_v2hz) and f1 are two. Set up at the first clock and again at
  // a change of CHOP (in RST).
  task automatic noise_setup();
    if (chop) begin
      flicker_setup(0, flicker_v2hz - flicker1_v2hz);
      flicker_setup(1, flicker1_v2hz);
    end else
      flicker_setup(0, flicker_v2hz);
  endtask

  function automatic real flicker_at_vtia(input real c);
    return chop ? flicker_step(0) + c * flicker_step(1) : flicker_step(0);
  endfunction

  // ---- blocks ----
  function automatic real clip(input real v, input real lo, input real hi);
    return v < lo ? lo : (v > hi ? hi : v);
  endfunction

  // VTIA as P1 leaves it on the sampler
  function automatic real tia_out(input real i_in);
    real v;
    v = vcm_v + tia_vos_v - tia_gain * rt_ohm * i_in
        + tia_clk0_v + (tia_clk20_v - tia_clk0_v) * i_in / 20.0e-6;
    return clip(v, vtia_min_v, vtia_max_v);
  endfunction

  string pfile;
  real leak1, g1, leak2, g2, vrn, q1, q2, x1_before, i_tot, vn, c1;
  logic b;

  initial begin
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "rolux_model: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed1 = seed + 1000;
    load_params(pfile);
    leak1 = 1.0 - (cs1_f + cr1_f) / (ci1_f * a1_vv);
    g1    = 1.0 - (1.0 + (cs1_f + cr1_f) / ci1_f) / a1_vv;
    leak2 = 1.0 - (cs2_f + cr2_f) / (ci2_f * a2_vv);
    g2    = 1.0 - (1.0 + (cs2_f + cr2_f) / ci2_f) / a2_vv;
    // zero-current offset: the TIA's DC and clocked offset and OTA1's input offset referred to
    // VTIA ((Cs + Cr) vos1 against 2 Cs), as an input current; code c adds trim_a[c]
    ios1_a = -(cs1_f + cr1_f) * vos1_v / (2.0 * cs1_f) / (tia_gain * rt_ohm);
    ios_a = -(tia_vos_v + tia_clk0_v) / (tia_gain * rt_ohm) + ios1_a;
    x1 = 0.0; x2 = 0.0; bs = 1'b0; first = 1'b0; odd = 1'b0; chop_q = 1'bx;
  end

  always @(posedge clk) begin
    // CHOP: OTA1's offset and flicker times c1 = (-1)^n in clock n, else c1 = 1
    if ($isunknown(chop)) $fatal(1, "rolux_model: CHOP is unknown");
    if (!rst && !$isunknown(chop_q) && chop !== chop_q)
      $fatal(1, "rolux_model: CHOP changed while RST was low");
    if (chop !== chop_q) noise_setup();
    chop_q = chop;
    c1 = (chop && odd) ? -1.0 : 1.0;
    odd = !odd;
    if (rst) begin
      // Ci1 and Ci2 shorted, comparator held
      x1 = 0.0; x2 = 0.0; first = 1'b1;
      bs <= #1 1'b0;
    end else begin
      // decision on x2 as the last P2 left it (forced 1 in the first clock after the release)
      b = first ? 1'b1 : (x2 + cmp_vos_v > 0.0);
      first = 1'b0;
      bs <= #1 b;
      // P1: the sampler takes VTIA with its noise (OTA1's flicker referred to VTIA, chopped)
      i_tot = iin + trim_a[trim];
      vn = flicker_at_vtia(c1) + noise_white_v * gauss(0);
      vtia_s = clip(tia_out(i_tot) + vn, vtia_min_v, vtia_max_v);
      // P2: both integrators take their charge; int2 sees x1 as it stood before
      vrn = vrefn_v - rref_ohm * kref_a_v * (vtia_s - vcm_v);
      q1 = 2.0 * cs1_f * (vrn - vtia_s) - (b ? 1.0 : -1.0) * 2.0 * cr1_f * (vrefp_v - vrn)
           - (cs1_f + cr1_f) * c1 * vos1_v;
      q2 = cs2_f * x1 - (b ? 1.0 : -1.0) * 2.0 * cr2_f * (vrefp_v - vrn);
      x1_before = x1;
      x1 = clip(leak1 * x1 + g1 * q1 / ci1_f, -x1_max_v, x1_max_v);
      x2 = clip(leak2 * x2 + g2 * q2 / ci2_f, -x2_max_v, x2_max_v);
    end
  end
endmodule
