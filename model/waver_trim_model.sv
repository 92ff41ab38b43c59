`timescale 1ns / 1ps

module waver_trim_model (
  input  real        vdd,      // volts
  input  real        temp_c,   // degrees C
  input  logic       rst_n,
  input  logic [3:0] code,
  output real        vref      // volts
);

  // vref while a switch gate is x or z, or vdd or temp_c lies outside the fitted range
  localparam real VREF_INVALID = -1.0;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;
  localparam real T_NOM_C = 27.0;
  localparam int ADD_UNITS = 7;
  localparam int SUB_UNITS = 8;

  // bracketed secant (Illinois), bounded in steps
  localparam int SOLVER_STEPS = 200;
  localparam real SOLVER_TOLERANCE = 1e-12;  // V

  // branch compliance tables, one point every SHARE_STEP volts from 0 V
  localparam int SHARES = 5;
  localparam int SHARE_POINTS = 67;
  localparam real SHARE_STEP = 0.02;  // V
  localparam int CORE = 0;  // ptat core against vdd
  localparam int OUT = 1;   // output mirror against vdd - vref
  localparam int CTAT = 2;  // ctat mirror against vdd - ve
  localparam int ADD = 3;   // add units against vdd - vref
  localparam int SUB = 4;   // subtract units against vref
  localparam int VREF_NODE = 0;
  localparam int VE_NODE = 1;

  localparam int SCALARS = 36;

  logic [ADD_UNITS-1:0] add_n;
  logic [SUB_UNITS-1:0] sub;

  wt_decoder decoder (.rst_n, .code, .add_n, .sub);

  // built-in values, fitted by the model bench at the typical corner

  // ptat current and its supply dependence in saturation
  real i1_27 = 4.72236e-07;          // A, at vdd_nom
  real i1_tc1 = 0.00546218;          // 1/K
  real i1_tc2 = 1.1235e-05;          // 1/K^2
  real i1_tc3 = 1.8084e-08;          // 1/K^3
  real i1_line = 0.000600563;        // 1/V
  real vdd_nom = 1.2;                // V

  // mirror ratios into vref and ve
  real s1 = 2.00021;
  real s1_tc1 = 1.28638e-06;         // 1/K
  real s1_line = 0.000140095;        // 1/V
  real s2 = 2.00015;
  real s2_tc1 = 1.57221e-06;         // 1/K
  real s2_line = 0.000274678;        // 1/V

  // diode-connected npn13G2
  real is_27 = 1.32189e-17;          // A
  real nf = 1.02703;
  real xti = 4.00416;
  real eg = 0.985021;                // eV

  // resistors
  real r1_27 = 448252;               // ohm
  real r1_tc1 = -0.00229984;         // 1/K
  real r1_tc2 = 2.10105e-06;         // 1/K^2
  real r2_27 = 388477;               // ohm
  real r2_tc1 = -0.00230074;         // 1/K
  real r2_tc2 = 2.09109e-06;         // 1/K^2

  // trim steps, as shares of i1
  real istep_add = 0.0155553;
  real istep_add_tc1 = 0.000129061;  // 1/K
  real istep_add_tc2 = 4.45236e-07;  // 1/K^2
  real istep_sub = 0.0154307;
  real istep_sub_tc1 = 0.000430481;  // 1/K
  real istep_sub_tc2 = -6.0572e-07;  // 1/K^2

  // fitted range
  real vdd_max = 1.32;               // V
  real temp_min = -10;               // C
  real temp_max = 90;                // C

  // shift of each share table's axis with temperature, V/K
  real core_shift = 0.000128574;
  real out_shift = -0.000161372;
  real ctat_shift = -0.000149359;
  real add_shift = -8.51829e-05;
  real sub_shift = -3.9995e-05;

  // branch compliance at 27 C, share of the saturated current
  real core_share [SHARE_POINTS] = '{
    0, 8.68435e-06, 1.73687e-05, 2.6053e-05, 3.47374e-05, 4.34217e-05, 8.22522e-05, 0.000155312,
    0.000293231, 0.000553326, 0.00104119, 0.00194582, 0.00358724, 0.00645446, 0.0111676, 0.0183796,
    0.0312246, 0.0514977, 0.0804935, 0.119183, 0.167905, 0.226424, 0.293868, 0.368592,
    0.448021, 0.528586, 0.605893, 0.675856, 0.736044, 0.786392, 0.828396, 0.863782,
    0.893839, 0.919368, 0.940832, 0.958431, 0.972246, 0.98243, 0.98939, 0.993801,
    0.996452, 0.998009, 0.998905, 0.999404, 0.999671, 0.999811, 0.999884, 0.999925,
    0.999947, 0.999961, 0.99997, 0.999978, 0.999984, 0.999988, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1
  };
  real out_share [SHARE_POINTS] = '{
    0.000278116, 0.238754, 0.438529, 0.601242, 0.729176, 0.825344, 0.89355, 0.938461,
    0.965592, 0.98076, 0.988937, 0.993429, 0.996032, 0.997625, 0.998628, 0.999251,
    0.999618, 0.999813, 0.999905, 0.999947, 0.999967, 0.999978, 0.999985, 0.999989,
    0.999993, 0.999995, 0.999997, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1
  };
  real ctat_share [SHARE_POINTS] = '{
    0, 0.230743, 0.420663, 0.574717, 0.699657, 0.797272, 0.869932, 0.919709,
    0.952683, 0.973127, 0.985104, 0.991876, 0.995648, 0.997732, 0.99886, 0.999445,
    0.999731, 0.999864, 0.999928, 0.999961, 0.999981, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1
  };
  real add_share [SHARE_POINTS] = '{
    0, 0.393662, 0.662103, 0.820488, 0.907176, 0.952088, 0.974569, 0.985379,
    0.990349, 0.992866, 0.994504, 0.995752, 0.996787, 0.997639, 0.998338, 0.998885,
    0.999295, 0.999575, 0.999753, 0.999854, 0.999909, 0.999942, 0.999957, 0.999968,
    0.999979, 0.999984, 0.999988, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1
  };
  real sub_share [SHARE_POINTS] = '{
    0, 0.190119, 0.380238, 0.570357, 0.760476, 0.950594, 0.97292, 0.983881,
    0.988686, 0.990552, 0.991681, 0.992669, 0.993594, 0.994463, 0.995268, 0.996007,
    0.996682, 0.997284, 0.997825, 0.9983, 0.998713, 0.999065, 0.999363, 0.999601,
    0.999791, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1, 1, 1, 1, 1, 1,
    1, 1, 1
  };

  string scalar_names [SCALARS] = '{
    "i1_27", "i1_tc1", "i1_tc2", "i1_tc3", "i1_line", "vdd_nom",
    "s1", "s1_tc1", "s1_line", "s2", "s2_tc1", "s2_line",
    "is_27", "nf", "xti", "eg", "r1_27", "r1_tc1",
    "r1_tc2", "r2_27", "r2_tc1", "r2_tc2", "istep_add", "istep_add_tc1",
    "istep_add_tc2", "istep_sub", "istep_sub_tc1", "istep_sub_tc2", "vdd_max", "temp_min",
    "temp_max", "core_shift", "out_shift", "ctat_shift", "add_shift", "sub_shift"
  };
  string share_names [SHARES] = '{"core_share", "out_share", "ctat_share", "add_share", "sub_share"};

  task automatic set_scalar(input int index, input real value);
    case (index)
      0: i1_27 = value;
      1: i1_tc1 = value;
      2: i1_tc2 = value;
      3: i1_tc3 = value;
      4: i1_line = value;
      5: vdd_nom = value;
      6: s1 = value;
      7: s1_tc1 = value;
      8: s1_line = value;
      9: s2 = value;
      10: s2_tc1 = value;
      11: s2_line = value;
      12: is_27 = value;
      13: nf = value;
      14: xti = value;
      15: eg = value;
      16: r1_27 = value;
      17: r1_tc1 = value;
      18: r1_tc2 = value;
      19: r2_27 = value;
      20: r2_tc1 = value;
      21: r2_tc2 = value;
      22: istep_add = value;
      23: istep_add_tc1 = value;
      24: istep_add_tc2 = value;
      25: istep_sub = value;
      26: istep_sub_tc1 = value;
      27: istep_sub_tc2 = value;
      28: vdd_max = value;
      29: temp_min = value;
      30: temp_max = value;
      31: core_shift = value;
      32: out_shift = value;
      33: ctat_shift = value;
      34: add_shift = value;
      35: sub_shift = value;
    endcase
  endtask

  task automatic set_share(input int branch, input int point, input real value);
    case (branch)
      CORE: core_share[point] = value;
      OUT: out_share[point] = value;
      CTAT: ctat_share[point] = value;
      ADD: add_share[point] = value;
      SUB: sub_share[point] = value;
    endcase
  endtask

  function automatic real share_point(input int branch, input int point);
    case (branch)
      CORE: return core_share[point];
      OUT: return out_share[point];
      CTAT: return ctat_share[point];
      ADD: return add_share[point];
      default: return sub_share[point];
    endcase
  endfunction

  // table entries are named like core_share_12, the point at 12 share steps: branch * SHARE_POINTS + point
  function automatic int table_entry(input string name);
    string prefix;
    string digits;
    int point;
    for (int s = 0; s < SHARES; s++) begin
      prefix = {share_names[s], "_"};
      if (name.len() > prefix.len() && name.substr(0, prefix.len() - 1) == prefix) begin
        digits = name.substr(prefix.len(), name.len() - 1);
        for (int i = 0; i < digits.len(); i++) if (digits[i] < "0" || digits[i] > "9") return -1;
        point = digits.atoi();
        return point < SHARE_POINTS ? s * SHARE_POINTS + point : -1;
      end
    end
    return -1;
  endfunction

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
    int point;
    bit [SCALARS-1:0] given;
    bit [SHARE_POINTS-1:0] points_given [SHARES];

    if (!$value$plusargs("model_params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "waver_trim_model: cannot open %s", path);
    given = '0;
    for (int s = 0; s < SHARES; s++) points_given[s] = '0;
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
      for (int i = 0; i < SCALARS; i++) if (scalar_names[i] == name) index = i;
      if (index >= 0) begin
        if (given[index]) $fatal(1, "waver_trim_model: %s:%0d: %s given twice", path, number, name);
        given[index] = 1;
        set_scalar(index, value);
        continue;
      end
      index = table_entry(name);
      if (index < 0) $fatal(1, "waver_trim_model: %s:%0d: unknown parameter %s", path, number, name);
      point = index % SHARE_POINTS;
      index = index / SHARE_POINTS;
      if (points_given[index][point]) $fatal(1, "waver_trim_model: %s:%0d: %s given twice", path, number, name);
      points_given[index][point] = 1;
      set_share(index, point, value);
    end
    $fclose(file);
    for (int i = 0; i < SCALARS; i++)
      if (!given[i]) $fatal(1, "waver_trim_model: %s has no %s", path, scalar_names[i]);
    for (int s = 0; s < SHARES; s++)
      for (int i = 0; i < SHARE_POINTS; i++)
        if (!points_given[s][i]) $fatal(1, "waver_trim_model: %s has no %s_%0d", path, share_names[s], i);
    if (i1_27 <= 0.0 || is_27 <= 0.0 || nf <= 0.0 || r1_27 <= 0.0 || r2_27 <= 0.0)
      $fatal(1, "waver_trim_model: %s: a current, a resistance or nf is not positive", path);
    if (vdd_max <= 0.0 || temp_max <= temp_min || SHARE_STEP * (SHARE_POINTS - 1) < vdd_max)
      $fatal(1, "waver_trim_model: %s: the fitted range is empty or wider than the share tables", path);
    for (int s = 0; s < SHARES; s++)
      for (int i = 0; i < SHARE_POINTS; i++)
        if (!(share_point(s, i) >= 0.0 && share_point(s, i) <= 1.0))
          $fatal(1, "waver_trim_model: %s: %s_%0d = %g lies outside 0 to 1", path, share_names[s], i, share_point(s, i));
  endtask

  // operating values of one solution
  real supply;
  real delta_t;
  real i1;
  real i4_full;
  real i3_full;
  real step_add;
  real step_sub;
  real is_t;
  real n_vt;
  real r1;
  real r2;
  int adds_on;
  int subs_on;

  // branch share at x volts, linear between table points, the axis shifted for temperature
  function automatic real share(input int branch, input real volts);
    real x;
    real position;
    int index;
    case (branch)
      CORE: x = volts + core_shift * delta_t;
      OUT: x = volts + out_shift * delta_t;
      CTAT: x = volts + ctat_shift * delta_t;
      ADD: x = volts + add_shift * delta_t;
      default: x = volts + sub_shift * delta_t;
    endcase
    if (!(x > 0.0)) return share_point(branch, 0);
    position = x / SHARE_STEP;
    index = $rtoi(position);
    if (index >= SHARE_POINTS - 1) return share_point(branch, SHARE_POINTS - 1);
    return share_point(branch, index) + (position - index) * (share_point(branch, index + 1) - share_point(branch, index));
  endfunction

  // current into a node less the current out of it; both fall as the node's own voltage rises
  function automatic real balance(input int node, input real volts, input real other);
    real vr;
    real ve;
    if (node == VREF_NODE) begin
      vr = volts;
      ve = other;
      return i4_full * share(OUT, supply - vr)
             + i1 * (adds_on * step_add * share(ADD, supply - vr) - subs_on * step_sub * share(SUB, vr))
             - vr / r1 - (vr - ve) / r2;
    end
    ve = volts;
    vr = root(VREF_NODE, ve);
    return i3_full * share(CTAT, supply - ve) - is_t * ($exp(ve / n_vt) - 1.0) - (ve - vr) / r2;
  endfunction

  // node voltage between 0 and the supply at which its balance is zero
  function automatic real root(input int node, input real other);
    real low;
    real high;
    real f_low;
    real f_high;
    real x;
    real f;
    int kept;
    low = 0.0;
    high = supply;
    f_low = balance(node, low, other);
    if (f_low <= 0.0) return low;
    f_high = balance(node, high, other);
    if (f_high >= 0.0) return high;
    kept = 0;
    for (int k = 0; k < SOLVER_STEPS && high - low > SOLVER_TOLERANCE; k++) begin
      x = (low * f_high - high * f_low) / (f_high - f_low);
      if (!(x > low && x < high)) x = 0.5 * (low + high);
      f = balance(node, x, other);
      if (f == 0.0) return x;
      // the end kept twice in a row has its value halved, so that both ends move
      if (f > 0.0) begin
        low = x;
        f_low = f;
        if (kept > 0) f_high = 0.5 * f_high;
        kept = kept > 0 ? kept + 1 : 1;
      end else begin
        high = x;
        f_high = f;
        if (kept < 0) f_low = 0.5 * f_low;
        kept = kept < 0 ? kept - 1 : -1;
      end
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real node_voltage(input real volts, input real celsius, input int n_add, input int n_sub);
    real kelvin;
    real ratio;
    real dt;
    real vt;
    real ve;
    kelvin = celsius + KELVIN;
    ratio = kelvin / (T_NOM_C + KELVIN);
    dt = celsius - T_NOM_C;
    vt = BOLTZMANN * kelvin / CHARGE;

    supply = volts;
    delta_t = dt;
    adds_on = n_add;
    subs_on = n_sub;
    i1 = i1_27 * (1.0 + dt * (i1_tc1 + dt * (i1_tc2 + dt * i1_tc3))) * (1.0 + i1_line * (volts - vdd_nom))
         * share(CORE, volts);
    i4_full = s1 * (1.0 + s1_line * (volts - vdd_nom) + s1_tc1 * dt) * i1;
    i3_full = s2 * (1.0 + s2_line * (volts - vdd_nom) + s2_tc1 * dt) * i1;
    step_add = istep_add * (1.0 + dt * (istep_add_tc1 + dt * istep_add_tc2));
    step_sub = istep_sub * (1.0 + dt * (istep_sub_tc1 + dt * istep_sub_tc2));
    is_t = is_27 * ratio ** (xti / nf) * $exp((ratio - 1.0) * eg / (nf * vt));
    n_vt = nf * vt;
    r1 = r1_27 * (1.0 + dt * (r1_tc1 + dt * r1_tc2));
    r2 = r2_27 * (1.0 + dt * (r2_tc1 + dt * r2_tc2));

    ve = root(VE_NODE, 0.0);
    return root(VREF_NODE, ve);
  endfunction

  function automatic int adds(input logic [ADD_UNITS-1:0] gates);
    adds = 0;
    for (int i = 0; i < ADD_UNITS; i++) if (gates[i] === 1'b0) adds++;
  endfunction

  function automatic int subs(input logic [SUB_UNITS-1:0] gates);
    subs = 0;
    for (int i = 0; i < SUB_UNITS; i++) if (gates[i] === 1'b1) subs++;
  endfunction

  // one process reads the file, then follows the inputs, so no input change at time 0 is missed.
  // The first solution waits for the decoder's own evaluation at time 0.
  initial begin
    read_parameters();
    #0;
    forever begin
      if ((^{add_n, sub}) === 1'bx) begin
        $warning("waver_trim_model: switch gates unknown (add_n %b, sub %b), vref = %.1f V", add_n, sub, VREF_INVALID);
        vref = VREF_INVALID;
      end else if (!(vdd >= 0.0 && vdd <= vdd_max)) begin
        $warning("waver_trim_model: vdd = %g V outside the fitted 0 to %g V, vref = %.1f V", vdd, vdd_max, VREF_INVALID);
        vref = VREF_INVALID;
      end else if (!(temp_c >= temp_min && temp_c <= temp_max)) begin
        $warning("waver_trim_model: temp_c = %g C outside the fitted %g to %g C, vref = %.1f V",
                 temp_c, temp_min, temp_max, VREF_INVALID);
        vref = VREF_INVALID;
      end else
        vref = node_voltage(vdd, temp_c, adds(add_n), subs(sub));
      @(vdd, temp_c, add_n, sub);
    end
  end

endmodule
