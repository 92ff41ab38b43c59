module waver_trim_model (
  input  real        vdd,      // volts
  input  real        temp_c,   // degrees C
  input  logic       rst_n,
  input  logic [2:0] code,
  output real        vref      // volts
);

  // vref while a switch gate of the trim array is x or z, or vdd or temp_c is not a number
  localparam real VREF_UNKNOWN = -1.0;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;
  localparam real T_NOM_C = 27.0;
  localparam int ITERATIONS = 8;
  localparam int PARAMETERS = 31;

  logic [2:0] add_n;
  logic [3:0] sub;

  wt_decoder decoder (.rst_n, .code, .add_n, .sub);

  // built-in values, fitted by the model bench at the typical corner

  // ptat current and its supply dependence
  real i1_27 = 4.68428e-07;          // A, at vdd_nom
  real i1_tc1 = 0.00545257;          // 1/K
  real i1_tc2 = 1.12128e-05;         // 1/K^2
  real i1_tc3 = 1.81101e-08;         // 1/K^3
  real i1_line = 0.000662144;        // 1/V, around vdd_nom
  real vdd_nom = 1.2;                // V
  real vdd_off = 0.27;               // V, no current below
  real vdd_full = 0.633234;          // V, full current above
  real supply_knee = 0.675289;       // shape of the rise between the two

  // mirror ratios into vref and ve
  real s1 = 2.00022;
  real s1_tc1 = 1.28445e-06;         // 1/K
  real s1_line = 0.000139446;        // 1/V
  real s2 = 2.00016;
  real s2_tc1 = 1.57067e-06;         // 1/K
  real s2_line = 0.000272631;        // 1/V

  // diode-connected npn13G2
  real is_27 = 1.32386e-17;          // A
  real nf = 1.0271;
  real xti = 4.00954;
  real eg = 0.984895;                // eV

  // rhigh stacks
  real r1_27 = 448279;               // ohm
  real r1_tc1 = -0.0023;             // 1/K
  real r1_tc2 = 2.10001e-06;         // 1/K^2
  real r2_27 = 388509;               // ohm
  real r2_tc1 = -0.0023;             // 1/K
  real r2_tc2 = 2.09999e-06;         // 1/K^2

  // trim steps
  real istep_add = 0.0631138;        // of i1
  real istep_add_tc1 = 4.35421e-05;  // 1/K
  real istep_add_tc2 = 8.6535e-07;   // 1/K^2
  real istep_sub = 0.0600856;        // of i1
  real istep_sub_tc1 = -0.000769768; // 1/K
  real istep_sub_tc2 = -1.0357e-07;  // 1/K^2

  string names [PARAMETERS] = '{
    "i1_27", "i1_tc1", "i1_tc2", "i1_tc3", "i1_line", "vdd_nom",
    "vdd_off", "vdd_full", "supply_knee", "s1", "s1_tc1", "s1_line",
    "s2", "s2_tc1", "s2_line", "is_27", "nf", "xti",
    "eg", "r1_27", "r1_tc1", "r1_tc2", "r2_27", "r2_tc1",
    "r2_tc2", "istep_add", "istep_add_tc1", "istep_add_tc2", "istep_sub", "istep_sub_tc1",
    "istep_sub_tc2"
  };

  // parameter file, or the built-in values without +model_params
  task automatic read_parameters();
    string path;
    string line;
    string name;
    string rest;
    real value;
    int file;
    int fields;
    int number;
    int index;
    bit [PARAMETERS-1:0] given;

    if (!$value$plusargs("model_params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "waver_trim_model: cannot open %s", path);
    given = '0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (fields == 3 && rest.substr(0, 0) != "#")
        $fatal(1, "waver_trim_model: %s:%0d: more than one value after %s", path, number, name);
      if (fields < 2) $fatal(1, "waver_trim_model: %s:%0d: no number after %s", path, number, name);
      index = -1;
      for (int i = 0; i < PARAMETERS; i++) if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "waver_trim_model: %s:%0d: unknown parameter %s", path, number, name);
      if (given[index]) $fatal(1, "waver_trim_model: %s:%0d: %s given twice", path, number, name);
      given[index] = 1;
      case (index)
          0: i1_27 = value;
          1: i1_tc1 = value;
          2: i1_tc2 = value;
          3: i1_tc3 = value;
          4: i1_line = value;
          5: vdd_nom = value;
          6: vdd_off = value;
          7: vdd_full = value;
          8: supply_knee = value;
          9: s1 = value;
          10: s1_tc1 = value;
          11: s1_line = value;
          12: s2 = value;
          13: s2_tc1 = value;
          14: s2_line = value;
          15: is_27 = value;
          16: nf = value;
          17: xti = value;
          18: eg = value;
          19: r1_27 = value;
          20: r1_tc1 = value;
          21: r1_tc2 = value;
          22: r2_27 = value;
          23: r2_tc1 = value;
          24: r2_tc2 = value;
          25: istep_add = value;
          26: istep_add_tc1 = value;
          27: istep_add_tc2 = value;
          28: istep_sub = value;
          29: istep_sub_tc1 = value;
          30: istep_sub_tc2 = value;
      endcase
    end
    $fclose(file);
    for (int i = 0; i < PARAMETERS; i++)
      if (!given[i]) $fatal(1, "waver_trim_model: %s has no %s", path, names[i]);
    if (i1_27 <= 0.0 || is_27 <= 0.0 || nf <= 0.0 || r1_27 <= 0.0 || r2_27 <= 0.0 || vdd_full <= vdd_off)
      $fatal(1, "waver_trim_model: %s: a current, resistance, nf or supply bound is out of range", path);
  endtask

  function automatic int ones(input logic [3:0] bits);
    ones = 0;
    for (int i = 0; i < 4; i++) if (bits[i] === 1'b1) ones++;
  endfunction

  // supply dependence of the ptat current, zero up to vdd_off
  function automatic real supply_share(input real volts);
    real rise;
    if (volts <= vdd_off) return 0.0;
    rise = volts >= vdd_full ? 1.0 : (volts - vdd_off) / (vdd_full - vdd_off);
    return (1.0 - (1.0 - rise) ** supply_knee) * (1.0 + i1_line * (volts - vdd_nom));
  endfunction

  // node solution
  function automatic real node_voltage(input real volts, input real celsius, input int n_add, input int n_sub);
    real kelvin, ratio, dt, vt, i1, i4, iq_source, trim, is_t, r1, r2, ve, vr, iq;
    real step_add, step_sub;
    kelvin = celsius + KELVIN;
    ratio = kelvin / (T_NOM_C + KELVIN);
    dt = celsius - T_NOM_C;
    vt = BOLTZMANN * kelvin / CHARGE;

    i1 = i1_27 * (1.0 + dt * (i1_tc1 + dt * (i1_tc2 + dt * i1_tc3))) * supply_share(volts);
    if (i1 <= 0.0) return 0.0;
    i4 = s1 * (1.0 + s1_line * (volts - vdd_nom) + s1_tc1 * dt) * i1;
    iq_source = s2 * (1.0 + s2_line * (volts - vdd_nom) + s2_tc1 * dt) * i1;
    step_add = istep_add * (1.0 + dt * (istep_add_tc1 + dt * istep_add_tc2));
    step_sub = istep_sub * (1.0 + dt * (istep_sub_tc1 + dt * istep_sub_tc2));
    trim = (n_add * step_add - n_sub * step_sub) * i1;
    is_t = is_27 * ratio ** (xti / nf) * $exp((ratio - 1.0) * eg / (nf * vt));
    r1 = r1_27 * (1.0 + dt * (r1_tc1 + dt * r1_tc2));
    r2 = r2_27 * (1.0 + dt * (r2_tc1 + dt * r2_tc2));

    // fixed-point iteration, loop gain about 0.07
    // ln(1 + iq/is) keeps ve at zero when the branch carries no current
    vr = 0.0;
    ve = nf * vt * $ln(1.0 + iq_source / is_t);
    for (int k = 0; k < ITERATIONS; k++) begin
      vr = (i4 + ve / r2 + trim) / (1.0 / r1 + 1.0 / r2);
      if (vr < 0.0) vr = 0.0;
      iq = iq_source - (ve - vr) / r2;
      if (iq < 0.0) iq = 0.0;
      ve = nf * vt * $ln(1.0 + iq / is_t);
    end
    vr = (i4 + ve / r2 + trim) / (1.0 / r1 + 1.0 / r2);
    return vr < 0.0 ? 0.0 : vr;
  endfunction

  // one process reads the file, then follows the inputs, so no input change at time 0 is missed
  initial begin
    read_parameters();
    forever begin
      if ((^{add_n, sub}) === 1'bx || vdd != vdd || temp_c != temp_c)
        vref = VREF_UNKNOWN;
      else
        vref = node_voltage(vdd, temp_c, 3 - ones({1'b0, add_n}), ones(sub));
      @(vdd, temp_c, add_n, sub);
    end
  end

endmodule
