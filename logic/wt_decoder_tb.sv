`timescale 1ns / 1ps

module wt_decoder_tb;

  localparam int CODES = 16;
  localparam int RESET_CODE = 8;
  localparam int GATES = 15;

  real vdd = 1.2;
  real temp_c = 27.0;
  logic rst_n;
  logic [3:0] code;
  real vref;

  waver_trim_model dut (.vdd, .temp_c, .rst_n, .code, .vref);

  // switch gates of code k, add_n[6:0] then sub[7:0]: sub[j] for j < 8 - k, add_n[j] low for j < k - 8
  function automatic logic [GATES-1:0] expected(input int k);
    logic [6:0] add_n;
    logic [7:0] sub;
    for (int j = 0; j < 7; j++) add_n[j] = j < k - 8 ? 1'b0 : 1'b1;
    for (int j = 0; j < 8; j++) sub[j] = j < 8 - k ? 1'b1 : 1'b0;
    return {add_n, sub};
  endfunction

  // the add and subtract steps are not equal, so a step may stray from the median by half of it.
  // A lost or doubled unit still falls outside.
  localparam real STEP_SPREAD = 0.5;
  localparam real VREF_MATCH = 1e-9;

  int failures = 0;
  int unknown_outputs = 0;
  real vref_of [CODES];

  function automatic logic [GATES-1:0] outputs();
    return {dut.decoder.add_n, dut.decoder.sub};
  endfunction

  function automatic int unknown_bits(input logic [GATES-1:0] bits, input logic [GATES-1:0] mask);
    unknown_bits = 0;
    for (int i = 0; i < GATES; i++) if (mask[i] && bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown_bits++;
  endfunction

  function automatic string show(input logic [GATES-1:0] bits);
    return $sformatf("%b %b", bits[14:8], bits[7:0]);
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  // known outputs of code k; unknown ones are counted apart as well
  task automatic expect_outputs(input int k, input string when);
    logic [GATES-1:0] seen;
    logic [GATES-1:0] wanted;
    seen = outputs();
    wanted = expected(k);
    unknown_outputs += unknown_bits(seen, '1);
    if (seen !== wanted) fail($sformatf("%s: add_n sub = %s, code %0d gives %s", when, show(seen), k, show(wanted)));
  endtask

  task automatic expect_vref(input int k, input string when);
    if (vref != vref || vref < 0.0)
      fail($sformatf("%s: vref = %g V", when, vref));
    else if (vref - vref_of[k] > VREF_MATCH || vref_of[k] - vref > VREF_MATCH)
      fail($sformatf("%s: vref = %.6f V, code %0d gave %.6f V", when, vref, k, vref_of[k]));
  endtask

  // the model's invalid marker, never a code's value
  task automatic expect_no_code(input string when);
    if (vref >= 0.0) fail($sformatf("%s: vref = %.6f V, not the model's invalid marker", when, vref));
    for (int k = 0; k < CODES; k++)
      if (!(vref - vref_of[k] > VREF_MATCH || vref_of[k] - vref > VREF_MATCH))
        fail($sformatf("%s: vref = %.6f V, the value of code %0d", when, vref, k));
  endtask

  task automatic reset_with(input logic [3:0] value, input string name);
    string when;
    when = $sformatf("rst_n low, code %s", name);
    rst_n = 1'b0;
    code = value;
    #10;
    expect_outputs(RESET_CODE, when);
    expect_vref(RESET_CODE, when);
  endtask

  task automatic unknown_code(input logic [3:0] value);
    string when;
    logic [GATES-1:0] seen;
    when = $sformatf("rst_n high, code %b", value);
    rst_n = 1'b1;
    code = value;
    #10;
    seen = outputs();
    if (unknown_bits(seen, '1) != GATES) fail($sformatf("%s: add_n sub = %s, not every gate unknown", when, show(seen)));
    expect_no_code(when);
  endtask

  // the gates on which code k and code 8 differ must be unknown
  task automatic unknown_reset(input logic value, input int k);
    string when;
    logic [GATES-1:0] seen;
    logic [GATES-1:0] differ;
    when = $sformatf("rst_n %b, code %0d", value, k);
    code = 4'(k);
    rst_n = 1'b1;
    #10;
    rst_n = value;
    #10;
    seen = outputs();
    differ = expected(k) ^ expected(RESET_CODE);
    if (unknown_bits(seen, differ) != $countones(differ))
      fail($sformatf("%s: add_n sub = %s, gates on which codes %0d and 8 differ must be unknown", when, show(seen), k));
    if (k == RESET_CODE) begin
      expect_outputs(RESET_CODE, when);
      expect_vref(RESET_CODE, when);
    end else
      expect_no_code(when);
  endtask

  real steps [CODES - 1];
  real sorted [CODES - 1];
  real held;
  real median;

  initial begin
    // every code with rst_n high
    rst_n = 1'b1;
    for (int k = 0; k < CODES; k++) begin
      code = 4'(k);
      #10;
      expect_outputs(k, $sformatf("code %0d", k));
      vref_of[k] = vref;
      if (vref != vref || vref <= 0.0) fail($sformatf("code %0d: vref = %g V", k, vref));
    end

    // vref rises by one step a code
    for (int k = 0; k < CODES - 1; k++) begin
      steps[k] = vref_of[k + 1] - vref_of[k];
      sorted[k] = steps[k];
    end
    for (int i = 1; i < CODES - 1; i++)
      for (int j = i; j > 0 && sorted[j - 1] > sorted[j]; j--) begin
        held = sorted[j];
        sorted[j] = sorted[j - 1];
        sorted[j - 1] = held;
      end
    median = sorted[(CODES - 1) / 2];
    if (median <= 0.0) fail($sformatf("median step %.3f mV is not a rise", median * 1e3));
    for (int k = 0; k < CODES - 1; k++)
      if (steps[k] < (1.0 - STEP_SPREAD) * median || steps[k] > (1.0 + STEP_SPREAD) * median)
        fail($sformatf("code %0d to %0d: step %.3f mV, median %.3f mV", k, k + 1, steps[k] * 1e3, median * 1e3));

    // every code with rst_n low, and the trim register not yet valid
    for (int k = 0; k < CODES; k++) reset_with(4'(k), $sformatf("%0d", k));
    reset_with(4'bxxxx, "xxxx");
    reset_with(4'bzzzz, "zzzz");
    reset_with(4'b1x0z, "1x0z");

    // unknown code with rst_n high
    unknown_code(4'bxxxx);
    unknown_code(4'bzzzz);
    unknown_code(4'b1x00);
    unknown_code(4'b0z11);
    unknown_code(4'bx000);
    unknown_code(4'b111x);

    // unknown rst_n over every held code
    for (int k = 0; k < CODES; k++) begin
      unknown_reset(1'bx, k);
      unknown_reset(1'bz, k);
    end

    // every code change with rst_n high
    rst_n = 1'b1;
    for (int from = 0; from < CODES; from++)
      for (int to = 0; to < CODES; to++)
        if (from != to) begin
          code = 4'(from);
          #10;
          code = 4'(to);
          #10;
          expect_outputs(to, $sformatf("code %0d to %0d", from, to));
          expect_vref(to, $sformatf("code %0d to %0d", from, to));
        end

    // reset asserted from every trimmed code
    for (int k = 0; k < CODES; k++)
      if (k != RESET_CODE) begin
        rst_n = 1'b1;
        code = 4'(k);
        #10;
        rst_n = 1'b0;
        #10;
        expect_outputs(RESET_CODE, $sformatf("rst_n low after code %0d", k));
        expect_vref(RESET_CODE, $sformatf("rst_n low after code %0d", k));
      end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
