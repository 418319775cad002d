// lauvref_model: real-number model of the reference's VREF and test pin.
// It solves the Banba core's own equations at the die temperature, VBAT and
// trim code: the amplifier holds vb at vbe, the mirror gives the vbe, vb and
// vref branches one current, and R0 carries the PTAT current of Q2. With
// tsel 1 to 3 the tester on atest draws its current through the selected
// mux path out of the selected node, so the node sags and the pin lies below
// it by the path's drop. The parameters come from the model bench's block
// simulations of one corner and are read at time 0 from the file named by
// +model_params=PATH.
module lauvref_model (
  input  real        temp_c,   // die temperature, C
  input  real        vbat,     // V
  input  logic [5:0] trim,
  input  logic [1:0] tsel,
  output real        vref,     // V
  output real        atest     // V; tsel 0 idle gives 0.0 (the tester pulls the pin to ground), 1 vref, 2 vbe (Q1 emitter), 3 vptat (Q2 emitter), each through its path
);

  localparam real KELVIN = 273.15;
  localparam real K_OVER_Q = 8.617333262e-5;  // V/K
  localparam int CODES = 64;
  localparam int ITERATIONS = 8;

  // parameters, named as in the file: temperatures in C, resistances in
  // Ohm, the pnp's saturation current in A at T_REF, its gap and the
  // amplifier's input error vb - vbe in V, the mirror's output conductance
  // relative to its current in 1/V and the line slope in V/V; TC1 and TC2
  // are relative per K and K^2, except the input error's, in V per K and K^2.
  // The tester's input resistance is a value of the file (1 GOhm), so that
  // the model uses the load that its mux terms were taken with. The mux
  // terms are taken at T_REF and do not follow the temperature.
  typedef enum int {
    T_REF, VBAT_REF, Q2_UNITS,
    PNP_IS, PNP_N, PNP_N_TC1, PNP_N_TC2, PNP_XTI, PNP_EG,
    R1A, R1A_TC1, R1A_TC2,
    R1B, R1B_TC1, R1B_TC2,
    R2, R2_TC1, R2_TC2,
    R0_TC1, R0_TC2,
    OTA_OFFSET, OTA_OFFSET_TC1, OTA_OFFSET_TC2,
    MIRROR_G, MIRROR_G_TC1, MIRROR_G_TC2,
    LINE,
    TESTER_R,          // tester's input resistance on atest
    PATH_VREF_R,       // series resistance of path 1, node to pin
    PATH_VREF_LEAK,    // current that path 1 draws from vref beyond the tester's, A
    PATH_VBE_R,        // path 2
    PATH_VBE_LEAK,
    PATH_VPTAT_R,      // path 3, with its current limiter
    PATH_VPTAT_LEAK,
    NAMED
  } name_t;
  real p [NAMED];
  real r0 [CODES];
  bit [NAMED-1:0] seen;
  bit [CODES-1:0] seen_r0;
  bit loaded;

  // operating point
  real vbe, vptat;

  function automatic real scale(input real tc1, input real tc2, input real dt);
    scale = 1.0 + tc1 * dt + tc2 * dt * dt;
  endfunction

  // unit pnp emitter voltage at current i, ideality n, thermal voltage vt
  function automatic real unit_vbe(input real i, input real tk, input real n, input real vt);
    real ratio, is_t;
    ratio = tk / (p[T_REF] + KELVIN);
    is_t = p[PNP_IS] * $exp((p[PNP_XTI] * $ln(ratio) + p[PNP_EG] * (ratio - 1.0) / vt) / n);
    unit_vbe = n * vt * $ln(i / is_t);
  endfunction

  // parameter file
  task automatic store(input string name, input real value, input int line_number);
    name_t key;
    int code;
    for (int k = 0; k < NAMED; k++) begin
      key = name_t'(k);
      if (name == key.name()) begin
        if (seen[k]) $fatal(1, "lauvref_model: parameter %s given twice (line %0d)", name, line_number);
        seen[k] = 1'b1;
        p[k] = value;
        return;
      end
    end
    if ($sscanf(name, "R0_%d", code) == 1 && code >= 0 && code < CODES
        && name == $sformatf("R0_%0d", code)) begin
      if (seen_r0[code]) $fatal(1, "lauvref_model: parameter %s given twice (line %0d)", name, line_number);
      seen_r0[code] = 1'b1;
      r0[code] = value;
      return;
    end
    $fatal(1, "lauvref_model: unknown parameter %s (line %0d)", name, line_number);
  endtask

  initial begin
    string path, text, name, rest;
    int fd, line_number, fields, cut;
    real value;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "lauvref_model: no +model_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "lauvref_model: cannot open %s", path);

    line_number = 0;
    while ($fgets(text, fd) > 0) begin
      line_number++;
      cut = text.len();
      for (int k = 0; k < text.len(); k++)
        if (text[k] == "#" && cut == text.len()) cut = k;
      text = text.substr(0, cut - 1);
      fields = $sscanf(text, "%s %f %s", name, value, rest);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "lauvref_model: %s line %0d is not NAME VALUE: %s", path, line_number, text);
      store(name, value, line_number);
    end
    $fclose(fd);

    for (int k = 0; k < NAMED; k++) begin
      name_t key;
      key = name_t'(k);
      if (!seen[k]) $fatal(1, "lauvref_model: %s lacks parameter %s", path, key.name());
    end
    for (int k = 0; k < CODES; k++)
      if (!seen_r0[k]) $fatal(1, "lauvref_model: %s lacks parameter R0_%0d", path, k);
    loaded = 1'b1;
  end

  // core solution
  always @(temp_c, vbat, trim, tsel, loaded) begin
    real tk, dt, vt, n, ra, rb, rc, rd, e, g, i1, i2, dv, im;
    real node, path_r, path_leak, draw;
    int state;
    if (loaded && $isunknown(trim)) begin
      // an unknown code (the controller before its reset) has no VREF
      vref = 0.0;
      atest = 0.0;
    end else if (loaded) begin
      tk = temp_c + KELVIN;
      dt = temp_c - p[T_REF];
      vt = K_OVER_Q * tk;
      n = p[PNP_N] + p[PNP_N_TC1] * dt + p[PNP_N_TC2] * dt * dt;
      ra = p[R1A] * scale(p[R1A_TC1], p[R1A_TC2], dt);
      rb = p[R1B] * scale(p[R1B_TC1], p[R1B_TC2], dt);
      rc = p[R2] * scale(p[R2_TC1], p[R2_TC2], dt);
      rd = r0[trim] * scale(p[R0_TC1], p[R0_TC2], dt);
      e = p[OTA_OFFSET] + p[OTA_OFFSET_TC1] * dt + p[OTA_OFFSET_TC2] * dt * dt;
      g = p[MIRROR_G] * scale(p[MIRROR_G_TC1], p[MIRROR_G_TC2], dt);

      // selected path
      state = $isunknown(tsel) ? 0 : int'(tsel);
      case (state)
        1: begin path_r = p[PATH_VREF_R]; path_leak = p[PATH_VREF_LEAK]; end
        2: begin path_r = p[PATH_VBE_R]; path_leak = p[PATH_VBE_LEAK]; end
        3: begin path_r = p[PATH_VPTAT_R]; path_leak = p[PATH_VPTAT_LEAK]; end
        default: begin path_r = 0.0; path_leak = 0.0; end
      endcase

      // I1 - I2 = VB/R1b - VBE1/R1a and R0 I2 = VB - VBE8(I2), VB = VBE1 +
      // the amplifier's input error; the PTAT voltage depends on itself
      // only through the log, so each pass shrinks its error about fiftyfold.
      // The pin's current leaves the selected node and is taken from the
      // pass before; the node's source resistance over the tester's is about
      // 1e-3, so that converges within two passes.
      dv = n * vt * $ln(p[Q2_UNITS]);
      vbe = 0.0;
      i1 = 0.0;
      draw = 0.0;
      for (int k = 0; k < ITERATIONS; k++) begin
        i2 = (dv + e) / rd;
        i1 = i2 + (vbe + e) / rb - vbe / ra - (state == 2 ? draw : 0.0);
        vbe = unit_vbe(i1, tk, n, vt);
        i1 = i2 + (vbe + e) / rb - vbe / ra - (state == 2 ? draw : 0.0);
        vbe = unit_vbe(i1, tk, n, vt);
        vptat = unit_vbe((i2 - (state == 3 ? draw : 0.0)) / p[Q2_UNITS], tk, n, vt);
        dv = vbe - vptat;

        // mirror: the vref branch carries the vbe branch's current, changed
        // by its drain voltage's distance from vbe, into R2 and the path
        im = vbe / ra + i1 + (state == 2 ? draw : 0.0);
        vref = rc * (im * (1.0 + g * vbe) - (state == 1 ? draw : 0.0)) / (1.0 + g * rc * im)
               + p[LINE] * (vbat - p[VBAT_REF]);

        // test pin: atest = node - R (atest / R_tester + leakage)
        case (state)
          1: node = vref;
          2: node = vbe;
          3: node = vptat;
          default: node = 0.0;
        endcase
        atest = (node - path_r * path_leak) / (1.0 + path_r / p[TESTER_R]);
        draw = state == 0 ? 0.0 : atest / p[TESTER_R] + path_leak;
      end
    end
  end

endmodule
